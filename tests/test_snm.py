import numpy as np
import pytest

from sramchar.snm import butterfly_snm

GRID = np.linspace(0.0, 1.0, 1001)


def inverter(trip, gain, supply=1.0):
    """Piecewise-linear inverter: supply below trip - supply/(2 gain), 0 above trip + supply/(2 gain)."""
    edge = supply / (2 * gain)
    return np.interp(GRID, [0, trip - edge, trip + edge, supply], [supply, supply, 0, 0])


def test_equal_inverters():
    # Trip 0.5 and gain 4 put the kinks at 0.375 and 0.625. The best square in each lobe
    # runs from the kink (0, 0.625) of one curve to the flat top (0.375, 1) of the other.
    result = butterfly_snm((GRID, inverter(0.5, 4)), (GRID, inverter(0.5, 4)))
    assert result.snm == pytest.approx(0.375, abs=1e-9)
    assert result.q_low == pytest.approx(0.375, abs=1e-9)
    assert result.q_high == pytest.approx(0.375, abs=1e-9)


def test_unequal_lobes():
    # Curve 1 trips at 0.5 (kinks 0.375, 0.625), curve 2 at 0.4 (kinks 0.275, 0.525), gain 4.
    # Lobe Q = 0: corner (0, 0.525) on curve 2, corner (0.395, 0.92) on the slope of curve 1,
    # since 1 - 4 (0.395 - 0.375) = 0.92. Side 0.395.
    # Lobe Q = 1: corner (0.625, 0) on curve 1, corner (0.92, 0.295) on the slope of curve 2,
    # since 1 - 4 (0.295 - 0.275) = 0.92. Side 0.295.
    result = butterfly_snm((GRID, inverter(0.5, 4)), (GRID, inverter(0.4, 4)))
    assert result.q_low == pytest.approx(0.395, abs=1e-9)
    assert result.q_high == pytest.approx(0.295, abs=1e-9)
    assert result.snm == pytest.approx(0.295, abs=1e-9)


def test_unequal_lobes_swapped_curves():
    result = butterfly_snm((GRID, inverter(0.4, 4)), (GRID, inverter(0.5, 4)))
    assert result.q_low == pytest.approx(0.295, abs=1e-9)
    assert result.q_high == pytest.approx(0.395, abs=1e-9)
    assert result.snm == pytest.approx(0.295, abs=1e-9)


def test_sweep_direction():
    forward = butterfly_snm((GRID, inverter(0.5, 4)), (GRID, inverter(0.4, 4)))
    backward = butterfly_snm((GRID[::-1], inverter(0.5, 4)[::-1]), (GRID, inverter(0.4, 4)))
    both = butterfly_snm((GRID[::-1], inverter(0.5, 4)[::-1]), (GRID[::-1], inverter(0.4, 4)[::-1]))
    assert backward == forward
    assert both == forward


@pytest.mark.parametrize("first, second, low, high", [(0.3, 0.6, 0.3, 0.6), (0.6, 0.3, 0.6, 0.3)])
def test_ideal_steps(first, second, low, high):
    # With infinite gain the lobes are the boxes [0, t1] x [t2, 1] and [t1, 1] x [0, t2].
    curve1 = ([0, first, first, 1], [1, 1, 0, 0])
    curve2 = ([0, second, second, 1], [1, 1, 0, 0])
    result = butterfly_snm(curve1, curve2)
    assert result.q_low == pytest.approx(min(first, 1 - second), abs=1e-12)
    assert result.q_high == pytest.approx(min(1 - first, second), abs=1e-12)
    assert result.q_low == pytest.approx(low, abs=1e-12)
    assert result.q_high == pytest.approx(high, abs=1e-12)
    assert result.snm == pytest.approx(0.3, abs=1e-12)


def test_coarse_points_are_interpolated():
    # Only the vertices of the gain-4 curves: the result must equal the dense one.
    curve1 = ([0, 0.375, 0.625, 1], [1, 1, 0, 0])
    curve2 = ([0, 0.275, 0.525, 1], [1, 1, 0, 0])
    result = butterfly_snm(curve1, curve2)
    assert result.snm == pytest.approx(0.295, abs=1e-12)
    assert result.q_low == pytest.approx(0.395, abs=1e-12)


def test_monostable_cell_has_no_margin():
    # Curve 2 stays left of the step of curve 1, so the curves meet once and the lobe holding Q = 1 vanishes.
    curve1 = ([0, 0.9, 0.9, 1], [1, 1, 0, 0])
    curve2 = (GRID, np.interp(GRID, [0, 1], [0.85, 0]))
    assert butterfly_snm(curve1, curve2).snm <= 0


@pytest.mark.parametrize("rising", [GRID * 2, GRID * 0.5])
def test_rising_curve_raises(rising):
    with pytest.raises(ValueError):
        butterfly_snm((GRID, rising), (GRID, inverter(0.5, 4)))
    with pytest.raises(ValueError):
        butterfly_snm((GRID, inverter(0.5, 4)), (GRID[::-1], rising[::-1]))


def test_bad_shapes_raise():
    with pytest.raises(ValueError):
        butterfly_snm((GRID, inverter(0.5, 4)[:-1]), (GRID, inverter(0.5, 4)))
    with pytest.raises(ValueError):
        butterfly_snm(([0.0], [1.0]), (GRID, inverter(0.5, 4)))

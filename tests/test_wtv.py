import numpy as np
import pytest

from sramchar.wtv import write_trip, write_trip_both

TIME = np.arange(0.0, 101.0)
LINE = 1.0 - TIME / 100


def flip(at):
    """Node written from 1 to 0, falling linearly over 20 time units around at, and its partner."""
    high = np.clip((at + 10 - TIME) / 20, 0, 1)
    return high, 1 - high


def test_crossing_on_a_sample():
    high, low = flip(70.0)
    assert write_trip(TIME, LINE, high, low) == pytest.approx(0.30, abs=1e-12)


def test_crossing_between_samples():
    # Crossing at t = 70.25, where the line is at 1 - 0.7025.
    high, low = flip(70.25)
    assert write_trip(TIME, LINE, high, low) == pytest.approx(0.2975, abs=1e-12)


@pytest.mark.parametrize("first, second", [(70.0, 75.0), (75.0, 70.0)])
def test_worse_side(first, second):
    side_a = (TIME, LINE, *flip(first))
    side_b = (TIME, LINE, *flip(second))
    assert write_trip_both(side_a, side_b) == pytest.approx(0.25, abs=1e-12)


def test_first_crossing_after_start():
    # A glitch crosses at t = 22.5 and the cell flips at t = 70, then falls back at t = 90.
    high = np.interp(TIME, [0, 20, 25, 30, 60, 80, 85, 95, 100], [1, 1, 0, 1, 1, 0, 0, 1, 1])
    assert write_trip(TIME, LINE, high, 1 - high) == pytest.approx(0.775, abs=1e-12)
    assert write_trip(TIME, LINE, high, 1 - high, start=40.0) == pytest.approx(0.30, abs=1e-12)


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        write_trip(TIME, LINE, np.ones_like(TIME), np.zeros_like(TIME))


def test_cell_not_holding_one_raises():
    # The cell sits at its metastable point instead of holding 1.
    with pytest.raises(ValueError):
        write_trip(TIME, LINE, np.full_like(TIME, 0.5), np.full_like(TIME, 0.5))
    high, low = flip(70.0)
    with pytest.raises(ValueError):
        write_trip(TIME, LINE, low, high)


def test_bad_arrays_raise():
    high, low = flip(70.0)
    with pytest.raises(ValueError):
        write_trip(TIME, LINE, high[:-1], low)
    with pytest.raises(ValueError):
        write_trip(TIME[::-1], LINE, high, low)

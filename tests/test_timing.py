import numpy as np
import pytest

from sramchar.timing import access_time, rising_crossing, split

TIME = np.linspace(0.0, 10e-9, 1001)
SUPPLY = 1.2


def ramp(start, stop, low, high):
    return np.interp(TIME, [0, start, stop, 10e-9], [low, low, high, high])


def test_split_at_sense_enable():
    # SAE crosses 0.6 V at 4.5 ns, when the falling line is at 1.2 - 0.1 V/ns x 4.5 ns.
    sae = ramp(4e-9, 5e-9, 0, SUPPLY)
    stay = np.full_like(TIME, SUPPLY)
    fall = SUPPLY - 0.1e9 * TIME
    assert split(TIME, sae, stay, fall, SUPPLY) == pytest.approx(0.45, abs=1e-9)


def test_wrong_read_gives_negative_split():
    sae = ramp(4e-9, 5e-9, 0, SUPPLY)
    stay = np.full_like(TIME, SUPPLY)
    fall = SUPPLY - 0.1e9 * TIME
    assert split(TIME, sae, fall, stay, SUPPLY) == pytest.approx(-0.45, abs=1e-9)


def test_split_takes_first_enable_after_start():
    sae = np.interp(TIME, [0, 2e-9, 2.2e-9, 3e-9, 3.2e-9, 8e-9, 8.2e-9, 10e-9],
                    [0, 0, SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY])
    stay = np.full_like(TIME, SUPPLY)
    fall = SUPPLY - 0.1e9 * TIME
    assert split(TIME, sae, stay, fall, SUPPLY) == pytest.approx(0.21, abs=1e-9)
    assert split(TIME, sae, stay, fall, SUPPLY, start=5e-9) == pytest.approx(0.81, abs=1e-9)


def test_split_without_enable_raises():
    flat = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        split(TIME, flat, flat + SUPPLY, flat, SUPPLY)


def test_rising_crossing_interpolates():
    clock = ramp(1e-9, 1.1e-9, 0, SUPPLY)
    assert rising_crossing(TIME, clock, SUPPLY / 2, 0.0) == pytest.approx(1.05e-9, abs=1e-15)


def test_access_last_bit_decides():
    # TCLK is at half supply at 1.05 ns. The falling bit is within 0.12 V of 0 at 2.9 ns,
    # the rising bit within 0.12 V of 1.2 at 1.95 ns, so access is 2.9 - 1.05 = 1.85 ns.
    clock = ramp(1e-9, 1.1e-9, 0, SUPPLY)
    falling = ramp(2e-9, 3e-9, SUPPLY, 0)
    rising = ramp(1.5e-9, 2e-9, 0, SUPPLY)
    steady = np.full_like(TIME, SUPPLY)
    for bits in ([falling, rising, steady], [steady, rising, falling]):
        assert access_time(TIME, clock, bits, SUPPLY) == pytest.approx(1.85e-9, abs=1e-15)


def test_access_counts_late_glitch():
    # The bit settles at 1.6 ns, then dips to 0.9 V and is back within 0.12 V at 3.9 ns.
    clock = ramp(1e-9, 1.1e-9, 0, SUPPLY)
    bit = np.interp(TIME, [0, 1.5e-9, 1.6e-9, 3e-9, 3.5e-9, 4e-9, 10e-9],
                    [0, 0, SUPPLY, SUPPLY, 0.9, SUPPLY, SUPPLY])
    # Back in the band at 3.5 + 0.5 x (1.08 - 0.9) / 0.3 ns.
    assert access_time(TIME, clock, [bit], SUPPLY) == pytest.approx(3.8e-9 - 1.05e-9, abs=1e-15)


def test_access_without_clock_raises():
    with pytest.raises(ValueError):
        access_time(TIME, np.zeros_like(TIME), [np.zeros_like(TIME)], SUPPLY)


def test_access_final_level_at_end():
    # The bit falls from 2 to 3 ns and rises again from 6 ns; with the window closed at 5 ns
    # its final level is 0 V, reached within 0.12 V at 2.9 ns.
    clock = ramp(1e-9, 1.1e-9, 0, SUPPLY)
    bit = np.interp(TIME, [0, 2e-9, 3e-9, 6e-9, 7e-9, 10e-9], [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY])
    assert access_time(TIME, clock, [bit], SUPPLY, end=5.05e-9) == pytest.approx(1.85e-9, abs=1e-15)
    assert access_time(TIME, clock, [bit], SUPPLY) == pytest.approx(6.9e-9 - 1.05e-9, abs=1e-15)


def test_access_window_outside_record_raises():
    clock = ramp(1e-9, 1.1e-9, 0, SUPPLY)
    with pytest.raises(ValueError):
        access_time(TIME, clock, [clock], SUPPLY, end=20e-9)
    with pytest.raises(ValueError):
        access_time(TIME, clock, [clock], SUPPLY, start=2e-9, end=1e-9)

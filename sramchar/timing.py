import numpy as np


def _check(scale, *vectors):
    scale = np.asarray(scale, dtype=float)
    if len(scale) < 2 or np.any(np.diff(scale) <= 0):
        raise ValueError("time column must rise and hold two points or more")
    arrays = [np.asarray(vector, dtype=float) for vector in vectors]
    for array in arrays:
        if array.shape != scale.shape:
            raise ValueError("vector and time column differ in length")
    return scale, arrays


def rising_crossing(time, signal, level, start):
    """Time of the first rise of signal through level at or after start, interpolated."""
    time, (signal,) = _check(time, signal)
    begin = max(int(np.searchsorted(time, start)) - 1, 0)
    for i in range(begin, len(time) - 1):
        a, b = signal[i], signal[i + 1]
        if a < level <= b:
            crossing = time[i] + (level - a) / (b - a) * (time[i + 1] - time[i])
            if crossing >= start:
                return float(crossing)
    raise ValueError(f"signal never rises through {level:.3f} after {start:g}")


def split(time, sae, stay_high, fall, supply, start=0.0):
    """Read bit-line split at the 50% point of SAE: the line that should stay high minus the one that should fall."""
    time, (sae, stay_high, fall) = _check(time, sae, stay_high, fall)
    moment = rising_crossing(time, sae, supply / 2, start)
    return float(np.interp(moment, time, stay_high) - np.interp(moment, time, fall))


def settle_time(time, signal, final, band, start):
    """Last moment after start at which signal enters the band of final +- band for good."""
    time, (signal,) = _check(time, signal)
    outside = np.abs(signal - final) > band
    late = np.nonzero(outside & (time >= start))[0]
    if len(late) == 0:
        return float(start)
    i = late[-1]
    if i == len(time) - 1:
        raise ValueError("signal is still outside its band at the end of the record")
    a, b = signal[i], signal[i + 1]
    edge = final + band if a > final else final - band
    moment = time[i] + (edge - a) / (b - a) * (time[i + 1] - time[i])
    return float(max(moment, start))


def access_time(time, tclk, bits, vddl, start=0.0, end=None):
    """From the 50% point of a TCLK rise to the moment the last Q bit is within 10% of VDDL of its final level.

    The final level of a bit is its value at end (the last point by default).
    """
    time, arrays = _check(time, tclk, *bits)
    if not bits:
        raise ValueError("no Q bits given")
    tclk, bits = arrays[0], arrays[1:]
    if end is None:
        end = time[-1]
    if end <= start or end > time[-1]:
        raise ValueError("access window lies outside the record")

    edge = rising_crossing(time, tclk, vddl / 2, start)
    if edge >= end:
        raise ValueError("TCLK rises after the end of the access window")
    # Close the window with a point exactly at end, so every bit ends at its final level.
    window = time < end
    closed = np.append(time[window], end)
    last = edge
    for bit in bits:
        final = float(np.interp(end, time, bit))
        trace = np.append(bit[window], final)
        last = max(last, settle_time(closed, trace, final, 0.1 * vddl, edge))
    return last - edge

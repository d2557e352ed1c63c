import numpy as np


def _crossing(scale, difference, start):
    """Index and fraction of the first sign change of difference at or after scale = start."""
    begin = int(np.searchsorted(scale, start))
    for i in range(begin, len(difference) - 1):
        a, b = difference[i], difference[i + 1]
        if a == 0:
            return i, 0.0
        if (a > 0) != (b > 0) and b != a:
            return i, a / (a - b)
    raise ValueError("the nodes never cross")


def write_trip(scale, line, high, low, start=None):
    """Level of the swept write bit line when the node it writes (high) crosses its partner (low)."""
    scale = np.asarray(scale, dtype=float)
    line = np.asarray(line, dtype=float)
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    if not (len(scale) == len(line) == len(high) == len(low)) or len(scale) < 2:
        raise ValueError("write sweep needs four equal arrays of two points or more")
    if np.any(np.diff(scale) <= 0):
        raise ValueError("write sweep scale does not rise")
    if start is None:
        start = scale[0]

    # The cell must hold a clear 1 on the written side when the sweep starts.
    first = int(np.searchsorted(scale, start))
    if first >= len(scale) - 1:
        raise ValueError("write sweep starts after its last point")
    supply = line[first]
    if supply <= 0 or high[first] - low[first] < 0.5 * supply:
        raise ValueError(
            f"cell does not hold 1 before the sweep (high {high[first]:.3f} V, low {low[first]:.3f} V)")

    i, fraction = _crossing(scale, high - low, start)
    return float(line[i] + fraction * (line[i + 1] - line[i]))


def write_trip_both(side_a, side_b):
    """Worse of the two sides; each side is (scale, line, high, low[, start])."""
    return min(write_trip(*side_a), write_trip(*side_b))

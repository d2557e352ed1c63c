from dataclasses import dataclass

import numpy as np


@dataclass
class Butterfly:
    snm: float
    q_low: float    # lobe holding Q = 0 (upper left)
    q_high: float   # lobe holding Q = 1 (lower right)


def _rotate(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise ValueError("a curve needs two equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a curve holds a non-finite point")

    # Along a falling transfer curve x - y only grows, so it can serve as the abscissa.
    across = x - y
    along = x + y
    if across[-1] < across[0]:
        across = across[::-1]
        along = along[::-1]
    step = np.diff(across)
    repeat = step == 0
    if np.any(step < 0) or np.any(np.diff(along)[repeat] != 0):
        raise ValueError("curve is not a falling transfer curve")
    if abs(along[-1] - along[0]) >= across[-1] - across[0]:
        raise ValueError("curve rises")
    keep = np.concatenate(([True], ~repeat))
    return across[keep], along[keep]


def butterfly_snm(curve1, curve2):
    """Maximum-square noise margin of a butterfly.

    curve1 is (V(Q) forced, V(QB)); curve2 is (V(QB) forced, V(Q)).
    """
    across1, along1 = _rotate(curve1[0], curve1[1])
    across2, along2 = _rotate(curve2[1], curve2[0])

    low = max(across1[0], across2[0])
    high = min(across1[-1], across2[-1])
    if high <= low:
        raise ValueError("the two curves do not overlap")

    # Both curves are linear between their points, so the widest gap lies on one of them.
    points = np.concatenate((across1, across2, [low, high]))
    points = np.unique(points[(points >= low) & (points <= high)])
    gap = np.interp(points, across1, along1) - np.interp(points, across2, along2)

    # A diagonal gap g along x + y is a square of side g / 2. A missing lobe gives a negative side.
    q_low = float(np.max(gap)) / 2
    q_high = float(np.max(-gap)) / 2
    return Butterfly(snm=min(q_low, q_high), q_low=q_low, q_high=q_high)

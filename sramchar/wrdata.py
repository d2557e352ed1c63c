import math
from dataclasses import dataclass

import numpy as np


class WrdataError(ValueError):
    pass


@dataclass
class Wrdata:
    scale: np.ndarray
    vectors: list
    names: list | None

    def vector(self, name):
        if self.names is None:
            raise WrdataError("file has no vector names")
        key = name.lower()
        for i, known in enumerate(self.names):
            if known.lower() == key:
                return self.vectors[i]
        raise WrdataError(f"no vector {name!r} in {self.names}")


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, count, single_scale=False):
    """Read an ngspice wrdata file holding `count` real vectors of one plot.

    single_scale must match the deck's wr_singlescale setting.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise WrdataError(f"{path}: {error}") from error

    rows = [tokens for tokens in lines if tokens]
    if not rows:
        raise WrdataError(f"{path}: empty file")

    # HEADER FROM set wr_vecnames
    header = None
    if not any(_is_number(token) for token in rows[0]):
        header = rows.pop(0)
        if not rows:
            raise WrdataError(f"{path}: header but no data")

    paired = not single_scale
    width = len(rows[0])
    expected = 2 * count if paired else count + 1
    if width != expected:
        raise WrdataError(f"{path}: {width} columns, expected {expected} for {count} vectors")
    if header is not None and len(header) != width:
        raise WrdataError(f"{path}: header has {len(header)} names for {width} columns")

    data = np.empty((len(rows), width))
    for number, tokens in enumerate(rows):
        if len(tokens) != width:
            raise WrdataError(f"{path}: data row {number + 1} has {len(tokens)} columns, expected {width}")
        for column, token in enumerate(tokens):
            try:
                value = float(token)
            except ValueError:
                raise WrdataError(f"{path}: data row {number + 1} holds {token!r}") from None
            if not math.isfinite(value):
                raise WrdataError(f"{path}: data row {number + 1} holds {token!r}")
            data[number, column] = value

    scale = data[:, 0]
    if paired:
        # Every vector of one plot shares the scale, so differing scale columns mean a mixed or damaged file.
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], scale):
                raise WrdataError(f"{path}: scale column {column + 1} differs from the first")
        vectors = [data[:, column].copy() for column in range(1, width, 2)]
        names = header[1::2] if header else None
    else:
        vectors = [data[:, column].copy() for column in range(1, width)]
        names = header[1:] if header else None

    if len(scale) < 2:
        raise WrdataError(f"{path}: fewer than two data rows")
    return Wrdata(scale=scale.copy(), vectors=vectors, names=names)

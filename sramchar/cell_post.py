import os
import sys
from pathlib import Path

import numpy as np

from .snm import butterfly_snm
from .wrdata import read_wrdata
from .wtv import write_trip


def forced_curve(path, forced_name, other_name):
    data = read_wrdata(path, 2, single_scale=True)
    forced = data.vector(forced_name)
    other = data.vector(other_name)

    # A failed sweep can leave an older plot behind, so the forced node must follow the sweep.
    if np.max(np.abs(forced - data.scale)) > 1e-3:
        raise ValueError(f"{path}: {forced_name} does not follow the sweep")
    return forced, other


def write_side(path, line_name, high_name, low_name):
    data = read_wrdata(path, 3, single_scale=True)
    return write_trip(data.scale, data.vector(line_name), data.vector(high_name), data.vector(low_name))


def measure(folder):
    folder = Path(folder)
    curve1 = forced_curve(folder / "snm_q.dat", "v(xc.q)", "v(xc.qb)")
    curve2 = forced_curve(folder / "snm_qb.dat", "v(xc.qb)", "v(xc.q)")
    butterfly = butterfly_snm(curve1, curve2)

    trip_q = write_side(folder / "wtv_q.dat", "v(wbl)", "v(xc.q)", "v(xc.qb)")
    trip_qb = write_side(folder / "wtv_qb.dat", "v(wblb)", "v(xc.qb)", "v(xc.q)")
    return butterfly, trip_q, trip_qb


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cell_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        butterfly, trip_q, trip_qb = measure(folder)
    except (OSError, ValueError) as error:
        print(f"cell_post: {error}", file=sys.stderr)
        return 1

    print(f"hold_snm_mv = {1000 * butterfly.snm:.2f}")
    print(f"wtv_mv = {1000 * min(trip_q, trip_qb):.2f}")
    print(f"lobe q_low {1000 * butterfly.q_low:.2f} mV, q_high {1000 * butterfly.q_high:.2f} mV; "
          f"write trip q {1000 * trip_q:.2f} mV, qb {1000 * trip_qb:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())

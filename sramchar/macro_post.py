import os
import sys
from pathlib import Path

from sramchar.march import BITS, SEQUENCES, start_edges
from sramchar.timing import access_time, rising_crossing, split
from sramchar.wrdata import read_wrdata

NS = 1e-9


def load(bench: str):
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(".")
    schedule = (folder / f"{bench}_schedule.txt").read_text().split()
    if len(schedule) != 6:
        raise ValueError(f"{bench}_schedule.txt: expected six numbers, found {schedule}")
    read_counts, write_counts, first_edge, _source_lag, vdd, vddl = (float(x) for x in schedule)

    names = ["v(tclk)", "v(rdy)", "v(xmacro.sae)"] + [f"v(q{k})" for k in range(BITS)]
    names += [f"v(xmacro.rbl{k})" for k in range(BITS)] + [f"v(xmacro.rblb{k})" for k in range(BITS)]
    data = read_wrdata(folder / f"{bench}.txt", len(names), single_scale=True)
    waves = {name: data.vector(name) for name in names}

    accesses = SEQUENCES[bench]()
    edges = start_edges(accesses, round(first_edge), round(read_counts), round(write_counts))
    edges.append(edges[-1] + round(write_counts if accesses[-1].write else read_counts))
    return data.scale, waves, accesses, [e * NS for e in edges], vdd, vddl


def load_mode():
    """The mode bench's record: its schedule lists VDD, VDDL and every accepting edge in ns."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(".")
    accesses = SEQUENCES["mode"]()
    schedule = [float(x) for x in (folder / "mode_schedule.txt").read_text().split()]
    if len(schedule) != len(accesses) + 3:
        raise ValueError(f"mode_schedule.txt: expected {len(accesses) + 3} numbers, found {len(schedule)}")
    vdd, vddl, edges = schedule[0], schedule[1], schedule[2:]
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise ValueError("mode_schedule.txt: accepting edges do not rise")

    names = ["v(tclk)", "v(rdy)"] + [f"v(q{k})" for k in range(BITS)]
    data = read_wrdata(folder / "mode.txt", len(names), single_scale=True)
    waves = {name: data.vector(name) for name in names}
    return data.scale, waves, accesses, [e * NS for e in edges], vdd, vddl


def read_word(time, waves, moment, vddl) -> int:
    if moment > time[-1]:
        raise ValueError(f"record ends at {time[-1]:g} s, before the Q sample at {moment:g} s")
    word = 0
    for k in range(BITS):
        level = waves[f"v(q{k})"][min(int(time.searchsorted(moment)), len(time) - 1)]
        word |= int(level > vddl / 2) << k
    return word


def column_splits(time, waves, expected, start, end, vdd):
    if rising_crossing(time, waves["v(xmacro.sae)"], vdd / 2, start) > end:
        raise ValueError(f"SAE does not rise between {start:g} s and {end:g} s")
    splits = []
    for k in range(BITS):
        rbl, rblb = waves[f"v(xmacro.rbl{k})"], waves[f"v(xmacro.rblb{k})"]
        # Q = 1 pulls RBLB down, so RBL is the line that stays high
        high, low = (rbl, rblb) if (expected >> k) & 1 else (rblb, rbl)
        splits.append(split(time, waves["v(xmacro.sae)"], high, low, vdd, start))
    return splits


def main_mode() -> int:
    time, waves, accesses, edges, _vdd, vddl = load_mode()
    bits_ok = 0
    for k, access in enumerate(accesses):
        if not access.write:
            word = read_word(time, waves, edges[k + 1] + 0.5 * NS, vddl)
            bits_ok += BITS - bin(word ^ access.data).count("1")
    print(f"bits_ok = {bits_ok}")
    return 0


def main(bench: str) -> int:
    if bench == "mode":
        return main_mode()
    time, waves, accesses, edges, vdd, vddl = load(bench)

    bits_ok = 0
    worst_split = None
    words = []
    for k, access in enumerate(accesses):
        if access.write:
            continue
        word = read_word(time, waves, edges[k + 1] + 0.5 * NS, vddl)
        words.append((access, word))
        bits_ok += BITS - bin(word ^ access.data).count("1")
        least = min(column_splits(time, waves, access.data, edges[k], edges[k + 1], vdd))
        worst_split = least if worst_split is None else min(worst_split, least)

    if bench == "pattern":
        print(f"bits_ok = {bits_ok}")
        print(f"split_min_mv = {1000 * worst_split:.2f}")
        return 0

    # Read access: the second and third reads flip every Q bit, in both directions
    wrong = [f"word {a.address} read {w:#06x}, expected {a.data:#06x}" for a, w in words if w != a.data]
    if wrong:
        print("read: " + "; ".join(wrong), file=sys.stderr)
        return 1
    reads = [k for k, a in enumerate(accesses) if not a.write]
    bits = [waves[f"v(q{k})"] for k in range(BITS)]
    worst = 0.0
    for k in reads[1:]:
        worst = max(worst, access_time(time, waves["v(tclk)"], bits, vddl,
                                       start=edges[k] - 0.3 * NS, end=edges[k + 1] + 0.5 * NS))
    print(f"t_access_ns = {worst / NS:.4f}")
    print(f"split_min_mv = {1000 * worst_split:.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("read", "pattern", "mode"):
        sys.exit("usage: python3 -m sramchar.macro_post read|pattern|mode")
    sys.exit(main(sys.argv[1]))

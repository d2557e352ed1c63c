import os
import sys
from pathlib import Path

import numpy as np

from sramchar.march import BITS, SEQUENCES, start_edges
from sramchar.timing import access_time, rising_crossing, split
from sramchar.wrdata import read_wrdata

NS = 1e-9
LATENCY = 1.5 * NS  # longest delay from TCLK to a control at the array, ss, 0 C, 0.8 V


def run_folder() -> Path:
    return Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(".")


def read_rows(accesses) -> list[int]:
    return sorted({a.address for a in accesses if not a.write})


def vector_names(bench: str) -> list[str]:
    """The vectors that the bench's deck writes, in order."""
    names = ["v(tclk)", "v(rdy)", "v(xmacro.sae)"] + [f"v(q{k})" for k in range(BITS)]
    names += [f"v(xmacro.rbl{k})" for k in range(BITS)] + [f"v(xmacro.rblb{k})" for k in range(BITS)]
    if bench == "read":
        names += ["v(xmacro.rpre_n)", "v(xmacro.wpre_n)"]
        names += [f"v(xmacro.rwl{r})" for r in read_rows(SEQUENCES[bench]())]
    return names


def load(bench: str):
    folder = run_folder()
    schedule = (folder / f"{bench}_schedule.txt").read_text().split()
    if len(schedule) != 6:
        raise ValueError(f"{bench}_schedule.txt: expected six numbers, found {schedule}")
    read_counts, write_counts, first_edge, _source_lag, vdd, vddl = (float(x) for x in schedule)

    names = vector_names(bench)
    data = read_wrdata(folder / f"{bench}.txt", len(names), single_scale=True)
    waves = {name: data.vector(name) for name in names}

    accesses = SEQUENCES[bench]()
    edges = start_edges(accesses, round(first_edge), round(read_counts), round(write_counts))
    edges.append(edges[-1] + round(write_counts if accesses[-1].write else read_counts))
    return data.scale, waves, accesses, [e * NS for e in edges], vdd, vddl


def load_mode():
    """The mode bench's record: its schedule lists VDD, VDDL and every accepting edge in ns."""
    folder = run_folder()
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


def precharge_levels(time, waves, accesses, edges, windows):
    """Level that each precharge control reaches in each of its windows, at the array.

    A control is high (precharge off) from the accepting edge of an access of its own kind for
    the given number of counts, and low from then until the next access of its kind starts.
    Both edges reach the array up to a count or more late, so a high window's level is the
    control's peak before the next accepting edge, and a low window's its least value from the
    window's start to LATENCY after the next access of its kind is accepted.
    """
    levels = {}
    for name, write, counts in (("rpre_n", False, windows[0]), ("wpre_n", True, windows[1])):
        wave = waves[f"v(xmacro.{name})"]
        own = [k for k, a in enumerate(accesses) if a.write == write]
        high, low = [], []
        for n, k in enumerate(own):
            opening = (time >= edges[k]) & (time < edges[k + 1])
            high.append((edges[k], edges[k + 1], float(wave[opening].max())))
            begin = edges[k] + counts * NS
            end = min(edges[own[n + 1]] + LATENCY, time[-1]) if n + 1 < len(own) else time[-1]
            closing = (time >= begin) & (time <= end)
            if not closing.any():
                raise ValueError(f"{name}: no record in its low window from {begin:g} s to {end:g} s")
            low.append((begin, end, float(wave[closing].min())))
        levels[name] = (high, low)
    return levels


def line_droop(time, waves, accesses, edges, vdd) -> float:
    """Largest distance under VDD of the lower read line of any column as the read word line rises.

    The moment is RWL at a tenth of VDD, before the cell's read stack conducts, since at the
    fast corner the line has already fallen by tens of millivolts when RWL is at half VDD.
    """
    worst = 0.0
    for k, access in enumerate(accesses):
        if access.write:
            continue
        moment = rising_crossing(time, waves[f"v(xmacro.rwl{access.address})"], 0.1 * vdd, edges[k])
        if moment > edges[k + 1]:
            raise ValueError(f"RWL{access.address} does not rise between {edges[k]:g} s and {edges[k + 1]:g} s")
        for c in range(BITS):
            lower = min(np.interp(moment, time, waves[f"v(xmacro.rbl{c})"]),
                        np.interp(moment, time, waves[f"v(xmacro.rblb{c})"]))
            worst = max(worst, vdd - float(lower))
    return worst


def read_windows() -> tuple[float, float]:
    words = (run_folder() / "read_windows.txt").read_text().split()
    if len(words) != 2:
        raise ValueError(f"read_windows.txt: expected two numbers, found {words}")
    read_end, write_end = (float(w) for w in words)
    if not (0 < read_end and 0 < write_end):
        raise ValueError(f"read_windows.txt: window ends must be positive, found {words}")
    return read_end, write_end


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
    windows = read_windows()
    levels = precharge_levels(time, waves, accesses, edges, windows)
    droop = line_droop(time, waves, accesses, edges, vdd)

    # Each window's level goes to the log in words, the worst of each kind as a figure
    for name, (high, low) in levels.items():
        for begin, end, level in high:
            print(f"{name} high window from {begin / NS:.2f} ns to {end / NS:.2f} ns: peak {level:.3f} V")
        for begin, end, level in low:
            print(f"{name} low window from {begin / NS:.2f} ns to {end / NS:.2f} ns: least {level:.3f} V")
    print(f"t_access_ns = {worst / NS:.4f}")
    print(f"split_min_mv = {1000 * worst_split:.2f}")
    print(f"rbl_droop_mv = {1000 * droop:.2f}")
    for name, (high, low) in levels.items():
        print(f"{name}_high_v = {min(level for _, _, level in high):.4f}")
        print(f"{name}_low_v = {max(level for _, _, level in low):.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("read", "pattern", "mode"):
        sys.exit("usage: python3 -m sramchar.macro_post read|pattern|mode")
    sys.exit(main(sys.argv[1]))

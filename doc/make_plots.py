#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent
STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9, "axes.grid": True,
         "grid.alpha": 0.3}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)
    print(f"wrote doc/{name}")


# VALUE TABLES
# signoff leaves spec/values.csv in each run folder: row, where, value, unit, netlist
def values(folder):
    table = Path(folder) / "spec" / "values.csv"
    with open(table) as handle:
        return list(csv.DictReader(handle))


def condition(where, name):
    match = re.search(rf"\b{name}=([-0-9.]+)", where)
    if not match:
        raise ValueError(f"no {name} in '{where}'")
    return float(match.group(1))


# ACCESS AGAINST VDD
def access_plot(sweeps):
    figure, axes = plt.subplots()
    for label, folder, style in sweeps:
        points = {}
        for row in values(folder):
            if row["row"] == "read_access_fast_tt" or row["row"] == "read_access_fast":
                points[condition(row["where"], "vdd")] = float(row["value"])
        if not points:
            raise ValueError(f"no read access in {folder}")
        volts = sorted(points)
        axes.plot(volts, [points[v] for v in volts], style, label=label)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access (ns)")
    axes.legend()
    save(figure, "access_vs_vdd.png")


# BUTTERFLY
def columns(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            continue
    if not rows:
        raise ValueError(f"no data in {path}")
    return list(zip(*rows))


def butterfly_plot(folder):
    forward = columns(Path(folder) / "snm_q.dat")
    backward = columns(Path(folder) / "snm_qb.dat")
    figure, axes = plt.subplots(figsize=(3.8, 3.6))
    axes.plot(forward[1], forward[2], "C0", label="QB against Q")
    axes.plot(backward[2], backward[1], "C1", label="Q against QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.legend(loc="upper right")
    save(figure, "butterfly_0v9.png")


# SA OFFSET
def offset_plot(folder):
    # one run folder a sample, named CORNER_temp_T[_vdd_0.9]_sample_N, each log ending in offset_mv
    groups = {"corner supply": [], "0.9 V": []}
    for log in sorted((Path(folder) / "spec" / "sa_offset").glob("*_sample_*/run.log")):
        found = re.findall(r"^offset_mv\s*=\s*([-0-9.eE+]+)", log.read_text(), re.MULTILINE)
        if not found:
            raise ValueError(f"no offset_mv in {log}")
        supply = "0.9 V" if "_vdd_0.9_" in log.parent.name else "corner supply"
        groups[supply].append(float(found[-1]))
    if not all(groups.values()):
        raise ValueError(f"no SA offset runs in {folder}")
    figure, axes = plt.subplots()
    for name, offsets in groups.items():
        axes.hist(offsets, bins=30, alpha=0.6, label=f"{name} ({len(offsets)} runs)")
    axes.set_xlabel("SA input offset (mV)")
    axes.set_ylabel("runs")
    axes.legend()
    save(figure, "sa_offset.png")


# TIMING DIAGRAM
def vcd_traces(path):
    codes, traces, now = {}, {}, 0.0
    scale = 1e-3  # ps to ns
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "$var":
            codes[words[3]] = words[4]
            traces.setdefault(words[4], [])
        elif words[0].startswith("#"):
            now = int(words[0][1:]) * scale
        elif words[0][0] in "01xz" and words[0][1:] in codes:
            traces[codes[words[0][1:]]].append((now, words[0][0]))
        elif words[0][0] == "b" and len(words) == 2 and words[1] in codes:
            traces[codes[words[1]]].append((now, words[0][1:]))
    return traces


def timing_plot(fast_vcd, slow_vcd):
    names = ["TCLK", "EN", "WE", "RDY", "wpre_n", "wden", "wwl_en", "rpre_n", "rwl_en", "sae", "Q"]
    labels = ["TCLK", "EN", "WE", "RDY", "WPRE_N", "WDEN", "WWL_EN", "RPRE_N", "RWL_EN", "SAE", "Q"]
    figure, panels = plt.subplots(1, 2, figsize=(9.6, 4.6), sharey=True)
    for axes, path, title, window in ((panels[0], fast_vcd, "fast mode", (8.5, 19.5)),
                                      (panels[1], slow_vcd, "slow mode", (9.5, 29.5))):
        traces = vcd_traces(path)
        for row, (name, label) in enumerate(zip(names, labels)):
            base = (len(names) - 1 - row) * 1.5
            changes = traces.get(name)
            if not changes:
                raise ValueError(f"{path} has no trace of {name}")
            if name == "Q":
                for (start, value), (end, _next) in zip(changes, changes[1:] + [(window[1], None)]):
                    if end < window[0] or start > window[1]:
                        continue
                    left, right = max(start, window[0]), min(end, window[1])
                    axes.fill_between([left, right], base, base + 1, color="0.85", edgecolor="k")
                    text = "X" if "x" in value else f"{int(value, 2):04X}"
                    axes.text((left + right) / 2, base + 0.5, text, ha="center", va="center", fontsize=7)
            else:
                times, levels = [window[0]], []
                level = 0.0
                for time, value in changes:
                    if time <= window[0]:
                        level = 1.0 if value == "1" else 0.0
                levels.append(level)
                for time, value in changes:
                    if window[0] < time < window[1]:
                        times += [time, time]
                        levels += [level, 1.0 if value == "1" else 0.0]
                        level = levels[-1]
                times.append(window[1])
                levels.append(level)
                axes.plot(times, [base + level for level in levels], "k", linewidth=1)
            if axes is panels[0]:
                axes.text(window[0] - 0.3, base + 0.5, label, ha="right", va="center", fontsize=8)
        axes.set_title(title)
        axes.set_xlim(*window)
        axes.set_yticks([])
        axes.set_xlabel("time (ns)")
    save(figure, "timing.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", nargs=3, action="append", metavar=("LABEL", "FOLDER", "STYLE"))
    parser.add_argument("--cell", metavar="FOLDER")
    parser.add_argument("--offset", metavar="FOLDER")
    parser.add_argument("--timing", nargs=2, metavar=("FAST_VCD", "SLOW_VCD"))
    args = parser.parse_args()
    try:
        if args.sweep:
            access_plot(args.sweep)
        if args.cell:
            butterfly_plot(args.cell)
        if args.offset:
            offset_plot(args.offset)
        if args.timing:
            timing_plot(*args.timing)
    except (OSError, ValueError) as error:
        sys.exit(f"make_plots: {error}")


if __name__ == "__main__":
    main()

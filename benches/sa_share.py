#!/usr/bin/env python3
import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Device groups of sram_sa; "bench" keeps mismatch on the bench's own cells only
GROUPS = {
    "all": None,
    "input": ["XN1", "XN2"],
    "latch_nmos": ["XN3", "XN4"],
    "latch_pmos": ["XP3", "XP4"],
    "reset": ["XP1", "XP2", "XP5", "XP6"],
    "output": ["XP7", "XP8", "XN5", "XN6", "XN7", "XN9", "XP10", "XP12", "XN8", "XN10"],
    "tail": ["XN0"],
    "bench": [],
}
BENCH_CELLS = ["cells/sram_precharge.spice", "cells/sram_ls.spice", "cells/sram9t_cell.spice"]
DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+([^$]*?)\s*(\$.*)?$")


def freeze(path: Path, keep) -> None:
    """Turn mismatch off on every device not in keep, holding its random draws."""
    lines = []
    for line in path.read_text().splitlines():
        match = DEVICE.match(line)
        if not match or match.group(1) in keep:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, params, _ = match.groups()
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} {params} mm_ok=0")
        # The kit draws mismatch only for devices with mm_ok=1, in netlist order. A device that
        # holds all four terminals on the bulk takes the same draws in its place, so every
        # other device keeps the draw that it has in the full run.
        lines.append(f"{name}_DRAW {bulk} {bulk} {bulk} {bulk} {model} {params}")
    path.write_text("\n".join(lines) + "\n")


def prepare(group: str, target: Path) -> None:
    subprocess.run(["rm", "-rf", str(target)], check=True)
    target.mkdir(parents=True)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    subprocess.run(["tar", "-cf", "-", "-T", "-"], cwd=ROOT, input=files.encode(), stdout=open(target / "tree.tar", "wb"), check=True)
    subprocess.run(["tar", "-xf", "tree.tar"], cwd=target, check=True)
    (target / "tree.tar").unlink()
    (target / "build").mkdir()
    for folder in ("seq", "layout"):
        if (ROOT / "build" / folder).exists():
            subprocess.run(["cp", "-r", str(ROOT / "build" / folder), str(target / "build")], check=True)
    keep = GROUPS[group]
    if keep is None:
        return
    freeze(target / "cells/sram_sa.spice", keep)
    if group != "bench":
        for name in BENCH_CELLS:
            freeze(target / name, [])


def offsets(run: Path):
    values = []
    for log in sorted(run.glob("spec/sa_offset/*sample_*/run.log")):
        found = re.findall(r"^offset_mv = (\S+)", log.read_text(), flags=re.M)
        values.append(float(found[-1]) if found else None)
    return values


def main() -> int:
    parser = argparse.ArgumentParser(description="SA offset with mismatch on one device group at a time")
    parser.add_argument("groups", nargs="*", default=list(GROUPS))
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--at", action="append", default=None)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--out", default="build/share")
    args = parser.parse_args()
    points = args.at or ["vdd=0.9", "temp=0"]

    rows = []
    for group in args.groups:
        target = ROOT / args.out / group
        prepare(group, target)
        command = ["signoff", "sim", "signoff/sram16x16.toml", "sa_offset", "--corner", args.corner,
                   "--samples", str(args.samples), "-j", str(args.j), "--out", "build/run"]
        for point in points:
            command += ["--at", point]
        subprocess.run(command, cwd=target, stdout=open(target / "sim.log", "w"), stderr=subprocess.STDOUT)
        values = offsets(target / "build/run")
        good = [v for v in values if v is not None]
        if len(good) != len(values) or len(good) < 2:
            print(f"{group}: {len(values) - len(good)} of {len(values)} samples gave no offset", file=sys.stderr)
            rows.append((group, len(good), float("nan"), float("nan")))
            continue
        rows.append((group, len(good), statistics.mean(good), statistics.stdev(good)))
        (target / "offsets.txt").write_text("\n".join(f"{v:.4f}" for v in values) + "\n")

    print("| group | samples | mean (mV) | sigma (mV) |")
    print("|---|---|---|---|")
    for group, count, mean, sigma in rows:
        print(f"| {group} | {count} | {mean:.1f} | {sigma:.1f} |")
    return 0 if all(count == args.samples for _, count, _, _ in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

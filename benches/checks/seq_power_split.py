#!/usr/bin/env python3
"""Run the sequencer alone on the power pattern with each group of its cells on a rail of its own."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CONFIG = "signoff/sram16x16.toml"

OUTPUTS = (["RPRE_N", "WPRE_N", "WDEN", "WWL_EN", "RWL_EN", "SAE"] + [f"AQ{i}" for i in range(4)]
           + [f"DQ{i}" for i in range(16)] + ["RDY"])
CLOCK_BUFFERS = re.compile(r"X(address|chain|data)_buffer(_\d+)?$")

# The power bench's pattern: a write and a read of the same word every 20 ns, a new word at each
# pair, the data alternating between the checkerboards
ADDRESSES = (0x3, 0xC, 0x5, 0xA, 0x6)
FIRST_EDGE_NS = 7.0
PERIOD_NS = 10.0
ACCESSES = 10
WINDOW_NS = (26.1, 106.1)   # the eight accesses from the third on, each from 0.9 ns before its edge


def fail(message):
    sys.exit(f"seq_power_split: {message}")


def group_of(name, cell, pins, per_instance):
    kind = cell.removeprefix("sg13g2_")
    clocked = kind.startswith(("dfrbpq", "dllrq", "lgcp")) or CLOCK_BUFFERS.match(name)
    if per_instance and clocked:
        return "cell_" + name[1:]
    if kind.startswith("dfrbpq"):
        return "flops_" + re.sub(r"_\d+$", "", pins[1])
    for prefix, group in (("dllrq", "latches"), ("lgcp", "clock_gates"), ("dlygate", "delay_cells"), ("tie", "ties")):
        if kind.startswith(prefix):
            return group
    if CLOCK_BUFFERS.match(name):
        return "clock_buffers"
    if name.startswith(("Xoutput", "Xinput")):
        return "port_buffers"
    if name.startswith(("Xplace", "Xrebuffer")):
        return "repair_buffers"
    if "reset" in name:
        return "reset_buffers"
    return "logic"


def split_netlist(text, per_instance):
    """The netlist with each cell's supply pin on its group's rail, the rails added as ports."""
    groups = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            name, pins, cell = words[0], words[1:-1], words[-1]
            if pins[-2] != "VDD":
                fail(f"{name}: expected VDD as the second last pin")
            group = group_of(name, cell, pins, per_instance)
            groups[group] = groups.get(group, 0) + 1
            pins[-2] = f"VDD_{group}"
            line = " ".join([name] + pins + [cell])
        lines.append(line)
    rails = sorted(groups)
    header = next((k for k, line in enumerate(lines) if line.rstrip().endswith("RDY VDD VSS")), None)
    if header is None:
        fail("no subcircuit port line ending in RDY VDD VSS")
    lines[header] = lines[header].rstrip() + " " + " ".join(f"VDD_{g}" for g in rails)
    return "\n".join(lines) + "\n", rails


def pwl(name, events, start):
    points = [f"0 {start}"]
    level = start
    for time, value in events:
        if value != level:
            points.append(f"{time - 0.05:.3f}n {level} {time:.3f}n {value}")
            level = value
    return f"V{name} {name}_src 0 PWL(" + " ".join(points) + ")"


def deck(rails):
    enable, write, data = [], [], []
    address = {bit: [] for bit in range(4)}
    for k in range(ACCESSES):
        edge = FIRST_EDGE_NS + PERIOD_NS * k
        enable += [(edge - 0.8, 1.2), (edge + 0.2, 0)]
        following = k + 1
        if following < ACCESSES:
            write.append((edge + 0.2, 1.2 if following % 2 == 0 else 0))
            word = ADDRESSES[following // 2]
            for bit in range(4):
                address[bit].append((edge + 0.2, 1.2 * ((word >> bit) & 1)))
            if following % 2 == 0:
                data.append((edge + 0.2, 1.2 * ((following // 2) % 2)))

    lines = ["* seq_power_split: sram_seq alone at tt, each cell group on its own rail",
             f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             ".include kit_cells.spice", ".include sequencer.spice",
             ".param vddl=1.2", ".temp 27", ".option method=gear reltol=1e-3 klu", "",
             "* SUPPLIES", "VDRV vdrv 0 {vddl}", "VSS vss 0 0"]
    lines += [f"V{rail} vdd_{rail} 0 {{vddl}}" for rail in rails]

    lines += ["", "* CLOCK, RESET AND REQUESTS THROUGH KIT BUFFERS",
              "VCLK tclk_src 0 PULSE(0 {vddl} 0.975n 50p 50p 450p 1n)",
              "VRST rst_n_src 0 PWL(0 0 2.3n 0 2.35n {vddl})",
              pwl("en", enable, 0), pwl("we", write, 1.2),
              pwl("d_even", data, 0), pwl("d_odd", [(t, 1.2 - v) for t, v in data], 1.2)]
    lines += [pwl(f"a{bit}", address[bit], 1.2 * ((ADDRESSES[0] >> bit) & 1)) for bit in range(4)]
    for pin in ("tclk", "rst_n", "en", "we") + tuple(f"a{bit}" for bit in range(4)):
        lines.append(f"Xb_{pin} {pin} {pin}_src vdrv vss sg13g2_buf_2")
    lines.append("Xb_speed speed vdrv vdrv vss sg13g2_buf_2")
    for bit in range(16):
        lines.append(f"Xb_d{bit} d{bit} {'d_even' if bit % 2 == 0 else 'd_odd'}_src vdrv vss sg13g2_buf_2")

    outputs = [name.lower() for name in OUTPUTS]
    lines += ["", "* SEQUENCER, 5 FF ON EACH OUTPUT FOR ITS LEVEL SHIFTER",
              "Xseq tclk rst_n en we speed a0 a1 a2 a3 " + " ".join(f"d{bit}" for bit in range(16))
              + " " + " ".join(outputs) + " vdd_unused vss " + " ".join(f"vdd_{rail}" for rail in rails)
              + " sram_seq", "Vunused vdd_unused 0 {vddl}"]
    lines += [f"C{name} {name} 0 5f" for name in outputs]

    lines += ["", ".tran 10p 108n", ".save " + " ".join(f"i(V{rail})" for rail in rails), "",
              ".control", "run", "let total = 0"]
    for rail in rails:
        lines += [f"meas tran i_{rail} avg i(V{rail}) from={WINDOW_NS[0]}n to={WINDOW_NS[1]}n",
                  f"let {rail}_ua = -1e6*i_{rail}", f"let total = total + {rail}_ua",
                  f'echo "{rail}_ua = $&{rail}_ua"']
    lines += ['echo "total_ua = $&total"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="build/seq/sram_seq.spice or build/flow/sram_seq_routed.spice")
    parser.add_argument("folder", help="run folder, emptied first")
    parser.add_argument("--per-instance", action="store_true", help="a rail for each clocked cell")
    arguments = parser.parse_args()

    text = Path(arguments.netlist).read_text()
    cells = sorted(set(re.findall(r"\bsg13g2_\w+", text)) | {"sg13g2_buf_2"})
    folder = Path(arguments.folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # The kit cells come from their own layouts, extracted as the macro's benches take them
    result = subprocess.run(["signoff", "extract", CONFIG] + cells, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"signoff extract failed: {result.stdout}{result.stderr}")
    extracted = [ROOT / "build/extracted" / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in extracted if not path.exists()]
    if missing:
        fail("not extracted: " + ", ".join(missing))
    (folder / "kit_cells.spice").write_text("".join(path.read_text() for path in extracted))

    netlist, rails = split_netlist(text, arguments.per_instance)
    (folder / "sequencer.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck(rails))
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                             env=environment)
    figures = re.findall(r"^(\w+_ua) = ([-+0-9.eE]+)$", (folder / "run.log").read_text(errors="replace"), re.M)
    if run.returncode != 0 or len(figures) != len(rails) + 1:
        fail(f"ngspice did not print every rail, see {folder / 'run.log'}")
    for name, value in sorted(figures, key=lambda item: -float(item[1])):
        print(f"{name} = {float(value):.2f}")


if __name__ == "__main__":
    main()

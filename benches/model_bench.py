#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_VERILOG = KIT / "libs.ref/sg13g2_stdcell/verilog"

# Cells that come from $SIGNOFF_NETLIST; a deck's own include of them is dropped
NETLIST_CELLS = ["sram9t_cell", "sram_sa", "sram_ls", "sram_ls_control", "sram_precharge", "sram_wdrv",
                 "sram_decoder", "sram_array", "sram_periphery_wires"]

# Block decks and the figures each gives the model
BLOCK_DECKS = {
    "benches/control_delay.sp": ["tclk_to_sae_ns", "tclk_to_rwl_ns"],
    "benches/sense_delay.sp": ["sae_to_dout_ns", "dout_to_q_ns"],
    "benches/bitline.sp": ["read_current_ua", "bitline_cap_ff"],
}
READ_DECK = "benches/read.sp"
MODEL_SOURCES = ["benches/tb/model_read_tb.sv", "rtl/model/sram16x16_model.sv", "rtl/sram_seq.sv"]

# The extraction flattens the array, so a bit cell's inner node xr0c0.q is the net xr0c0_q
# there, the name that signoff gives it in plain decks
FLAT_CELL_NODE = re.compile(r"\b(xr\d+c\d+)\.(\w+)", re.IGNORECASE)

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def fail(message):
    print(f"model_bench: {message}", file=sys.stderr)
    sys.exit(1)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# DECKS
# Each run deck is the corner's header with the mode's VDD and SPEED, the netlist that
# signoff extracted (the kit's cells among it) and the bench deck with its own cell copies dropped.
def write_deck(deck, folder, header, netlist, speed, vdd):
    lines = []
    for line in header.splitlines():
        if re.match(r"\.param\s+(vdd|speed)\s*=", line):
            continue
        lines.append(line)
    lines += [f".param vdd={vdd}", f".param speed={speed}",
              f".include {netlist}"]

    body = (ROOT / deck).read_text().splitlines()
    title, body = body[0], body[1:]
    own = {f"$ROOT/cells/{cell}.spice" for cell in NETLIST_CELLS}
    kept = []
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] in own:
            continue
        if re.match(r"\.param\s+speed\s*=", line):
            continue
        kept.append(FLAT_CELL_NODE.sub(r"\1_\2", line.replace("$ROOT", str(ROOT))))

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([title] + lines + kept) + "\n")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")


def simulate(deck, folder, header, netlist, speed, vdd):
    write_deck(deck, folder, header, netlist, speed, vdd)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^(Error|.*failed!)", text, re.MULTILINE):
        fail(f"ngspice failed on {deck}, see {folder / 'run.log'}")
    return text


def whole_macro_access(folder, header, netlist, speed, vdd):
    simulate(READ_DECK, folder, header, netlist, speed, vdd)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "sramchar.macro_post", "read"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        fail(f"read post step failed: {result.stderr.strip()}")
    found = figures(result.stdout)
    if "t_access_ns" not in found:
        fail("the read post step printed no t_access_ns")
    return found["t_access_ns"]


# MODEL
def compile_model(folder):
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    sources += [str(KIT_VERILOG / "sg13g2_udp.v"), str(KIT_VERILOG / "sg13g2_stdcell.v")]
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_read_tb", "-o", str(folder / "model.vvp")]
                            + sources, capture_output=True, text=True)
    errors = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
    if result.returncode != 0 or errors:
        fail("iverilog: " + " | ".join(errors))


def model_access(folder, mode, speed, vdd, vddl, block):
    plusargs = [f"+speed={speed}", f"+vdd={vdd}", f"+vddl={vddl}"]
    plusargs += [f"+{name}_{mode}={value}" for name, value in block.items() if name != "bitline_cap_ff"]
    if "bitline_cap_ff" in block:
        plusargs.append(f"+bitline_cap_ff={block['bitline_cap_ff']}")
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp")] + plusargs,
                            capture_output=True, text=True)
    (folder / f"model_{mode}.log").write_text(result.stdout + result.stderr)
    found = figures(result.stdout)
    if result.returncode != 0 or found.get("failures") != 0 or found.get("misuse") != 0:
        fail(f"the model's read failed in {mode} mode, see {folder / f'model_{mode}.log'}")
    return found["t_access_ns"], found["split_mv"]


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            fail(f"{name} is not set; run this through signoff")
    out = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    modes = {"fast": (1, float(os.environ["SIGNOFF_VDD"])), "slow": (0, 0.9)}

    compile_model(out)

    # The two modes share nothing until the model runs, so their decks run side by side
    def transistors(mode, speed, vdd):
        block = {}
        for deck, names in BLOCK_DECKS.items():
            text = simulate(deck, out / mode / Path(deck).stem, header, netlist, speed, vdd)
            found = figures(text)
            for name in names:
                if name not in found:
                    fail(f"{deck} printed no {name} in {mode} mode")
                block[name] = found[name]
        return block, whole_macro_access(out / mode / "read", header, netlist, speed, vdd)

    with ThreadPoolExecutor(len(modes)) as pool:
        runs = {mode: pool.submit(transistors, mode, *point) for mode, point in modes.items()}
        measured = {mode: run.result() for mode, run in runs.items()}

    errors = []
    for mode, (speed, vdd) in modes.items():
        block, spice = measured[mode]
        for name, value in block.items():
            print(f"{name}_{mode} = {value:.4f}")
        model, split = model_access(out, mode, speed, vdd, vddl, block)
        error = 100.0 * abs(model - spice) / spice
        errors.append(error)
        print(f"t_access_{mode}_ns = {spice:.4f}")
        print(f"t_access_model_{mode}_ns = {model:.4f}")
        print(f"split_model_{mode}_mv = {split:.1f}")
        print(f"access_error_{mode}_pct = {error:.2f}")

    print(f"access_error_pct = {max(errors):.2f}")


if __name__ == "__main__":
    main()

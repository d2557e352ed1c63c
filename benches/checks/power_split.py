#!/usr/bin/env python3
"""Write the routed power deck with each VDD block on its own source, for the split of VDD."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def block_of(instance):
    name = instance[1:]
    if name.startswith("ls_") and name[3:] in ("RPRE_N", "WPRE_N", "WDEN", "WWL_EN", "RWL_EN", "SAE"):
        return "ls_" + name[3:].lower()
    if name.startswith("buf_"):
        return "buf_" + name[4:].lower()
    for prefix, block in (("ls_AQ", "ls_aq"), ("ls_DQ", "ls_dq"), ("ls_DOUT", "ls_dout"), ("decoder", "decoder"),
                          ("wdrv", "wdrv"), ("array", "array")):
        if name.startswith(prefix):
            return block
    return None


def joined(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def split_top(blocks):
    lines = []
    for line in joined((ROOT / "cells/sram16x16.spice").read_text()):
        words = line.split()
        if line.startswith(".subckt sram16x16"):
            line = line + " " + " ".join(f"VDD_{block}" for block in blocks)
        elif words and words[0].startswith("Xpre"):
            line = line.replace(" VDD sram_precharge", " VDD_pre_read VDD_pre_write sram_precharge_split")
        elif words and words[0].startswith("Xsa"):
            line = line.replace(" VDD VSS sram_sa", " VDD_sa_core VDD_sa_out VSS sram_sa_split")
        elif words and words[0].startswith("X") and block_of(words[0]):
            block = block_of(words[0])
            pins = ["VDD_" + block if pin == "VDD" else pin for pin in words[1:-1]]
            line = " ".join([words[0]] + pins + [words[-1]])
        lines.append(line)
    return "\n".join(lines) + "\n"


def split_precharge():
    text = (ROOT / "cells/sram_precharge.spice").read_text()
    text = text.replace(".subckt sram_precharge RPRE_N WPRE_N WBL WBLB RBL RBLB VDD",
                        ".subckt sram_precharge_split RPRE_N WPRE_N WBL WBLB RBL RBLB VDDR VDDW")
    text = text.replace(".ends sram_precharge", ".ends sram_precharge_split")
    out = []
    for line in text.splitlines():
        if line.startswith(("XP1 ", "XP2 ", "XP3 ")):
            line = line.replace(" VDD VDD ", " VDDR VDDR ")
        elif line.startswith(("XP4 ", "XP5 ", "XP6 ")):
            line = line.replace(" VDD VDD ", " VDDW VDDW ")
        out.append(line)
    return "\n".join(out) + "\n"


def split_sa():
    text = (ROOT / "cells/sram_sa.spice").read_text()
    text = text.replace(".subckt sram_sa RBL RBLB SAE DOUT VDD VSS", ".subckt sram_sa_split RBL RBLB SAE DOUT VDD VDDOUT VSS")
    text = text.replace(".ends sram_sa", ".ends sram_sa_split")
    out = []
    for line in text.splitlines():
        # output inverters and keeper on their own rail
        if line.startswith(("XP7 ", "XP8 ", "XP10 ", "XP12 ")):
            line = line.replace(" VDD VDD ", " VDDOUT VDDOUT ")
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/checks/power_split"
    work.mkdir(parents=True, exist_ok=True)
    blocks = [f"{kind}_{control}" for control in ("rpre_n", "wpre_n", "wden", "wwl_en", "rwl_en", "sae")
              for kind in ("ls", "buf")]
    blocks += ["ls_aq", "ls_dq", "ls_dout", "decoder", "pre_read", "pre_write", "wdrv", "sa_core", "sa_out", "array"]
    (work / "sram16x16_split.spice").write_text(split_top(blocks) + split_precharge() + split_sa())

    deck = (ROOT / "benches/power_routed.sp").read_text()
    deck = deck.replace("sram16x16 supply current on the routed sequencer", "sram16x16 VDD split by block on the routed sequencer", 1)
    deck = deck.replace(".include $ROOT/cells/sram16x16.spice", f".include {work}/sram16x16_split.spice")
    deck = deck.replace("VDD vdd_macro 0 {vdd}\n", "VDD vdd_macro 0 {vdd}\n"
                        + "".join(f"V_{block} vdd_{block} 0 {{vdd}}\n" for block in blocks))
    deck = deck.replace("+ rdy vdd_macro vddl_macro 0 sram16x16",
                        "+ rdy vdd_macro vddl_macro 0 " + " ".join(f"vdd_{block}" for block in blocks) + " sram16x16")
    deck = deck.replace(" i(VDD) i(VDDL)", " i(VDD) i(VDDL) " + " ".join(f"i(V_{block})" for block in blocks))
    # four write-read pairs in the bench's window
    measures = "".join(f"meas tran q_{block} integ i(V_{block}) from=$&from to=$&to\n"
                       f"let pc_{block} = -1e12*q_{block}/4\n"
                       f"echo \"{block}_pc = $&pc_{block}\"\n" for block in blocks)
    # Nothing inside the macro is left on its VDD pin, so the charge of VDD itself must be zero
    measures += "meas tran q_vdd integ i(VDD) from=$&from to=$&to\nlet pc_vdd = -1e12*q_vdd/4\necho \"vdd_pc = $&pc_vdd\"\n"
    deck = deck.replace('echo "i_supply_ma = $&supply_ma"\n', 'echo "i_supply_ma = $&supply_ma"\n' + measures)
    # A 1 Tohm shunt on every node helps the operating point, at about 1 pA a node
    deck = deck.replace(".option klu method=gear reltol=1e-3 trtol=20", ".option klu method=gear reltol=1e-3 trtol=20 rshunt=1e12")
    (work / "power_split.sp").write_text(deck)

    deck_path = (work / "power_split.sp").resolve().relative_to(ROOT)
    (work / "split.toml").write_text('include = "signoff/sram16x16.toml"\n\n[[bench]]\nname = "power_split"\n'
                                     f'deck = "{deck_path}"\nminutes = 90\n')


if __name__ == "__main__":
    main()

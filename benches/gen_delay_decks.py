#!/usr/bin/env python3
"""Write the block delay decks (control_delay, sense_delay, bitline) into benches/."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TOP = HERE.parent / "cells" / "sram16x16.spice"

COLUMNS = 16
ROWS = 16
FAR_ROW = 0         # bottom row, farthest from the bit-line ports on the top edge
FAR_COLUMN = 15     # farthest from the word-line ports on the left edge
FIRST_EDGE = 6      # first TCLK rise with RDY high after RST_N rises at 2.3 ns

# Least split at SAE over the reads of one tt run of the read bench on commit 34dc37b:
# signoff sim signoff/sram16x16.toml read --corner tt --samples 0 --at speed=1 (897.86 mV) and
# --at speed=0 --at vdd=0.9 --at temp=27 (786.41 mV)
FAST_SPLIT_MV = 897.86
SLOW_SPLIT_MV = 786.41

GENERATED = "* written by benches/gen_delay_decks.py, do not edit"
NETS = {"VDD": "vdd", "VDDL": "vddl", "VSS": "0"}


def top_instances(*names: str) -> list[str]:
    """Instance lines of the macro top, nets in the deck's lower case, so a deck follows the top netlist."""
    found = {}
    for line in TOP.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            found[words[0]] = " ".join([words[0]] + [NETS.get(w, w.lower()) for w in words[1:-1]] + [words[-1]])
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{TOP}: no instance {', '.join(missing)}")
    return [found[name] for name in names]


def wrap(items, width=16):
    return ["+ " + " ".join(items[k:k + width]) for k in range(0, len(items), width)]


def array_lines(name: str, write: list[str], read: list[str], wwl: list[str], rwl: list[str]) -> list[str]:
    return [name] + wrap(write + read + wwl + rwl + ["vdd", "0", "sram_array"])


PREDECODE = [f"pa{k}" for k in range(4)] + [f"pb{k}" for k in range(4)]


def wires_lines(bit_lines: list[str], wwl: list[str], rwl: list[str], predecode: list[str],
                controls: list[str]) -> list[str]:
    """The wire estimates; controls are RPRE_N, WPRE_N, WDEN and SAE."""
    return ["Xwires"] + wrap(bit_lines + wwl + rwl + predecode + controls + ["0", "sram_periphery_wires"])


def cell_starts() -> list[str]:
    """Checkerboard in every cell of the array (Q = 1 where row plus column is odd), so no latch starts at the operating point alone."""
    lines = []
    for r in range(ROWS):
        terms = []
        for c in range(COLUMNS):
            q = (r + c) % 2
            terms.append(f"v(xarray.xr{r}c{c}.q)={{{q}*vdd}} v(xarray.xr{r}c{c}.qb)={{{1 - q}*vdd}}")
        for k in range(0, COLUMNS, 4):
            lines.append(".ic " + " ".join(terms[k:k + 4]))
    return lines


def nested_max(terms: list[str]) -> str:
    expression = terms[0]
    for term in terms[1:]:
        expression = f"max({expression}, {term})"
    return expression


SUPPLIES = ["* SUPPLIES", "VDD vdd 0 {vdd}", "VDDL vddl 0 {vddl}", "VBENCH vdd_bench 0 {vddl}"]

HEAD = [
    ".param speed=1",
    ".option klu method=gear reltol=1e-3",
    "",
    ".include $ROOT/cells/sram_array.spice",
]


def control() -> str:
    rows_w = [f"wwl{r}" for r in range(ROWS)]
    rows_r = [f"rwl{r}" for r in range(ROWS)]
    held = ["vdd"] * (4 * COLUMNS)
    data_l = [f"dq{k}_l" for k in range(COLUMNS)]
    address = [f"a{k}" for k in range(4)]

    lines = ["sram16x16 control delays: TCLK to SAE and to the selected read word line, one read", GENERATED, ""]
    lines += HEAD[:1]
    lines += [
        f".param e0={FIRST_EDGE}",
        ".param launch={speed > 0.5 ? 1 : 2.5}",
        ".param sae_late={speed > 0.5 ? 1.8 : 2.2}",
        ".param rwl_late={speed > 0.5 ? 2.0 : 2.4}",
        ".param tstop={(e0 + max(launch + sae_late, 0.5 + rwl_late) + 0.3)*1n}",
        HEAD[1], "", HEAD[3],
        ".include $ROOT/cells/sram_decoder.spice",
        ".include $ROOT/build/seq/sram_seq.spice",
        "",
        *SUPPLIES,
        "",
        "* CLOCK, RESET AND REQUEST THROUGH KIT BUFFERS",
        "* A read of word 15 is taken at e0. The address moves with EN, so AQ changes at the",
        "* accepting edge and the decoder settles in the race with RWL_EN, as in a read.",
        "Vtclk s_tclk 0 sin({vddl/2} {vddl/2} 1G 0 0 0)",
        "Vrst_n s_rst_n 0 pwl(0 0 2.3n 0 2.35n {vddl})",
        "Ven s_en 0 pwl(0 0 {(e0 - 0.75)*1n} 0 {(e0 - 0.75)*1n + 50p} {vddl} {(e0 + 0.25)*1n} {vddl} {(e0 + 0.25)*1n + 50p} 0)",
        "Va s_a 0 pwl(0 0 {(e0 - 0.75)*1n} 0 {(e0 - 0.75)*1n + 50p} {vddl})",
        "Vspeed s_speed 0 {speed*vddl}",
        "Xb_tclk tclk s_tclk vdd_bench 0 sg13g2_buf_2",
        "Xb_rst_n rst_n s_rst_n vdd_bench 0 sg13g2_buf_2",
        "Xb_en en s_en vdd_bench 0 sg13g2_buf_2",
        "Xb_speed speed s_speed vdd_bench 0 sg13g2_buf_2",
    ]
    lines += [f"Xb_{a} {a} s_a vdd_bench 0 sg13g2_buf_2" for a in address]

    lines += ["", "* SEQUENCER, WRITE DATA LOW", "Xseq"]
    lines += wrap(["tclk", "rst_n", "en", "0", "speed"] + address + ["0"] * COLUMNS
                  + ["rpre_n_l", "wpre_n_l", "wden_l", "wwl_en_l", "rwl_en_l", "sae_l"]
                  + [f"aq{k}_l" for k in range(4)] + data_l + ["rdy", "vddl", "0", "sram_seq"])

    lines += ["", "* CONTROLS AND ADDRESS UP TO VDD, AS IN THE TOP NETLIST"]
    lines += top_instances(*[f"X{kind}_{name}" for name in ("RPRE_N", "WPRE_N", "WDEN", "SAE", "WWL_EN", "RWL_EN")
                             for kind in ("ls", "buf")])
    lines += top_instances(*[f"Xls_AQ{k}" for k in range(4)])

    lines += ["", "* DECODER WITH THE ARRAY AS LOAD, BIT LINES HELD AT THE PRECHARGE LEVEL", "Xdecoder"]
    lines += wrap([f"aq{k}" for k in range(4)] + ["wwl_en", "rwl_en"] + rows_w + rows_r + PREDECODE
                  + ["vdd", "0", "sram_decoder"], 18)
    lines += array_lines("Xarray", held[:2 * COLUMNS], held[2 * COLUMNS:], rows_w, rows_r)
    lines += wires_lines(held, rows_w, rows_r, PREDECODE, ["rpre_n", "wpre_n", "wden", "sae"])

    lines += [
        "",
        "* SAE LOAD: SIXTEEN SENSE AMPLIFIERS ON A FIXED SPLIT, EACH LATCH STARTING LOW",
        "Vrbl_high rbl_high 0 {vdd}",
        "Vrbl_low rbl_low 0 {vdd - 0.2}",
    ]
    lines += [f"Xsa{c} rbl_high rbl_low sae dout{c} vdd 0 sram_sa" for c in range(COLUMNS)]
    for k in range(0, COLUMNS, 4):
        lines.append(".ic " + " ".join(f"v(dout{c})=0 v(xsa{c}.doutb)={{vdd}}" for c in range(k, k + 4)))
    lines += cell_starts()

    lines += [
        "",
        ".tran 20p {tstop} 0 20p",
        ".save v(tclk) v(sae) v(rwl15)",
        "",
        "* DELAYS",
        "* SAE is launched by the TCLK rise one count after the accepting edge in fast mode and by",
        "* the TCLK fall 2.5 counts after it in slow mode, and RWL_EN by the TCLK fall half a count",
        "* after it. TCLK is taken at 50% of VDDL at the",
        "* macro pin, SAE and RWL15 at 50% of VDD. The array is extracted for capacitance alone and",
        "* the SAE wire is a lumped estimate, so the far end of RWL15 (column 15) and the farthest SA",
        "* input are the nets rwl15 and sae.",
        "* Each edge must rise from 0.3 ns to sae_late or rwl_late after the pin edge that launches it",
        "* (the pin lags the source by about 0.13 ns). An edge launched half a count early is already",
        "* high when the window opens, so the measure fails. The late end leaves room for ss at 0 C,",
        "* and the sequencer's logic bench checks each edge's half count.",
        "* Both edges are found in both modes (the other one half a count later) and the mode picks one.",
        ".meas tran t_launch_rise when v(tclk)={vddl/2} rise=1 from={(e0 + launch - 0.3)*1n} to={(e0 + launch + 0.75)*1n}",
        ".meas tran t_launch_fall when v(tclk)={vddl/2} fall=1 from={(e0 + launch - 0.3)*1n} to={(e0 + launch + 0.75)*1n}",
        ".meas tran t_launch_sae param='speed > 0.5 ? t_launch_rise : t_launch_fall'",
        ".meas tran t_sae when v(sae)={vdd/2} rise=1 from={(e0 + launch + 0.43)*1n} to={(e0 + launch + 0.13 + sae_late)*1n}",
        ".meas tran t_launch_rwl when v(tclk)={vddl/2} fall=1 from={(e0 + 0.2)*1n} to={(e0 + 0.8)*1n}",
        ".meas tran t_rwl when v(rwl15)={vdd/2} rise=1 from={(e0 + 0.93)*1n} to={(e0 + 0.63 + rwl_late)*1n}",
        ".meas tran tclk_to_sae_ns param='(t_sae - t_launch_sae)*1e9'",
        ".meas tran tclk_to_rwl_ns param='(t_rwl - t_launch_rwl)*1e9'",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sense() -> str:
    rows_off = ["word_off"] * ROWS
    write_lines = [f"wbl{c}" for c in range(COLUMNS)] + [f"wblb{c}" for c in range(COLUMNS)]
    read_lines = [f"rbl{c}" for c in range(COLUMNS)] + [f"rblb{c}" for c in range(COLUMNS)]
    ones = [c for c in range(COLUMNS) if c % 2]

    lines = ["sram16x16 sense delays: SAE to DOUT on the least split, DOUT to Q at the pin load", GENERATED, ""]
    lines += HEAD[:1]
    lines += [
        f".param split={{speed > 0.5 ? {FAST_SPLIT_MV:g}m : {SLOW_SPLIT_MV:g}m}}",
        ".param tsae=0.4n",
        ".param tstop={speed > 0.5 ? 2.5n : 4n}",
        HEAD[1], "", HEAD[3],
        "",
        *SUPPLIES,
        "",
        "* SAE FROM THE LOGIC RAIL THROUGH THE TOP NETLIST'S SHIFTER AND BUFFER",
        "Vsae sae_l 0 pwl(0 0 {tsae} 0 {tsae + 50p} {vddl})",
    ]
    lines += top_instances("Xls_SAE", "Xbuf_SAE")

    lines += [
        "",
        "* COLUMNS: PRECHARGE OFF, WRITE LINES HELD, EVERY WORD LINE LOW",
        "Vpre_n pre_n 0 {vdd}",
        "Vword_off word_off 0 0",
    ]
    lines += [f"Vwbl{c} wbl{c} 0 {{vdd}}\nVwblb{c} wblb{c} 0 {{vdd}}" for c in range(COLUMNS)]
    lines += [f"Xpre{c} pre_n pre_n wbl{c} wblb{c} rbl{c} rblb{c} vdd sram_precharge" for c in range(COLUMNS)]
    lines += [f"Xsa{c} rbl{c} rblb{c} sae dout{c} vdd 0 sram_sa" for c in range(COLUMNS)]
    lines += array_lines("Xarray", write_lines, read_lines, rows_off, rows_off)
    lines += wires_lines(write_lines + read_lines, rows_off, rows_off, ["0"] * 8, ["pre_n", "pre_n", "0", "sae"])

    lines += ["", "* READ DATA DOWN TO VDDL AND Q DRIVERS, AS IN THE TOP NETLIST"]
    lines += top_instances(*[f"X{kind}{c}" for c in range(COLUMNS) for kind in ("ls_DOUT", "qbuf")])
    lines += ["", "* Q LOADS OF THE WHOLE-MACRO DECKS"]
    for c in range(COLUMNS):
        lines += [f"Xl_q{c} ql{c} q{c} vdd_bench 0 sg13g2_inv_1", f"Cl_q{c} q{c} 0 10f"]

    lines += [
        "",
        "* STARTS",
        "* Odd columns read a 1 (RBLB low) and even columns a 0, each SA holding the other value,",
        "* so every DOUT and Q moves and both edges are timed. The read lines float on the",
        "* extracted array from their preset split, which is the least split at SAE that a tt",
        "* read records in the same mode.",
    ]
    for c in range(COLUMNS):
        one = c in ones
        low = f"rblb{c}" if one else f"rbl{c}"
        high = f"rbl{c}" if one else f"rblb{c}"
        lines.append(f".ic v({high})={{vdd}} v({low})={{vdd - split}} "
                     f"v(dout{c})={{{0 if one else 1}*vdd}} v(xsa{c}.doutb)={{{1 if one else 0}*vdd}}")
    lines += cell_starts()

    lines += [
        "",
        ".tran 5p {tstop} 0 5p",
        ".save v(sae) " + " ".join(f"v(dout{c}) v(q{c})" for c in range(COLUMNS)),
        "",
        "* DELAYS",
        "* sae_to_dout_ns runs from SAE at 50% of VDD to the last DOUT at 50% of VDD, and",
        "* dout_to_q_ns from each DOUT to its Q pin at 50% of VDDL, the worse of both edges.",
        "* A DOUT or Q that does not move fails its measure.",
        ".meas tran t_sae when v(sae)={vdd/2} rise=1",
    ]
    for c in range(COLUMNS):
        edge = "rise" if c in ones else "fall"
        lines.append(f".meas tran t_dout{c} when v(dout{c})={{vdd/2}} {edge}=1 from={{tsae}}")
        lines.append(f".meas tran t_q{c} when v(q{c})={{vddl/2}} {edge}=1 from={{tsae}}")
    lines.append(".meas tran sae_to_dout_ns param='(" + nested_max([f"t_dout{c}" for c in range(COLUMNS)]) + " - t_sae)*1e9'")
    lines.append(".meas tran dout_to_q_ns param='" + nested_max([f"(t_q{c} - t_dout{c})" for c in range(COLUMNS)]) + "*1e9'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def bitline() -> str:
    rows_w = ["word_off"] * ROWS
    rows_r = [f"rwl{r}" if r == FAR_ROW else "word_off" for r in range(ROWS)]
    probe = FAR_COLUMN - 1
    write_lines = ["vdd"] * (2 * COLUMNS)
    read_lines = [f"rbl{c}" for c in range(COLUMNS)] + [f"rblb{c}" for c in range(COLUMNS)]

    lines = [f"sram16x16 read bit line: capacitance of RBL{probe} and read current of the cell at row {FAR_ROW}, column {FAR_COLUMN}", GENERATED, ""]
    lines += HEAD[:1]
    lines += [
        ".param iprobe=20u",
        HEAD[1], "", HEAD[3],
        "",
        "* SUPPLIES",
        "VDD vdd 0 {vdd}",
        "Vword_off word_off 0 0",
        "",
        f"* RBL{probe} FLOATS WITH ITS PRECHARGE AND SA, EVERY OTHER READ LINE HELD AT VDD",
        "* The held lines include the neighbours, so the line's coupling to them counts as load.",
        "Vpre_n pre_n 0 pwl(0 0 0.3n 0 0.35n {vdd})",
        "Vsae sae 0 0",
        f"Xpre{probe} pre_n vdd vdd vdd rbl{probe} rblb{probe} vdd sram_precharge",
        f"Xsa{probe} rbl{probe} rblb{probe} sae dout{probe} vdd 0 sram_sa",
        f".ic v(dout{probe})=0 v(xsa{probe}.doutb)={{vdd}}",
    ]
    lines += [f"Vrbl{c} rbl{c} 0 {{vdd}}" for c in range(COLUMNS) if c != probe]
    lines += [f"Vrblb{c} rblb{c} 0 {{vdd}}" for c in range(COLUMNS)]
    lines += [
        "Iprobe rbl{} 0 pwl(0 0 0.5n 0 0.55n {{iprobe}} 1.3n {{iprobe}} 1.35n 0)".format(probe),
        "",
        f"* ARRAY: RWL{FAR_ROW} RISES AFTER THE CAPACITANCE STEP, ROW {FAR_ROW} COLUMN {FAR_COLUMN} HOLDS Q = 1, SO ITS",
        f"* READ STACK PULLS ON RBLB{FAR_COLUMN}",
        f"Vrwl rwl{FAR_ROW} 0 pwl(0 0 1.5n 0 1.55n {{vdd}})",
    ]
    lines += array_lines("Xarray", write_lines, read_lines, rows_w, rows_r)
    lines += wires_lines(write_lines + read_lines, rows_w, rows_r, ["0"] * 8, ["0"] * 4)
    lines += cell_starts()

    lines += [
        "",
        ".tran 5p 2.5n 0 5p",
        f".save v(rbl{probe}) i(vrblb{FAR_COLUMN})",
        "",
        "* FIGURES",
        f"* bitline_cap_ff is the probe current times the time RBL{probe} takes from 50 to 250 mV",
        "* under VDD, the span of a split at SAE, over that 200 mV. read_current_ua is the",
        f"* current that RBLB{FAR_COLUMN} draws from its source 0.45 to 0.95 ns after RWL{FAR_ROW} rises.",
        f".meas tran t_start when v(rbl{probe})={{vdd - 0.05}} fall=1 from=0.5n",
        f".meas tran t_end when v(rbl{probe})={{vdd - 0.25}} fall=1 from=0.5n to=1.3n",
        f".meas tran i_line avg i(vrblb{FAR_COLUMN}) from=2n to=2.5n",
        ".meas tran bitline_cap_ff param='iprobe*(t_end - t_start)/0.2*1e15'",
        ".meas tran read_current_ua param='-i_line*1e6'",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    target.mkdir(parents=True, exist_ok=True)
    (target / "control_delay.sp").write_text(control())
    (target / "sense_delay.sp").write_text(sense())
    (target / "bitline.sp").write_text(bitline())

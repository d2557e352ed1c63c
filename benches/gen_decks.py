#!/usr/bin/env python3
"""Write the whole-macro decks (read, pattern, pattern_routed, power, power_routed, mode) and the decode and leak decks into benches/."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sramchar.march import BITS, WORDS, SEQUENCES, checkerboard  # noqa: E402

HERE = Path(__file__).resolve().parent

PREDECODE = [f"pa{k}" for k in range(4)] + [f"pb{k}" for k in range(4)]

# Sequencer counts: accepting edge to the next edge at which RDY is seen high
FAST_COUNTS = 3
SLOW_READ_COUNTS = 6
SLOW_WRITE_COUNTS = 4
READ_COUNTS = f"{{speed > 0.5 ? {FAST_COUNTS} : {SLOW_READ_COUNTS}}}"
WRITE_COUNTS = f"{{speed > 0.5 ? {FAST_COUNTS} : {SLOW_WRITE_COUNTS}}}"
FIRST_EDGE = 6      # first TCLK rise with RDY high after RST_N rises at 2.3 ns
# Counts after the accepting edge at which the sequencer lowers each precharge control again
# (fast, slow): RPRE_N when SAE falls, WPRE_N half a count after WDEN falls
READ_PRECHARGE_END = (2, 4.5)
WRITE_PRECHARGE_END = (2.5, 3.5)
# Inputs start to switch this long after the accepting edge of the clock source. The sine
# clock's kit buffer trails the input buffers by up to 0.09 ns (ss), so at the pins D and A
# move 0.16 (ss) to 0.22 ns (ff) after TCLK and EN 0.17 to 0.23 ns: at least the 0.15 ns
# pin hold stated for the slow corner at every corner.
SOURCE_LAG_NS = 0.25

# Mode bench: VDD ramp between 1.08 and 0.9 V, and the settling before and after it with TCLK stopped
RAMP_NS = 10
SETTLE_NS = 2

TITLES = {
    "read": "sram16x16 read access: checkerboard and solid words, each pair at addresses that differ in every bit",
    "pattern": "sram16x16 march: checkerboard up, read and inverse up, read down",
    "power": "sram16x16 supply current: write and read alternating, one access every 10 counts",
}


def edge_expression(reads: int, writes: int, offset: float = 0.0) -> str:
    return f"{{(e0 + {reads}*crd + {writes}*cwr + {offset:g})*1n}}"


def pwl(name: str, events: list[tuple[str, int]]) -> list[str]:
    """A bench source that steps between 0 and the logic rail at each event, 50 ps edges."""
    points = ["0", f"{{{events[0][1]}*vddl}}"]
    for time, level in events[1:]:
        points += [time, f"{{{1 - level}*vddl}}", f"{time[:-1]}+50p}}", f"{{{level}*vddl}}"]
    lines = [f"V{name} s_{name} 0 pwl("]
    for k in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[k:k + 8]))
    lines.append("+ )")
    return lines


def whole_macro(bench: str, routed: bool = False) -> str:
    accesses = SEQUENCES["power_moving" if bench == "power" and routed else bench]()
    spacing = bench == "power"

    # Accepting edge of each access as counts of reads and writes before it
    counts = []
    reads = writes = 0
    for access in accesses:
        counts.append((reads, writes))
        if spacing or not access.write:
            reads += 1
        else:
            writes += 1
    total = (reads, writes)

    def at(k: int, offset: float) -> str:
        r, w = counts[k] if k < len(counts) else total
        return edge_expression(r, w, offset)

    # EN is high for exactly one cycle before each accepting edge; A, WE and D move to the next
    # access at the accepting edge plus the hold time, so a late capture takes the wrong word.
    signals = {"EN": [(None, 0)], "WE": [(None, int(accesses[0].write))]}
    for bit in range(4):
        signals[f"A{bit}"] = [(None, (accesses[0].address >> bit) & 1)]
    first_data = next((a.data for a in accesses if a.write), 0)
    for bit in range(BITS):
        signals[f"D{bit}"] = [(None, (first_data >> bit) & 1)]

    def change(name: str, time: str, level: int):
        if signals[name][-1][1] != level:
            signals[name].append((time, level))

    data = first_data
    for k, access in enumerate(accesses):
        change("EN", at(k, SOURCE_LAG_NS - 1), 1)
        change("EN", at(k, SOURCE_LAG_NS), 0)
        if k + 1 < len(accesses):
            following = accesses[k + 1]
            change("WE", at(k, SOURCE_LAG_NS), int(following.write))
            for bit in range(4):
                change(f"A{bit}", at(k, SOURCE_LAG_NS), (following.address >> bit) & 1)
            if following.write:
                data = following.data
                for bit in range(BITS):
                    change(f"D{bit}", at(k, SOURCE_LAG_NS), (data >> bit) & 1)

    title = TITLES[bench]
    sequencer = "build/seq/sram_seq.spice"
    if routed:
        title = title.replace("march:", "march on the routed sequencer:")
        title = title.replace("current:", "current on the routed sequencer:")
        sequencer = "build/flow/sram_seq_routed.spice"
    lines = [title, "* written by benches/gen_decks.py, do not edit", ""]
    if routed and bench == "pattern":
        lines += ["* the march of pattern.sp on the routed sequencer and its extracted wire loads", ""]
    if routed and bench == "power":
        lines += ["* the pattern of power.sp with a new word at each write-read pair, on the routed",
                  "* sequencer and its extracted wire loads", ""]
    lines += [
        ".param speed=1",
        f".param crd={'10' if spacing else READ_COUNTS} cwr={'10' if spacing else WRITE_COUNTS}",
        f".param e0={FIRST_EDGE} tlag={SOURCE_LAG_NS}",
        f".param tstop={{(e0 + {total[0]}*crd + {total[1]}*cwr + 2)*1n}}",
        ".csparam crd={crd} cwr={cwr} e0={e0} tlag={tlag} vddl={vddl} vdd={vdd} tstop={tstop}",
        *([f".param rpre_end={{speed > 0.5 ? {READ_PRECHARGE_END[0]} : {READ_PRECHARGE_END[1]}}}",
           f".param wpre_end={{speed > 0.5 ? {WRITE_PRECHARGE_END[0]} : {WRITE_PRECHARGE_END[1]}}}",
           ".csparam rpre_end={rpre_end} wpre_end={wpre_end}"] if bench == "read" else []),
        "* With steps of 50 ps at most and trtol 20 the solver takes a fifth to a third fewer",
        "* Newton iterations than with 100 ps and trtol 7, since each step converges sooner.",
        "* trtol 20 with 100 ps steps ended ff runs with \"timestep too small\". Against",
        "* reference runs (gear, reltol 1e-4, trtol 7, 20 ps) of the read at ss, 0 C in both",
        "* modes, trap gives the least split within 0.4% and read access within 1%, where gear",
        "* at these settings reads up to 9% less split and 2.3% longer access.",
        *(["* The power deck keeps gear, since trap reads 1.3% less supply current at tt and",
           "* no reference run of this deck has been made."] if bench == "power" else []),
        f".option klu method={'gear' if bench == 'power' else 'trap'} reltol=1e-3 trtol=20",
        "",
        ".include $ROOT/cells/sram_array.spice",
        ".include $ROOT/cells/sram16x16.spice",
        f".include $ROOT/{sequencer}",
        "",
        "* SUPPLIES",
        "VDD vdd_macro 0 {vdd}",
        "VDDL vddl_macro 0 {vddl}",
        "VBENCH vdd_bench 0 {vddl}",
        "",
        "* MACRO",
        "Xmacro tclk rst_n en we speed " + " ".join(f"a{k}" for k in range(4)),
        "+ " + " ".join(f"d{k}" for k in range(BITS)),
        "+ " + " ".join(f"q{k}" for k in range(BITS)),
        "+ rdy vdd_macro vddl_macro 0 sram16x16",
        "",
        "* CLOCK, RESET AND MODE THROUGH KIT BUFFERS",
        "* A sine source has no breakpoints, so the solver takes fewer steps. The kit buffer",
        "* squares it into a real clock edge that reaches the pin a buffer delay after each",
        "* whole nanosecond, high for 0.5 ns of each period.",
        "Vtclk s_tclk 0 sin({vddl/2} {vddl/2} 1G 0 0 0)",
        "Vrst_n s_rst_n 0 pwl(0 0 2.3n 0 2.35n {vddl})",
        "Vspeed s_speed 0 {speed*vddl}",
    ]
    for name in ("tclk", "rst_n", "speed"):
        lines.append(f"Xb_{name} {name} s_{name} vdd_bench 0 sg13g2_buf_2")

    lines += ["", "* REQUESTS THROUGH KIT BUFFERS"]
    for name, events in signals.items():
        lines += pwl(name.lower(), events)
        lines.append(f"Xb_{name.lower()} {name.lower()} s_{name.lower()} vdd_bench 0 sg13g2_buf_2")

    lines += ["", "* Q LOADS"]
    for k in range(BITS):
        lines.append(f"Xl_q{k} ql{k} q{k} vdd_bench 0 sg13g2_inv_1")
        lines.append(f"Cl_q{k} q{k} 0 10f")

    saved = ["v(tclk)", "v(rdy)", "v(xmacro.sae)"] + [f"v(q{k})" for k in range(BITS)]
    saved += [f"v(xmacro.rbl{k})" for k in range(BITS)] + [f"v(xmacro.rblb{k})" for k in range(BITS)]
    if bench == "read":
        saved += ["v(xmacro.rpre_n)", "v(xmacro.wpre_n)"]
        saved += [f"v(xmacro.rwl{r})" for r in sorted({a.address for a in accesses if not a.write})]
    if bench == "power":
        saved += ["i(VDD)", "i(VDDL)"]

    lines += ["", ".tran 50p {tstop} 0 50p", ".save " + saved[0]]
    for k in range(1, len(saved), 8):
        lines.append("+ " + " ".join(saved[k:k + 8]))

    lines += ["", ".control", "run"]
    if bench == "power":
        lines += [
            "let from = (e0 + 2*crd)*1n",
            "let to = (e0 + 10*crd)*1n",
            "meas tran ivdd_avg avg i(VDD) from=$&from to=$&to",
            "meas tran ivddl_avg avg i(VDDL) from=$&from to=$&to",
            "let vdd_ma = -1000*ivdd_avg",
            "let vddl_ma = -1000*ivddl_avg",
            "let supply_ma = vdd_ma + vddl_ma",
            'echo "i_vdd_ma = $&vdd_ma"',
            'echo "i_vddl_ma = $&vddl_ma"',
            'echo "i_supply_ma = $&supply_ma"',
        ]
    else:
        lines += [
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {bench}.txt " + " ".join(saved),
            f'echo "$&crd $&cwr $&e0 $&tlag $&vdd $&vddl" > {bench}_schedule.txt',
        ]
        if bench == "read":
            lines.append('echo "$&rpre_end $&wpre_end" > read_windows.txt')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak() -> str:
    lines = [
        "sram16x16 array leakage: every cell set in a checkerboard, bit lines precharged, word lines low",
        "* written by benches/gen_decks.py, do not edit",
        "",
        ".option method=gear reltol=1e-4",
        ".include $ROOT/cells/sram_array.spice",
        "",
        "VDD vdd_array 0 {vdd}",
        "Vpre pre_n 0 0",
        "Vword word_off 0 0",
        "",
        "Xarray",
    ]
    ports = []
    for prefix in ("wbl", "wblb", "rbl", "rblb"):
        ports += [f"{prefix}{c}" for c in range(BITS)]
    ports += ["word_off"] * (2 * WORDS) + ["vdd_array", "0", "sram_array"]
    for k in range(0, len(ports), 16):
        lines.append("+ " + " ".join(ports[k:k + 16]))
    lines.append("")
    for c in range(BITS):
        lines.append(f"Xpre{c} pre_n pre_n wbl{c} wblb{c} rbl{c} rblb{c} vdd_array sram_precharge")

    lines += ["", "* CHECKERBOARD"]
    for r in range(WORDS):
        word = checkerboard(r)
        for c in range(BITS):
            bit = (word >> c) & 1
            lines.append(f".ic v(xarray.xr{r}c{c}.q)={{{bit}*vdd}} v(xarray.xr{r}c{c}.qb)={{{1 - bit}*vdd}}")

    lines += ["", ".csparam vdd={vdd}", ".tran 100p 20n", "", ".control", "run",
              "meas tran ileak avg i(VDD) from=15n to=20n", "let held = 0"]
    for r in range(WORDS):
        word = checkerboard(r)
        for c in range(BITS):
            sign = 1 if (word >> c) & 1 else -1
            lines.append(f"let d = {sign}*(v(xarray.xr{r}c{c}.q) - v(xarray.xr{r}c{c}.qb))")
            lines.append("if d[length(d)-1] > 0.9*vdd\n  let held = held + 1\nend")
    lines += [
        "if held = 256",
        "  let bit_na = -1e9*ileak/256",
        '  echo "i_bit_na = $&bit_na"',
        "else",
        '  echo "leak: only $&held of 256 cells held their state"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mode_schedule():
    """Accepting edge of each access of the mode bench, the end edge, and the clock and supply events (ns)."""
    accesses = SEQUENCES["mode"]()
    edges = []
    edge = FIRST_EDGE
    # writes in fast mode, the last one taken with SPEED = 0 and so run with slow counts
    for k in range(WORDS):
        edges.append(edge)
        edge += FAST_COUNTS if k < WORDS - 1 else SLOW_WRITE_COUNTS
    slow_stop = edge + 0.75
    slow_start = slow_stop + RAMP_NS + 2 * SETTLE_NS
    edge = int(slow_start) + 2
    for _ in range(WORDS):
        edges.append(edge)
        edge += SLOW_READ_COUNTS
    fast_stop = edge + 0.75
    fast_start = fast_stop + RAMP_NS + 2 * SETTLE_NS
    edge = int(fast_start) + 2
    for _ in range(WORDS):
        edges.append(edge)
        edge += FAST_COUNTS
    edges.append(edge)
    events = {"slow_stop": slow_stop, "slow_start": slow_start, "fast_stop": fast_stop, "fast_start": fast_start}
    return accesses, edges, events


def mode() -> str:
    accesses, edges, events = mode_schedule()
    at = lambda time: f"{{{time:g}n}}"  # noqa: E731

    signals = {"EN": [(None, 0)], "WE": [(None, 1)], "SPEED": [(None, 1)]}
    for bit in range(4):
        signals[f"A{bit}"] = [(None, 0)]
    for bit in range(BITS):
        signals[f"D{bit}"] = [(None, (accesses[0].data >> bit) & 1)]

    def change(name, time, level):
        if signals[name][-1][1] != level:
            signals[name].append((at(time), level))

    for k, access in enumerate(accesses):
        change("EN", edges[k] + SOURCE_LAG_NS - 1, 1)
        change("EN", edges[k] + SOURCE_LAG_NS, 0)
        if k + 1 < len(accesses):
            following = accesses[k + 1]
            moment = edges[k] + SOURCE_LAG_NS
            change("WE", moment, int(following.write))
            for bit in range(4):
                change(f"A{bit}", moment, (following.address >> bit) & 1)
            if following.write:
                for bit in range(BITS):
                    change(f"D{bit}", moment, (following.data >> bit) & 1)
            # SPEED = 0 goes with the last write, SPEED = 1 waits for VDD back in the fast range
            if k + 1 == WORDS - 1:
                change("SPEED", moment, 0)
    change("SPEED", events["fast_start"] - SETTLE_NS, 1)

    ramp_down = events["slow_stop"] + SETTLE_NS
    ramp_up = events["fast_stop"] + SETTLE_NS
    stop = edges[-1] + 2

    lines = [
        "sram16x16 mode change: written in fast mode, VDD ramped down with TCLK stopped, read slow, ramped up, read fast",
        "* written by benches/gen_decks.py, do not edit",
        "",
        f".param vslow=0.9 ramp={RAMP_NS}n",
        ".csparam vdd={vdd} vddl={vddl}",
        ".option klu method=trap reltol=1e-3 trtol=20",
        "",
        ".include $ROOT/cells/sram_array.spice",
        ".include $ROOT/cells/sram16x16.spice",
        ".include $ROOT/build/seq/sram_seq.spice",
        "",
        "* SUPPLIES",
        "* VDD leaves the fast range only with TCLK stopped and RDY = 1, after SPEED = 0 was taken.",
        f"VDD vdd_macro 0 pwl(0 {{vdd}} {at(ramp_down)} {{vdd}} {{{ramp_down:g}n+ramp}} {{vslow}}",
        f"+ {at(ramp_up)} {{vslow}} {{{ramp_up:g}n+ramp}} {{vdd}})",
        "VDDL vddl_macro 0 {vddl}",
        "VBENCH vdd_bench 0 {vddl}",
        "",
        "* MACRO",
        "Xmacro tclk rst_n en we speed " + " ".join(f"a{k}" for k in range(4)),
        "+ " + " ".join(f"d{k}" for k in range(BITS)),
        "+ " + " ".join(f"q{k}" for k in range(BITS)),
        "+ rdy vdd_macro vddl_macro 0 sram16x16",
        "",
        "* CLOCK, STOPPED LOW AROUND EACH RAMP, AND RESET THROUGH KIT BUFFERS",
        "* The gate switches at the sine's minimum, so the clock stops and starts with whole periods.",
        f"Vgate gate 0 pwl(0 1 {at(events['slow_stop'])} 1 {{{events['slow_stop']:g}n+50p}} 0"
        f" {at(events['slow_start'])} 0 {{{events['slow_start']:g}n+50p}} 1",
        f"+ {at(events['fast_stop'])} 1 {{{events['fast_stop']:g}n+50p}} 0"
        f" {at(events['fast_start'])} 0 {{{events['fast_start']:g}n+50p}} 1)",
        "Btclk s_tclk 0 v = v(gate) * {vddl/2} * (1 + sin(6.283185307e9*time))",
        "Vrst_n s_rst_n 0 pwl(0 0 2.3n 0 2.35n {vddl})",
    ]
    for name in ("tclk", "rst_n"):
        lines.append(f"Xb_{name} {name} s_{name} vdd_bench 0 sg13g2_buf_2")

    lines += ["", "* REQUESTS THROUGH KIT BUFFERS"]
    for name, changes in signals.items():
        lines += pwl(name.lower(), changes)
        lines.append(f"Xb_{name.lower()} {name.lower()} s_{name.lower()} vdd_bench 0 sg13g2_buf_2")

    lines += ["", "* Q LOADS"]
    for k in range(BITS):
        lines.append(f"Xl_q{k} ql{k} q{k} vdd_bench 0 sg13g2_inv_1")
        lines.append(f"Cl_q{k} q{k} 0 10f")

    saved = ["v(tclk)", "v(rdy)"] + [f"v(q{k})" for k in range(BITS)]
    lines += ["", f".tran 50p {stop}n 0 50p", ".save " + saved[0]]
    for k in range(1, len(saved), 8):
        lines.append("+ " + " ".join(saved[k:k + 8]))
    edge_list = " ".join(f"{e:g}" for e in edges)
    lines += [
        "",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata mode.txt " + " ".join(saved),
        f'echo "$&vdd $&vddl {edge_list}" > mode_schedule.txt',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decode() -> str:
    """Every address in turn: the one WWL and RWL that rise with their enables, and no other."""
    period = 4
    start = 2
    lines = [
        "sram16x16 decode: every address in turn, word lines loaded by the array",
        "* written by benches/gen_decks.py, do not edit",
        "",
        "* Below 1 V only slow mode runs, whose word-line enables are 1.5 counts wide, so the",
        "* schedule and the enable pulses are twice as long there.",
        ".param stretch={vdd < 1.0 ? 2 : 1}",
        ".option klu method=gear reltol=1e-3",
        ".include $ROOT/cells/sram_array.spice",
        ".include $ROOT/cells/sram_decoder.spice",
        "",
        "* SUPPLIES",
        "VDD vdd_macro 0 {vdd}",
        "VBENCH vdd_bench 0 {vddl}",
        "",
        "* DECODER WITH ITS DRIVERS AS IN THE MACRO",
        "Xdecoder a0 a1 a2 a3 wwl_en rwl_en",
        "+ " + " ".join(f"wwl{r}" for r in range(WORDS)),
        "+ " + " ".join(f"rwl{r}" for r in range(WORDS)),
        "+ " + " ".join(PREDECODE) + " vdd_macro 0 sram_decoder",
    ]
    for bit in range(4):
        lines.append(f"Xls_a{bit} l_a{bit} a{bit} vdd_bench vdd_macro 0 sram_ls")
    # The pin sources drive s_*, so the shifted enables take nodes of their own.
    for name in ("wwl_en", "rwl_en"):
        lines.append(f"Xls_{name} l_{name} u_{name} vdd_bench vdd_macro 0 sram_ls_control")
        lines.append(f"Xbuf_{name} {name} u_{name} vdd_macro 0 sg13g2_buf_4")

    lines += ["", "* WORD-LINE LOAD: THE ARRAY WITH ITS BIT LINES HELD AT VDD", "Xarray"]
    ports = [f"{prefix}{c}" for prefix in ("wbl", "wblb", "rbl", "rblb") for c in range(BITS)]
    ports = ["vdd_macro"] * len(ports)
    ports += [f"wwl{r}" for r in range(WORDS)] + [f"rwl{r}" for r in range(WORDS)]
    ports += ["vdd_macro", "0", "sram_array"]
    for k in range(0, len(ports), 16):
        lines.append("+ " + " ".join(ports[k:k + 16]))
    lines.append("Xwires")
    wires = ["vdd_macro"] * (4 * BITS) + [f"wwl{r}" for r in range(WORDS)] + [f"rwl{r}" for r in range(WORDS)]
    wires += PREDECODE + ["0"] * 5 + ["sram_periphery_wires"]
    for k in range(0, len(wires), 16):
        lines.append("+ " + " ".join(wires[k:k + 16]))

    # Address a is set at start + period*a; WWL_EN and RWL_EN pulse one after the other.
    lines += ["", "* ADDRESS AND ENABLES THROUGH KIT BUFFERS"]
    for bit in range(4):
        events = [(None, 0)]
        for a in range(1, WORDS):
            level = (a >> bit) & 1
            if level != events[-1][1]:
                events.append((f"{{{start + period * a}*stretch*1n}}", level))
        lines += pwl(f"a{bit}", events)
        lines.append(f"Xb_a{bit} l_a{bit} s_a{bit} vdd_bench 0 sg13g2_buf_2")
    for name, rise in (("wwl_en", 1.0), ("rwl_en", 2.2)):
        events = [(None, 0)]
        for a in range(WORDS):
            events.append((f"{{{start + period * a + rise:g}*stretch*1n}}", 1))
            events.append((f"{{{start + period * a + rise + 0.8:g}*stretch*1n}}", 0))
        lines += pwl(name, events)
        lines.append(f"Xb_{name} l_{name} s_{name} vdd_bench 0 sg13g2_buf_2")

    saved = [f"v(wwl{r})" for r in range(WORDS)] + [f"v(rwl{r})" for r in range(WORDS)]
    lines += ["", f".tran 50p {{{start + period * WORDS}*stretch*1n}} 0 50p", ".save " + saved[0]]
    for k in range(1, len(saved), 8):
        lines.append("+ " + " ".join(saved[k:k + 8]))

    rows = " ".join(str(r) for r in range(WORDS))
    lines += [
        "",
        ".csparam vdd={vdd} stretch={stretch}",
        ".control",
        "run",
        "* A word passes when its WWL and RWL each pass 0.9 VDD under their own enable and",
        "* every other word line stays under 0.2 VDD while the address is set.",
        "let words = 0",
        f"foreach address {rows}",
        f"  let begin = ({start} + {period}*$address)*stretch*1n",
        f"  let window = (time ge begin) * (time lt begin + {period}*stretch*1n)",
        "  let write_window = (time ge begin + 1*stretch*1n) * (time lt begin + 2.2*stretch*1n)",
        "  let read_window = (time ge begin + 2.2*stretch*1n) * (time lt begin + 3.6*stretch*1n)",
        "  let good = 1",
        f"  foreach row {rows}",
        "    if $row = $address",
        "      if vecmax(v(wwl$row) * write_window) < 0.9*vdd",
        "        let good = 0",
        "      end",
        "      if vecmax(v(rwl$row) * read_window) < 0.9*vdd",
        "        let good = 0",
        "      end",
        "    else",
        "      if vecmax(v(wwl$row) * window) > 0.2*vdd",
        "        let good = 0",
        "      end",
        "      if vecmax(v(rwl$row) * window) > 0.2*vdd",
        "        let good = 0",
        "      end",
        "    end",
        "  end",
        "  let words = words + good",
        "end",
        'echo "words_ok = $&words"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    for bench in TITLES:
        (target / f"{bench}.sp").write_text(whole_macro(bench))
    (target / "pattern_routed.sp").write_text(whole_macro("pattern", routed=True))
    (target / "power_routed.sp").write_text(whole_macro("power", routed=True))
    (target / "leak.sp").write_text(leak())
    (target / "decode.sp").write_text(decode())
    (target / "mode.sp").write_text(mode())

# Sequencer

The sequencer `sram_seq` places the read and write precharge controls, word-line enables,
write-driver enable and sense enable for the array by counting the 1 GHz timing clock TCLK.
It sits on the logic rail VDDL, is written in SystemVerilog (`rtl/sram_seq.sv`), synthesised
by Yosys onto the kit's sg13g2_stdcell and simulated as kit transistors in the whole-macro
benches.

## Ports

| port | direction | function |
|---|---|---|
| TCLK | in | 1 GHz timing clock |
| RST_N | in | asynchronous reset, low |
| EN, WE, SPEED | in | request, its kind (1 write) and its mode (1 fast) |
| A[3:0], D[15:0] | in | address and write data |
| RPRE_N | out | read bit-line precharge, low = on |
| WPRE_N | out | write bit-line precharge, low = on |
| WDEN, WWL_EN, RWL_EN, SAE | out | write-driver enable, write and read word-line enables, sense enable |
| AQ[3:0], DQ[15:0] | out | registered address and write data |
| RDY | out | 1 when idle |
| VDD, VSS | supply | logic rail and ground |

The SPICE subcircuit has the same order, supplies last.

## Design

- One kit clock gate (`sg13g2_lgcp_1`, `gate_chain`) takes TCLK. It opens on a request at an
  edge with RDY = 1 and stays open while RDY = 0, so it also runs through reset and after it
  until RDY rises, and it closes at the edge after RDY returns. The address and data gates
  (`gate_address`, `gate_data`) take the chain gate's output, not TCLK. The address gate opens
  on an accepted request and the data gate on an accepted write, and the chain gate is open
  at every accepting edge. An idle TCLK therefore reaches the chain gate alone.
- A fourth gate (`gate_slow`) also takes the chain gate's output. It opens while `slow_0`,
  `hold_slow` or the inverted synchroniser output is high, so it runs over counts 1 to 4 of
  a slow read, counts 1 and 2 of a slow write, and in reset until the synchroniser is full.
  A fast access never clocks it.
- `chain_buffer` (`sg13g2_buf_4`, split by the flow into `sg13g2_buf_4` copies of eight pins
  at most) drives the chain clock. It carries the count flops
  `read_0`, `write_0`, `slow_0`, `count_1`, `count_2`, the flop `ready` and its copy
  `ready_copy`, and four kit latches (`sg13g2_dllrq_1`) `half_read_0`, `half_write_0`,
  `half_1` and `half_2`, which are open while the chain clock is low. The slow clock, the
  unbuffered output of `gate_slow`, carries `hold_slow`, `sense_last`, the latch `half_last`
  and the two flops of the reset synchroniser. The address clock carries AQ and the mode
  flops, and the data clock DQ. Both trail the chain clock by the second gate, about 0.15 ns
  at the slow corner.
- `read_0` or `write_0` is high over count 0 of a read or a write and `slow_0` over count 0 of
  a slow access. `count_1` follows either of the first two, and `count_2` follows `count_1` in
  slow mode only. Each latch repeats a flop half a count later: `half_read_0` and
  `half_write_0` repeat `read_0` and `write_0`, `half_1` and `half_2` the counts, and
  `half_last` the flop `sense_last` when the slow read senses at 2.5 or 3. STA times each
  flop-to-latch path to the closing edge of the latch, a full count, and no latch output
  reaches a flop.
- A window from a to b is the OR of the taps that start between a and b - 1, so neighbouring
  taps overlap by half a count. A half-count window (WWL_EN in a fast write, RWL_EN in a fast
  read) is the AND of two overlapping taps. Flops move on TCLK rises and latches on falls. At
  each edge either one tap of a window moves, or the tap that spans the edge holds the output,
  so no control can glitch. The output gates are instantiated as positive AOI, OAI and NAND
  networks, so synthesis keeps this structure. WPRE_N is built on WDEN with `write_0` before
  it and `half_1` or `half_2` after it, and RPRE_N shares the last SAE taps.
- Window flags select the taps of each output for the registered request. They come from the
  mode flops `write`, `read`, `fast`, `read_slow` and `read_line_long`, which load at the
  accepting edge on the address clock. Count 0 and its half count are held by taps of their
  own for each kind of request, so no flag meets a tap that moves before count 1. STA checks
  that the flags that meet `count_1` or `read_0` at an output gate settle before that tap moves
  (data checks in `rtl/sta.tcl`). The flags reach `count_2`, `hold_slow` and `sense_last` only
  together with `count_1` or `count_2`, which are low at the first edge after the accepting one,
  so those paths are given two counts as multicycle paths.
- `ready` is loaded with NOT EN while RDY = 1 and with NOT (`read_0` OR `write_0` OR
  `hold_slow`) while RDY = 0, where `hold_slow` is high over count 1 of a slow write and counts
  1 to 3 of a slow read. RDY therefore rises at count 2 in fast mode, at count 3 for a slow
  write and at count 5 for a slow read, and also at the first chain edge after reset, when no
  count flop is high. `ready` drives the chain gate's enable and its own select only.
  `ready_copy`, loaded from the same gate, drives the count 0 gates, the address and data gate
  enables and RDY through `sg13g2_buf_2`, so that `ready` meets the gating check of the chain
  gate, whose clock is TCLK itself.
- SAE lasts one count in fast mode and two in slow mode, where the latch regenerates slowly,
  and it ends by count 4.5. The flop `sense_last` gives count 3 of a slow read that senses at
  2.0 or later, and `half_last` count 3.5 of a slow read that senses at 2.5 or 3.
- RST_N resets the two-flop synchroniser directly. The synchroniser sits on the slow clock,
  whose gate is open while the synchroniser's output is low and whose own clock, the chain
  gate's output, runs while `ready` is low. Its output, buffered, resets every other flop and
  the latches. The slow clock leaves the gate unbuffered, and the synchroniser's second flop
  is a `sg13g2_dfrbpq_2`, so that the release meets its recovery check into the chain. RDY rises at the third TCLK edge after RST_N is released, and a request waiting at
  the pins is taken at the fourth.
- A and D pass through `sg13g2_dlygate4sd3_1` cells, and WE and SPEED through
  `sg13g2_dlygate4sd2_1` and two `sg13g2_buf_1`, on their way to the flops of the address and
  data clocks. EN passes through `sg13g2_dlygate4sd1_1` into the count 0 gates and `ready`,
  and through `sg13g2_buf_1` into the address and data gate enables, and it reaches the chain
  gate directly. WE and SPEED reach the count 0 gates through `sg13g2_dlygate4sd1_1` cells of
  their own, inverted ahead of the delay for `read_0` and `slow_0`. The delays keep the pin hold
  requirement small enough for a driver flop on TCLK.

## Controls against counts

Count 0 is the TCLK rise that accepts the request (EN = 1 at an edge where RDY = 1), and x.5 is
the falling edge after count x. Every control is idle in reset (RPRE_N = WPRE_N = 0, so both
precharges are on). S_f and S_s are the sense times.

| signal | read fast | read slow | write fast | write slow |
|---|---|---|---|---|
| RPRE_N high | 0 to S_f + 1 | 0 to min(S_s + 2, 4.5) | | |
| WPRE_N high | | | 0 to 2.5 | 0 to 3.5 |
| RWL_EN high | 0.5 to S_f | 0.5 to S_s | | |
| SAE high | S_f to S_f + 1 | S_s to min(S_s + 2, 4.5) | | |
| WDEN high | | | 0.5 to 2 | 0.5 to 3 |
| WWL_EN high | | | 1 to 1.5 | 1 to 2.5 |
| RDY low | 0 to 2 | 0 to 5 | 0 to 2 | 0 to 3 |
| next request taken at | 3 | 6 | 3 | 4 |

| parameter | sense time | default | allowed |
|---|---|---|---|
| `SAE_FAST_HALVES` | S_f in half counts | 2 (S_f = 1.0) | 2, 3 |
| `SAE_SLOW_HALVES` | S_s in half counts | 5 (S_s = 2.5) | 3, 4, 5, 6 |

RPRE_N stays high until SAE falls, so the read precharge never pulls the SA inputs up while
SAE is high, and WPRE_N falls half a count after WDEN. The read lines stay precharged through
every write and idle count, and the write lines through every read. With the defaults a fast
read has RPRE_N from 0 to 2, RWL_EN from 0.5 to 1 and SAE from 1 to 2, and a slow read RPRE_N
from 0 to 4.5, RWL_EN from 0.5 to 2.5 and SAE from 2.5 to 4.5, so the read lines of a slow read
are precharged over counts 4.5 to 6. A fast read may not sense at count 2, because SAE would
then fall at the next accepting edge and two reads in a row would leave the read lines no
precharge between them.

The fast sense time was chosen on the read bench over the extracted array (see the design
failure notes, "Read access long on the second-cut timeline"): at S_f = 1.0 the least split
in fast mode over every march is 491 mV at ss against 3 x 84.1 mV for the SA's worst offset
bound, and read access is 2.199 ns at tt and 2.954 ns at ss, 0 C (CI run of commit 803b966).
The slow sense time of 2.5 counts is attempt C of the notes on the read margin at 0.8 V in
slow mode. With the single precharge control of that time, it raised the least split at ss,
0 C, 0.8 V from 122.6 to 358.9 mV, 3.27 times the SA offset of 109.9 mV, and gave a slow read
at 0.9 V of 5.012 ns (read bench, commit 22567f3). Those figures were taken with the precharge
returning at count 3, not 4.5. With the precharge returning at count 4.5, the CI run of commit
d28e24b gives a slow read at ss, 0 C, 0.9 V of 5.118 ns with a least split of 714.4 mV, and a
least split of 246.9 mV in the 0.8 V march.

Changing a parameter default in `rtl/sram_seq.sv` is all that is needed to move the sense
time. `rtl/seq.mk` reads the defaults from there and hands them to synthesis and to the
testbench, whose expected table follows them. AQ loads at every accepted request and DQ only at
accepted writes. A request at an edge where RDY = 0 is ignored.

## TCLK duty cycle

TCLK must be high for 0.45 to 0.55 ns of each 1 ns period. Every half-count edge sits on a TCLK
fall, so each half-count spacing in the table above is the high time or the low time. The
lower end comes from the latches. A count flop must reach its latch before the latch opens
after the TCLK fall, or the half-count edges follow the count flops instead of the fall.
`rtl/sta.tcl` reports this margin, with no borrowing allowed, as `half_count_open_slack_ns`.
The upper end keeps the low-time spacings equal to the high-time ones. STA with the clock high
for 0.45, 0.5 and 0.55 ns (`SEQ_HIGH=... make seq-sta`, hand runs on the netlist of commit
465892d, which CI's sequencer build matches) gave:

| TCLK high | corner | setup_slack_ns | hold_slack_ns | half_count_open_slack_ns |
|---|---|---|---|---|
| 0.45 ns | slow | 0.000 | 0.125 | -0.010 |
| 0.45 ns | fast | 0.024 | 0.038 | 0.248 |
| 0.50 ns | slow | 0.040 | 0.125 | 0.040 |
| 0.50 ns | fast | 0.024 | 0.038 | 0.298 |
| 0.55 ns | slow | 0.047 | 0.125 | 0.090 |
| 0.55 ns | fast | 0.024 | 0.038 | 0.348 |

At the slow corner the half-count open slack reaches zero at 0.46 ns and is 0.010 ns at
0.47 ns. With TCLK high 0.45 ns a half-count edge can therefore follow its count flop by up to
10 ps rather than the TCLK fall (`signoff/pending`). The netlist of commit de2d6cb had 0.034 ns
there; the change that took the margin was not traced (design failure notes).

Every whole-macro figure is taken with TCLK high 0.5 ns. A fast read opens RWL_EN on the TCLK
fall and raises SAE on the next rise, so its read lines split over the low time, and with TCLK
high 0.55 ns its least split at SAE at ss, 1.08 V is 15 to 18% lower (datasheet, pin timing).

## Pin timing

Setup and hold are against TCLK at the macro pin. The figures are the worst over the pins,
from the constraints of `rtl/sta.tcl` (OpenSTA, 5% derate, propagated clocks) on
build/seq/sram_seq.v of commit de2d6cb with the default sense times, run with SEQ_SETUP=0 and
SEQ_HOLD=0 in a copy of the script that reports the worst path from each pin group. The slow
corner is sg13g2_stdcell_slow_1p08V_125C, the fast corner sg13g2_stdcell_fast_1p32V_m40C. A
negative hold means that the pin may change that long before the edge.

| pins | setup slow | hold slow | setup fast | hold fast |
|---|---|---|---|---|
| EN | 0.37 | 0.01 | 0.16 | 0.00 |
| WE | 0.38 | 0.04 | 0.17 | 0.01 |
| SPEED | 0.34 | 0.04 | 0.16 | 0.01 |
| A[3:0] | 0.33 | -0.05 | 0.15 | -0.03 |
| D[15:0] | 0.30 | -0.01 | 0.14 | -0.02 |
| stated for every input pin | 0.45 | 0.15 | 0.20 | 0.05 |

All figures are in ns. RST_N is asynchronous. The stated figures are those of the design
with three clock gates on TCLK and still hold. The slow gate's clock pin on the chain gate's
output delays every gated clock by about 0.03 ns at the slow corner against commit 9f4a7bf,
so each setup figure fell and each hold figure rose by about that much.

`benches/tb/seq_hold.sp` (`make seq-hold`) checks the stated hold on transistors at ss
(`mos_ss`), 0 C and VDDL 1.08 V. It takes a fast write, a slow read and a fast write with
every request pin switching to the opposite kind, address and data 0.14 to 0.15 ns after the
TCLK 50 % point at the pins. In the run on commit 17ea33e (`make seq-hold`) the pins switched 0.141 ns (A, D) to
0.151 ns (EN, WE) after the edge. Every access ran as the kind before the change (RDY back
2.79, 5.79 and 2.79 ns after the accepting edges), AQ and DQ held the values before the change,
and an EN rising 0.142 ns after an idle edge was taken one count later. On commit de2d6cb
`make seq-hold` gave the same pin lags and outcome, with RDY back 2.81, 5.81 and 2.81 ns after
the accepting edges.

## Static timing

`make seq-sta` runs `rtl/sta.tcl` at both corners with the stated pin setup and hold as input
delays and TCLK high for 0.5 ns. It prints the worst slack over every path and over
flop-to-flop paths alone. The figures below are for the default sense times on commit
de2d6cb. `make seq-sweep` repeats synthesis, the logic benches and STA for all eight pairs of sense
times. On commit 17ea33e every pair printed `failures = 0` and `unknown_outputs = 0` in both
logic runs and met timing, with a worst setup slack of 0.047 ns at the slow corner and 0.023 to
0.024 ns at the fast corner, and a worst hold slack of 0.140 to 0.146 and 0.055 to 0.059 ns.

| corner | setup_slack_ns | hold_slack_ns | flop-to-flop setup | flop-to-flop hold | half_count_open_slack_ns |
|---|---|---|---|---|---|
| slow | 0.063 | 0.108 | 0.063 | 0.297 | 0.084 |
| fast | 0.034 | 0.042 | 0.317 | 0.126 | 0.317 |

The worst setup path at the slow corner is the recovery of the synchroniser's release into
the chain flops, and the next runs from WE into the data clock gate (0.069 ns). At the fast
corner the worst runs from WE into the data clock gate. Outputs are not constrained, because their loads are
the level shifters of the macro. The exceptions are the false path from RST_N and the
multicycle paths from the mode flops into `count_2`, `hold_slow` and `sense_last`. The reset
release into the flops and latches is timed as recovery and removal against the chain clock.
The mode-flag data checks are moved to the TCLK rise after the launching rise with a
one-cycle multicycle path, as noted in the script. The slack with no latch borrowing is
reported apart and is not part of the setup slack.

## Netlist

Yosys maps onto the typical Liberty (`rtl/synth.tcl`) and writes build/seq/sram_seq.v. With
the default sense times on commit de2d6cb it has 127 cells: 35 flops (32 `sg13g2_dfrbpq_1`
and 3 `sg13g2_dfrbpq_2`), 5 `sg13g2_dllrq_1`, 4 `sg13g2_lgcp_1`, 26 delay cells, 10
buffers, 2 tie cells and 45 logic gates (2932 um2 of cell area). Seven flops and four
latches are on the chain clock, four flops and one latch on the slow clock, 8 flops on the
address clock and 16 on the data clock. With
the default sense times `read_slow` and `read_line_long` are the same function, and synthesis
keeps one flop for both. `rtl/netlist_to_spice.py` writes build/seq/sram_seq.spice with the
subcircuit pins in the order of the port table, power last, and each cell's pins in the order
of its `.subckt` line in the kit's stdcell SPICE. The kit cells are not included in the file.

## Place and route

`flow/run.sh` takes build/seq/sram_seq.v, the netlist of `rtl/synth.tcl`, through the kit's
OpenROAD flow (platform ihp-sg13g2, `flow/config.mk`) and then times the routed netlist with
OpenSTA, one corner at a time, on the flow's extracted parasitics (SPEF) with the same
constraints (`flow/constraint.sdc`). It works in `$SIGNOFF_DIR` under signoff and in
build/flow otherwise. It prints `route_violations` (detailed-route DRC plus antenna
violations), and `setup_slack_ns` and `hold_slack_ns`, the worse of the slow and fast
corners. It runs as the bench `seq_flow`, and `make seq-routed` runs it into build/flow.

The constraints are those of `rtl/sta.tcl`: TCLK at 1 ns, a 5% derate early and late, the
stated pin setup and hold as input delays, the false path from RST_N, the mode-flag data
checks and multicycle paths, 10 fF on every output and a fanout limit of 8. The TCLK fall is
given 0.05 ns of early and late source latency, so the duty-cycle range of 0.45 to 0.55 ns is
timed in one run. The flow loads both corners in one session, and an input delay cannot
differ by corner there, so the flow works to the slow setup (0.45 ns) and the fast hold
(0.05 ns). The timing after routing loads one corner and takes its own pair.

We chose these settings:

- The core is 100 by 100 um in a 140 um die, because the power ring and the TopMetal stripes
  need that much. The cells fill a third of it, and a placement density of 0.85 keeps them
  together so that wires stay short.
- Metal1 to Metal5 tracks have pitches of 0.48 um in x and 0.42 um in y
  (`flow/make_tracks.tcl`), with a layer adjustment of 0.3 for global routing. Fill uses
  `sg13g2_fill_1` to `sg13g2_fill_8` and no decap cells.
- The clock tree is built in `flow/pre_floorplan.tcl` and the tree builder skips every clock
  net (`flow/pre_cts.tcl`). TCLK drives the chain gate alone, and the chain gate drives the
  chain buffer and the three other gates. The buffer behind each gate is copied so that none
  drives more than 8 pins, and the chain buffer and its copy then become `sg13g2_buf_4`,
  whose lighter inputs speed up the chain gate's output and so every gated clock. The tree builder put two levels of buffers on TCLK and two behind
  each gate, which delays the gated clocks against the gates' own clock pins and moves the pin
  hold out by the delay of the new TCLK buffers.
- The reset buffer drives one level of `sg13g2_buf_4` leaf buffers, each with at most 8
  pins, and the leaf buffers are kept from the resizer. Its fanout repair otherwise puts its
  buffers in series and fails the recovery checks of the chain.
- The delay cells and input buffers, the clock and reset buffers and the three output gates
  named by the data checks are kept from the resizer, and pin swapping and gate cloning are
  off, so that the checks still name the right pins. The flops named by the multicycle paths
  keep their names when resized.
- Timing repair after the tree is skipped in the flow's own step and run from `POST_CTS_TCL`,
  after the constraints are read again with propagated clocks, with margins of 0.01 ns for
  setup and 0.02 ns for hold.
- No generated clock is needed. The gates are integrated clock gates, through which OpenSTA
  propagates TCLK, and no clock is divided.
- The ports are not buffered (`DONT_BUFFER_PORTS`). Every output but RDY goes to a level
  shifter in the macro, so a port buffer there adds only current and delay, and RDY keeps the
  buffer of the RTL, which is kept from the resizer.
- Placement is not timing driven, and the repair after global routing is skipped. With the
  clocks still ideal the placer saw the pin setup paths 0.4 ns short and buffered the chain's
  nets, and the global-route estimates put the gating check of `ready` about 0.07 ns under its
  routed figure, so that repair added buffers for a path that passes once routed.

`make seq-routed` on commit e3a56d4 gave no routing or antenna violation and 142 cells,
with these slacks on the routed parasitics:

| corner | setup_slack_ns | hold_slack_ns |
|---|---|---|
| slow | 0.000 | 0.055 |
| fast | 0.032 | 0.012 |

The slow setup figure is a latch path that borrows. The thinnest flop checks at the slow
corner are the gating check of `ready` into the chain gate (0.001 ns), the reset release into
`ready_copy_flop` (0.007 ns) and the setup of `ready_flop` (0.008 ns). STA before layout gives
0.040 / 0.125 ns at the slow corner and 0.024 / 0.038 ns at the fast one (`make seq-sta`).
`make seq-tb-routed` runs the gate-level testbench on the routed netlist, and printed
`failures = 0` and `unknown_outputs = 0` for 24 accesses on that commit.

### Clock gate structures tried

With one gate on TCLK the address and data clocks trail the chain clock, and every path
between them moves by that delay. We took these structures through STA and the flow, each
on the netlist then built:

| structure | pre-layout setup / hold, slow (ns) | routed setup / hold, worse corner (ns) | outcome |
|---|---|---|---|
| second gates on the chain gate's output, delay cells as before | 0.006 / -0.064 | not run | mode-flop hold at the pins |
| second gates on the chain buffer's output | -0.166 / -0.112 | not run | mode flags late at `half_0` |
| second gates on the chain gate's output, longer delay cells, count 0 taps per kind | 0.047 / 0.146 | 0.015 / 0.014 | kept (commit 9f4a7bf) |

The steps between the first and the last are in the design failure notes ("One clock gate on
TCLK").

## March on the routed sequencer

`make seq-routed` writes build/flow/sram_seq_routed.spice from the routed netlist with
`rtl/netlist_to_spice.py`. It keeps the ports and their order, leaves out the fill, and puts
each net's total capacitance from the flow's SPEF on the net as a capacitor to VSS. The deck
`benches/pattern_routed.sp` is the march of `benches/pattern.sp` with this netlist in place of
build/seq/sram_seq.spice, so the clock skew of the chain and the wire loads are simulated
with the extracted array. Its row `pattern_routed_tt` asks for all 512 bits at tt in fast
mode.

The routed netlist also feeds `benches/power_routed.sp`, the supply-current run of our own
row `supply_current_routed` (power notes). A hand run of the march on the routed netlist of
commit d3e830d (`signoff sim signoff/sram16x16.toml pattern_routed --corner tt --samples 0`)
read all 512 bits with a least split at SAE of 1112.4 mV. The march on the synthesised netlist
of commit 4dfebb1 gave 512 bits and 1037.6 mV (`make march`, fast mode). The routed sequencer
reaches SAE about 0.05 ns earlier at the typical Liberty now that its outputs are unbuffered,
so the routed fast read at tt has more split than the synthesised one.

## Verification

`make seq-tb` runs `benches/tb/sram_seq_tb.sv` in Icarus Verilog on the RTL and again on the
synthesised netlist, both with the kit's Verilog models. The kit models carry zero delays, so
the netlist run checks function only. The testbench starts with every input unknown, resets
three times with a request waiting at the pins and checks that RDY rises at the third TCLK
edge after the release and that the first edge with RDY = 1 takes the request. It then runs
four single accesses, each with a request of the opposite kind held at the pins while RDY = 0,
and 17 back-to-back accesses in which every kind follows every kind. Every edge of RPRE_N,
WPRE_N, WDEN, WWL_EN, RWL_EN, SAE and RDY is logged with `$realtime`, each expected edge of the table above
must be found within 0.05 ns after its TCLK edge, and every logged edge must belong to an
access or to a reset, so a stray edge fails the run. The expected table follows the sense
parameters. AQ and DQ are compared at count 1.5. On commit de2d6cb both runs printed
`failures = 0` and `unknown_outputs = 0` for 24 accesses with the defaults (`make seq-tb`).

The transistor-level decks under benches/tb/ are run by `make seq-smoke`, `make seq-power` and
`make seq-hold`, each in build/seq/spice beside a copy of the kit's `.spiceinit`, and fail on a
measure that ngspice cannot take. Bench drivers sit on their own supply, so I(VDDL) is the
sequencer's alone. `benches/tb/seq_smoke.sp` runs a fast read and a fast write at tt.

`benches/tb/seq_power.sp` runs the macro's power pattern on the sequencer alone at tt, 1.2 V:
one access every 10 counts of the 1 GHz TCLK, write and read alternating, fast mode, every D
bit changing before each write and every output loaded by 5 fF. It gives the mean VDDL current
over the eight accesses after the first two and the mean over an idle stretch of 3.4 ns
between two accesses, with TCLK running. The runs below are `make seq-power`, or the
same deck by hand on the netlist of the commit named, and `make seq-smoke`, whose access
window covers a fast read and a fast write (6.5 to 12.5 ns) and whose idle window follows it.

| netlist | clock gates on TCLK | mean VDDL, power pattern (mA) | idle, power pattern (uA) | smoke access window (mA) | smoke idle (uA) |
|---|---|---|---|---|---|
| commit 96834b6, single PRE_N | 3 | 0.235 | 38.6 | not run | not run |
| commit d9983a9, split precharge, SAE to 4.5 | 3 | 0.267 | 38.6 | 0.691 | 36.4 |
| commit 8b0a8fc, first single-gate netlist | 1 | not run | not run | 0.706 | 12.5 |
| commit 9f4a7bf | 1 | 0.288 | 12.6 | 0.793 | 12.5 |
| commit f6fb868, slow gate, `ready_copy` a buffer | 1 | 0.2551 | 12.6 | not run | not run |

The single gate saves 26 uA with TCLK idle, as planned, but the changes that closed its timing
cost more than that while the chain runs, so the mean over the power pattern rose by 21 uA
against three gates, and by 53 uA against the design before the split precharge. Most of the
rise is clock load on the chain, which runs for about four counts of each access: the
synchroniser's two flops, which moved there from the address clock, `ready_copy`, `slow_0`,
the second count 0 latch and the larger chain buffer. With the synchroniser on the address
clock the recovery of its release into the chain failed by 0.048 ns before layout.

The slow gate takes the synchroniser, `hold_slow`, `sense_last` and `half_last` off the
chain clock, and with `ready_copy` a buffer (commit f6fb868) the sequencer drew 0.2551 mA.
The present netlist keeps `ready_copy` a flop, for the routed gating check of `ready`, and
`make seq-power` has not been run on it. The attempts and the macro's figures are in the
design failure notes ("Supply current of the single-gate sequencer").

## Testbench on the macro model

`benches/tb/seq_sim_tb.sv` runs the sequencer inside the real-number model of the macro
(`rtl/model/sram16x16_model.sv`) with the model's typical block delays, and scores it against its
own copy of the array. `benches/seq_sim.sh` compiles it with `iverilog -g2012` together with the
model, `rtl/sram_seq.sv` and the kit's two Verilog files, runs it in `$SIGNOFF_DIR` (else
build/seq_sim) and prints the figures. It is the bench `seq_sim` of the signoff configuration,
which judges `failures`, `bits_checked` and `unknown_outputs`, and `make seq-sim` runs the same
script and fails unless `failures` and `unknown_outputs` are both 0. The script exits non-zero when
compilation fails, the run does not reach its end or a figure is missing, but not when a check
fails.

The traffic is random with a fixed seed (1, or `+seed=N`) and runs in this order:

- a reset from unknown inputs (see below)
- 16 writes that fill the array in a shuffled word order, the first of them waiting at the
  pins from before RDY rises
- 300 accesses at VDD 1.2 V with the mode drawn for each request
- a slow read, TCLK stopped low, VDD ramped to 0.9 V at 10 mV/ns, and 100 slow accesses
- TCLK stopped, VDD ramped back to 1.2 V, and a second reset with the traffic idle
- 200 accesses in both modes again

About 55 % of the random accesses are reads. After 40 % of them the pins stay idle for 1 to 5
counts, with EN = 0 and every other input unknown, and otherwise the next request is taken at the
first edge that can take it. During half of all accesses a random request is held at the pins
while RDY = 0, and it must be ignored. D is unknown on every read. VDDL stays at 1.2 V.

| check | when |
|---|---|
| Q equals the expected word, bit by bit (`bits_checked`) | at the edge that can take the next request after a read |
| Q unchanged | at the same edge after a write |
| RDY low from the accepting edge for 2, 3 and 5 counts (fast access, slow write, slow read), with one fall | before the next accepting edge |
| AQ and DQ of the sequencer hold the request's address and the last written word | count 1.5 |
| RDY = 0 and every control idle | each count in reset |
| RDY rises at the third TCLK rise after RST_N is released, and a request waiting there is taken at the fourth | after each reset |
| `misuse_count` of the model is 0, and its `ignored_requests` equals the edges with a request held while RDY = 0 | at the end |

Each misuse that the model counts is added to `failures`.

### Reset test

Every input, RST_N included, is unknown from time 0. RST_N falls at 2.2 ns with the other inputs
still unknown and is released at 7.8 ns. Every input stays unknown until the first request is set
after the second TCLK rise past the release. From one count after RST_N falls to the end of the
run, every output bit of the sequencer (RDY, RPRE_N, WPRE_N, WDEN, WWL_EN, RWL_EN, SAE, AQ and DQ, 27 bits,
reached through the model's instance `sequencer`) is sampled at both TCLK edges, and each bit that
is ever X or Z is counted once in `unknown_outputs`. Q is left out because it is the SA's output
latch, not sequencer logic, and stays unknown until the first read delivers. From then on Q must be
known at every TCLK edge, or the run fails.

### Results

`make seq-sim`, which runs the same script as the bench, gave on commit de2d6cb:

| figure | value |
|---|---|
| accesses | 618 (326 reads, 292 writes, 364 slow) |
| requests held while RDY = 0 | 962 edges, all ignored |
| misuse | 0 |
| failures | 0 |
| bits_checked | 5216 |
| unknown_outputs | 0 |

The simulation takes under a second. Seeds 2 to 7 (`vvp -n seq_sim.vvp +seed=N` in build/seq_sim) also gave no
failure on the same commit, with 5104 to 5552 bits checked. The fault `data_gate_without_ready` (the data
clock gate enabled by a write request without RDY) gave `failures = 337` with the script on a
patched copy of commit 0d7c5d7. The held write requests reload DQ during an access, so DQ is wrong
at count 1.5, and a write in flight can store the held word, which the reads then return.

The model checks the precharge windows against the word lines and SAE. Each of these counts
as a misuse: a write word line opening while WPRE_N = 0, a read word line opening while
RPRE_N = 0, SAE rising while RPRE_N = 0, and RPRE_N falling while SAE is still high once the
time step of the fall has settled.

Note that in fast mode the model with its typical delays settles Q 2.1 ns after the accepting edge,
0.1 ns after RDY returns, so RDY does not mark valid data. The scoreboard takes Q at the next
accepting edge.

## Mode change

SPEED is taken with each request, so a change of mode needs no idle count, but VDD may leave
the fast range only when no fast access can still be running. The `mode` bench
(`benches/mode.sp`, written by `benches/gen_decks.py`) runs the order that the datasheet
gives: 16 writes in fast mode at VDD 1.08 V, SPEED dropped while the 15th is in flight so that
the 16th is taken in slow mode, TCLK stopped low with RDY = 1, VDD ramped from 1.08 to 0.9 V in
10 ns, TCLK started again, the 16 words read in slow mode, TCLK stopped, VDD ramped back to
1.08 V in 10 ns, SPEED raised with VDD back in the fast range, and the 16 words read again in
fast mode. Its row `mode_change` asks for all 512 bits at ss and sf, 0 C, where the cell and
the level shifters are slowest. Before the split precharge both gave `bits_ok = 512` (CI run of commit 803b966, ss in
879 s and sf in 1169 s, with slow reads of six counts; the same on commit 72de2bf with five), so the ramp
rate that the bench proves is 18 mV/ns (18 V/us) each way, with TCLK stopped during the ramp.

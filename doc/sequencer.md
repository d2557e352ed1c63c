# Sequencer

The sequencer `sram_seq` places precharge, word-line enables, write-driver enable and sense
enable for the array by counting the 1 GHz timing clock TCLK. It sits on the logic rail VDDL,
is written in SystemVerilog (`rtl/sram_seq.sv`), synthesised by Yosys onto the kit's
sg13g2_stdcell and simulated as kit transistors in the whole-macro benches.

## Design

- Three kit clock gates (`sg13g2_lgcp_1`) take TCLK. The chain gate opens on a request at an
  edge with RDY = 1 and stays open while RDY = 0, so it also runs after reset until RDY rises.
  It closes at the edge after RDY returns, unless `sense_last` is high (see below). The
  address gate opens on an accepted request and while the reset synchroniser is in reset, and
  the data gate opens on an accepted write. An idle TCLK therefore reaches the three gates
  alone.
- The chain clock carries the count flops `count_0`, `count_1` and `count_2`, the flops
  `hold_slow` and `sense_last`, the flop `ready` (RDY) and three kit latches `half_0` to
  `half_2` (`sg13g2_dllrq_1`), which are open while the chain clock is low. `count_k` is high
  over count k of an access. `count_0` is the accepted request, `count_1` follows it, and
  `count_2` follows `count_1` in slow mode only. `count_1` and `ready` are `sg13g2_dfrbpq_2`:
  `count_1` starts SAE in fast mode and feeds the ready gate, the two paths that set the read
  access and the setup slack of `ready`.
  Each latch takes a count flop's Q straight, so `half_k` repeats `count_k` half a count
  later. STA times that path to the closing edge of the latch, a full count, and no latch
  output reaches a flop.
- The six taps `count_0`, `half_0`, `count_1`, `half_1`, `count_2` and `half_2` are each high
  for one count, starting at 0, 0.5, 1, 1.5, 2 and 2.5. A window from a to b is the OR of the
  taps that start between a and b - 1, so neighbouring taps overlap by half a count. A
  half-count window (WWL_EN in a fast write) is the AND of two overlapping taps. Count flops
  move on TCLK rises and latches on falls. At each edge either one tap of a window moves, or
  the tap that spans the edge holds the output, so no control can glitch. The output gates
  are instantiated as positive AOI, OAI and NAND networks, so synthesis keeps this structure.
- Window flags select the taps of each output for the registered request. They are decoded
  from the mode flops `write` and `fast` and the two sense parameters, and change only at the
  accepting edge. At that edge every tap they meet is low. The flags that meet `half_0`
  (`write`, `read_line_long`, `read_line_short`) are flops of their own, and STA checks that
  they settle before `half_0` rises (data checks in `rtl/sta.tcl`). `slow` and `write_slow`
  are decoded by gates from `fast` and `write`. A transient on them at the accepting edge
  meets only low taps, and the two flops they replace clocked at every request.
- `ready` is loaded with NOT EN while RDY = 1 and with NOT (`count_0` OR `hold_slow`) while
  RDY = 0, where `hold_slow` is a flop high over count 1 of a slow write and counts 1 to 3 of
  a slow read. RDY therefore rises at count 2 in fast mode, at count 3 for a slow write and at
  count 5 for a slow read, and also at the first chain edge after reset, when no count flop is
  high. `hold_slow` is a flop of its own so that the mode flag, which changes at the accepting
  edge, reaches `ready` through one gate less; with the mode flag in the ready gate the
  slow-corner setup slack was -0.012 ns. Its input takes the flag `read_slow` (a slow read,
  registered with the request) rather than `write` and `slow` through two gates, which gave
  -0.001 ns.
- SAE lasts one count in fast mode and two in slow mode, where the latch regenerates slowly
  at 0.9 V, and it ends by count 4. The flop `sense_last` gives count 2 of a fast read that
  senses at 2.0 and count 3 of a slow read that senses at 2.0 or later, and in fast mode it
  holds the chain gate open for the edge at which SAE ends. Synthesis removes it for the
  sense times that do not use it.
- RST_N resets the two-flop synchroniser directly. The synchroniser sits on the address clock,
  which stays open while the synchroniser output is low, and its output, buffered, resets
  every other flop and the latches. RDY rises at the third TCLK edge after RST_N is released,
  and a request waiting at the pins is taken at the fourth.
- A and D pass through `sg13g2_dlygate4sd2_1` cells, and WE and SPEED through
  `sg13g2_dlygate4sd1_1`, on their way to the gated flops. EN passes through a
  `sg13g2_dlygate4sd1_1` into `count_0` and `ready` but reaches the clock gates directly. The
  address and data gates are followed by `sg13g2_buf_4`, so the pin hold requirement stays
  small enough for a driver flop on TCLK.

## Controls against counts

Count 0 is the TCLK rise that accepts the request (EN = 1 at an edge where RDY = 1), and x.5 is
the falling edge after count x. Every control is idle in reset (PRE_N = 0, so precharge is on).
S_f and S_s are the sense times.

| signal | read fast | read slow | write fast | write slow |
|---|---|---|---|---|
| PRE_N high | 0 to S_f + 0.5 | 0 to S_s + 0.5 | 0 to 2.5 | 0 to 3.5 |
| RWL_EN high | 0.5 to S_f | 0.5 to S_s | | |
| SAE high | S_f to S_f + 1 | S_s to min(S_s + 2, 4) | | |
| WDEN high | | | 0.5 to 2 | 0.5 to 3 |
| WWL_EN high | | | 1 to 1.5 | 1 to 2.5 |
| RDY low | 0 to 2 | 0 to 5 | 0 to 2 | 0 to 3 |
| next request taken at | 3 | 6 | 3 | 4 |

| parameter | sense time | default | allowed |
|---|---|---|---|
| `SAE_FAST_HALVES` | S_f in half counts | 2 (S_f = 1.0) | 2, 3, 4 |
| `SAE_SLOW_HALVES` | S_s in half counts | 4 (S_s = 2.0) | 3, 4, 5, 6 |

With the defaults a fast read has RWL_EN from 0.5 to 1 and SAE from 1 to 2, and a slow read
RWL_EN from 0.5 to 2 and SAE from 2 to 4. Counts 4 and 5 of a slow read are idle. The sense times
and the slow cycle were chosen on the read bench over the extracted array (see the design
failure notes, "Read access long on the second-cut timeline"): at S_f = 1.0 the least split
in fast mode over every march is 491 mV at ss against 3 x 84.1 mV for the SA's worst offset
bound, and read access is 2.199 ns at tt and 2.954 ns at ss, 0 C (CI run of commit 803b966).
In slow mode four counts a read failed three times at 0.8 V or at ss, 0 C, 0.9 V, and five
counts twice at ss, 0 C, 0.8 V, so a slow read takes six counts and a slow write, whose windows
end by count 3.5, four. A slow march is then as long as with five counts for both. In the same
CI run the read at ss, 0 C, 0.9 V gives 4.609 ns with a least split of 607 mV against
3 x 89.7 mV, and every march at 0.8 V reads all 512 bits. Its least split, 103 mV at ss, 0 C,
is under twice the SA's offset at 0.8 V (crossing notes), and that miss stands in
`signoff/pending`.

Changing a parameter default in `rtl/sram_seq.sv` is all that is needed to move the sense
time. `rtl/seq.mk` reads the defaults from there and hands them to synthesis and to the
testbench, whose expected table follows them. AQ loads at every accepted request and DQ only at
accepted writes. A request at an edge where RDY = 0 is ignored.

## TCLK duty cycle

TCLK must be high for 0.45 to 0.55 ns of each 1 ns period. Every half-count edge sits on a TCLK
fall, so each half-count spacing in the table above is the high time or the low time. The
lower end comes from the latches. At the slow corner a count flop reaches its latch 0.65 ns
after the TCLK rise, and the latch opens 0.20 ns after the TCLK fall. With a shorter high
time the latch opens before its input has moved, and the half-count edges follow the count
flops instead of the fall. `rtl/sta.tcl` reports
this margin as `half_count_open_slack_ns` (0.019 ns at 0.45 ns high, slow corner). The data
checks of the mode flags need only 0.27 ns. The upper end keeps the low-time spacings equal to
the high-time ones. STA with the clock high for 0.45 and for 0.55 ns (`SEQ_HIGH` in `rtl/sta.tcl`)
gives the setup and hold slacks of the table below at both corners, a `half_count_open_slack_ns`
of 0.019 and 0.119 ns at the slow corner and 0.266 and 0.366 ns at the fast corner, and no
violated check (netlist of commit 803b966).

## Pin timing

Setup and hold are against TCLK at the macro pin. The figures are the worst over the pins,
from the constraints of `rtl/sta.tcl` (OpenSTA, 5% derate, propagated clocks) on
build/seq/sram_seq.v of commit 803b966 with the default sense times, run with SEQ_SETUP=0 and
SEQ_HOLD=0 in a copy of the script that reports the worst path from each pin group. The slow
corner is sg13g2_stdcell_slow_1p08V_125C, the fast corner sg13g2_stdcell_fast_1p32V_m40C.

| pins | setup slow | hold slow | setup fast | hold fast |
|---|---|---|---|---|
| EN | 0.41 | -0.10 | 0.19 | -0.05 |
| WE | 0.42 | -0.01 | 0.19 | -0.01 |
| SPEED | 0.35 | -0.01 | 0.14 | -0.02 |
| A[3:0] | 0.27 | -0.07 | 0.13 | -0.05 |
| D[15:0] | 0.24 | -0.04 | 0.12 | -0.03 |
| stated for every input pin | 0.45 | 0.15 | 0.20 | 0.05 |

All figures are in ns. RST_N is asynchronous.

`benches/tb/seq_hold.sp` (`make seq-hold`) checks the stated hold on transistors at ss
(`mos_ss`), 0 C and VDDL 1.08 V. It takes a fast write, a slow read and a fast write with
every request pin switching to the opposite kind, address and data 0.14 to 0.15 ns after the
TCLK 50 % point at the pins (EN 0.152, WE 0.143, A and D 0.137 ns). In the run on the netlist
of the default sense times, every access ran as the kind before the change (RDY back 2.75,
5.75 and 2.75 ns after the accepting edges, `make seq-hold` on commit 803b966), AQ and DQ held the values before the change, and
an EN rising 0.14 ns after an idle edge was taken one count later.

## Static timing

`make seq-sta` runs `rtl/sta.tcl` at both corners with the stated pin setup and hold as input
delays and TCLK high for 0.5 ns. It prints the worst slack over every path and over
flop-to-flop paths alone. The figures below are for the default sense times. `make seq-sweep`
repeats synthesis, the logic benches and STA for all twelve pairs of sense times. On this
netlist every pair printed `failures = 0` in both logic runs and met timing, with a worst setup
slack of 0.014 to 0.026 ns at the slow corner and 0.012 ns at the fast corner, and a worst
hold slack of 0.154 to 0.165 and 0.060 to 0.065 ns.

| corner | setup_slack_ns | hold_slack_ns | flop-to-flop setup | flop-to-flop hold | half_count_open_slack_ns |
|---|---|---|---|---|---|
| slow | 0.014 | 0.165 | 0.014 | 0.293 | 0.069 |
| fast | 0.012 | 0.065 | 0.315 | 0.124 | 0.315 |

The worst slow-corner setup path runs from `ready` into the address clock gate, the next from
the mode flop `fast` into `sense_last` (0.021 ns), and the worst fast-corner path from WE into
the data clock gate. Outputs are not constrained, because their loads are the level
shifters of the macro. The only exception is the false path from RST_N. The reset release
into the latches is timed as recovery and removal against the chain clock and needs no
exception. The mode-flag data checks are moved to the TCLK fall after the launching rise
with a one-cycle multicycle path, as noted in the script. The slack with no latch borrowing
is reported apart and is not part of the setup slack.

## Netlist

Yosys maps onto the typical Liberty (`rtl/synth.tcl`) and writes build/seq/sram_seq.v. With
the default sense times it has 107 cells: 32 flops (30 `sg13g2_dfrbpq_1` and 2
`sg13g2_dfrbpq_2`), 3 `sg13g2_dllrq_1`, 3 `sg13g2_lgcp_1`, 23 delay cells, 4 clock and reset
buffers, 2 tie cells and 40 logic gates (2509 um2 of cell area). Six flops and three latches
are on the chain clock, 10 flops on the address clock (synchroniser, AQ, mode) and 16 on the
data clock. `rtl/netlist_to_spice.py` writes build/seq/sram_seq.spice with the subcircuit pins
in the macro's order, power last, and each cell's pins in the order of its `.subckt` line in
the kit's stdcell SPICE. The kit cells are not included in the file.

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
checks, 10 fF on every output and a fanout limit of 8. The TCLK fall is given 0.05 ns of
early and late source latency, so the duty-cycle range of 0.45 to 0.55 ns is timed in one
run. The flow loads both corners in one session, and an input delay cannot differ by corner
there, so the flow works to the slow setup (0.45 ns) and the fast hold (0.05 ns). The timing
after routing loads one corner and takes its own pair.

We chose these settings:

- The core is 100 by 100 um in a 140 um die, because the power ring and the TopMetal stripes
  need that much. The 148 cells fill a third of it, and a placement density of 0.85 keeps them
  together so that wires stay short.
- Metal1 to Metal5 tracks have pitches of 0.48 um in x and 0.42 um in y
  (`flow/make_tracks.tcl`), with a layer adjustment of 0.3 for global routing. Fill uses
  `sg13g2_fill_1` to `sg13g2_fill_8` and no decap cells.
- The clock tree is built in `flow/pre_floorplan.tcl` and the tree builder skips every clock
  net (`flow/pre_cts.tcl`). TCLK drives the three gates directly, and the buffer behind each
  gate is copied so that none drives more than 8 pins: two `sg13g2_buf_2` for the 9 pins of the
  chain clock, and two `sg13g2_buf_4` each for the 10 of the address clock and the 16 of the
  data clock. The tree builder put two levels of buffers on TCLK and two behind each gate. That
  delays the gated clocks against the gates' own clock pins, which the gating check of
  `ready` (0.014 ns before layout) cannot absorb, and it moves the pin hold out by the delay
  of the new TCLK buffers.
- The reset buffer drives five `sg13g2_buf_4`, each with at most 8 pins. The resizer's own
  fanout repair put its buffers in series and failed the recovery checks of the chain.
- The delay cells, the clock and reset buffers and the two output gates named by the data
  checks are kept from the resizer, and pin swapping and gate cloning are off, so that the
  data checks still name the right pins.
- Timing repair after the tree is skipped in the flow's own step and run from `POST_CTS_TCL`,
  after the constraints are read again with propagated clocks, with margins of 0.01 ns for
  setup and 0.02 ns for hold.
- No generated clock is needed. The gates are integrated clock gates, through which OpenSTA
  propagates TCLK, and no clock is divided.

The flow adds a `sg13g2_buf_1` on each of the 26 outputs and resizes six cells. The inputs
keep their delay cells as their first stage. The run below is `signoff sim
signoff/sram16x16.toml seq_flow --corner tt` on commit 46797a5 (flow run time 54 s).

| corner | setup_slack_ns | hold_slack_ns | worst setup path | worst hold path |
|---|---|---|---|---|
| slow | 0.008 | 0.156 | EN to `ready` | SPEED to `fast` |
| fast | 0.008 | 0.061 | WE to the data gate | SPEED to `fast` |

It had no routing or antenna violation and no slew, capacitance or fanout violation, and
the routed netlist has 148 cells (2858 um2, without fill). The two runs of the flow on this
commit gave the same routed netlist. `make seq-tb-routed` runs the gate-level testbench on it,
and printed `failures = 0` and `unknown_outputs = 0` for 24 accesses on commit 46797a5.

## March on the routed sequencer

`make seq-routed` writes build/flow/sram_seq_routed.spice from the routed netlist with
`rtl/netlist_to_spice.py`. It keeps the ports and their order, leaves out the fill, and puts
each net's total capacitance from the flow's SPEF on the net as a capacitor to VSS. The deck
`benches/pattern_routed.sp` is the march of `benches/pattern.sp` with this netlist in place of
build/seq/sram_seq.spice, so the clock skew of the chain and the wire loads are simulated
with the extracted array. Its row `pattern_routed_tt` asks for all 512 bits at tt in fast
mode.

With the deck and the routed netlist of commit 46797a5, `signoff sim signoff/sram16x16.toml
pattern_routed --corner tt --samples 0` read all 512 bits with a least split at SAE of
1046.9 mV, in 1109 s. The march on the synthesised netlist, `signoff sim
signoff/sram16x16.toml pattern --corner tt --samples 0` on the same commit, gave 512 bits and
921.81 mV in fast mode. The routed sequencer therefore leaves the fast read at tt with more
split, not less. We have not yet traced which of its changes (output buffers, clock buffers,
wire loads) moves SAE.

## Verification

`make seq-tb` runs `benches/tb/sram_seq_tb.sv` in Icarus Verilog on the RTL and again on the
synthesised netlist, both with the kit's Verilog models. The kit models carry zero delays, so
the netlist run checks function only. The testbench starts with every input unknown, resets
three times with a request waiting at the pins and checks that RDY rises at the third TCLK
edge after the release and that the first edge with RDY = 1 takes the request. It then runs
four single accesses, each with a request of the opposite kind held at the pins while RDY = 0,
and 17 back-to-back accesses in which every kind follows every kind. Every edge of PRE_N, WDEN,
WWL_EN, RWL_EN, SAE and RDY is logged with `$realtime`, each expected edge of the table above
must be found within 0.05 ns after its TCLK edge, and every logged edge must belong to an
access or to a reset, so a stray edge fails the run. The expected table follows the sense
parameters. AQ and DQ are compared at count 1.5. Both runs print `failures = 0` and
`unknown_outputs = 0` for 24 accesses, for the defaults and for every pair in `make seq-sweep`.

The transistor-level decks under benches/tb/ are run by `make seq-smoke`, `make seq-power` and
`make seq-hold`, each in build/seq/spice beside a copy of the kit's `.spiceinit`, and fail on a
measure that ngspice cannot take. Bench drivers sit on their own supply, so I(VDDL) is the
sequencer's alone. `benches/tb/seq_smoke.sp` runs a fast read and a fast write at tt.

`benches/tb/seq_power.sp` runs the macro's power pattern on the sequencer alone at tt, 1.2 V:
one access every 10 counts of the 1 GHz TCLK, write and read alternating, fast mode, every D
bit changing before each write and every output loaded by 5 fF. The mean VDDL current over
the eight accesses after the first two is 0.235 mA (`make seq-power` on the netlist of
the default sense times), and 39 uA while idle between accesses. With `slow` and
`write_slow` as flops it drew 0.238 mA. The netlist before `count_1` became a strong flop
and `hold_slow` and `sense_last` were added drew 0.222 mA, and the
first-cut sequencer (a three-flop Johnson chain and a falling-edge flop, five to seven counts
an access) 0.278 mA in the same deck.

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
run, every output bit of the sequencer (RDY, PRE_N, WDEN, WWL_EN, RWL_EN, SAE, AQ and DQ, 26 bits,
reached through the model's instance `sequencer`) is sampled at both TCLK edges, and each bit that
is ever X or Z is counted once in `unknown_outputs`. Q is left out because it is the SA's output
latch, not sequencer logic, and stays unknown until the first read delivers. From then on Q must be
known at every TCLK edge, or the run fails.

### Results

`signoff sim signoff/sram16x16.toml seq_sim --corner tt` on commit 0d7c5d7 gave:

| figure | value |
|---|---|
| accesses | 618 (326 reads, 292 writes, 364 slow) |
| requests held while RDY = 0 | 962 edges, all ignored |
| misuse | 0 |
| failures | 0 |
| bits_checked | 5216 |
| unknown_outputs | 0 |

The simulation takes under a second. Seeds 2 to 7 (`vvp -n seq_sim.vvp +seed=N` in build/seq_sim)
also gave no failure, with 5104 to 5552 bits checked. The fault `data_gate_without_ready` (the data
clock gate enabled by a write request without RDY) gave `failures = 337` with the script on a
patched copy of the same commit. The held write requests reload DQ during an access, so DQ is wrong
at count 1.5, and a write in flight can store the held word, which the reads then return.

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
the level shifters are slowest. Both gave `bits_ok = 512` (CI run of commit 803b966, ss in
879 s and sf in 1169 s, with slow reads of six counts; the same on commit 72de2bf with five), so the ramp
rate that the bench proves is 18 mV/ns (18 V/us) each way, with TCLK stopped during the ramp.

# Sequencer

The sequencer `sram_seq` places precharge, word-line enables, write-driver enable and sense
enable for the array by counting the 1 GHz timing clock TCLK. It sits on the logic rail VDDL,
is written in SystemVerilog (`rtl/sram_seq.sv`), synthesised by Yosys onto the kit's
sg13g2_stdcell and simulated as kit transistors in the whole-macro benches.

## Design

- Three kit clock gates (`sg13g2_lgcp_1`) take TCLK. The chain gate opens on a request at an
  edge with RDY = 1 and stays open while RDY = 0, so it also runs after reset until RDY rises.
  It closes at the edge after RDY returns. The address gate opens on an accepted request and
  while the reset synchroniser is in reset, and the data gate opens on an accepted write. An
  idle TCLK therefore reaches the three gates alone.
- The chain clock carries six flops: a three-flop Johnson chain, `clear_n`, `ready` (RDY) and
  the falling-edge flop `half_count`. A `sg13g2_buf_2` drives it. The gate enables come
  straight from `ready`.
- The Johnson chain runs 001, 011, 111, 110, 100 over counts 0 to 4 and wraps to 000 after
  count 4. Every chain flop has one two-input gate in front of it, the AND with `clear_n`.
  `clear_n` is low over the count before RDY rises, so it empties the chain at the end of a
  fast access and holds it at 000 over the last count of a slow read. RDY is the NOR of
  `ready` and `clear_n`, registered.
- The request kind and speed are taken by the address gate into mode flops (`read`, `write`,
  `fast`, `read_fast`, `read_slow`, `write_slow`). They change only at the accepting edge, where
  every control except PRE_N has a steady low input from the chain, and stay steady through
  the access.
- RWL_EN, WWL_EN and SAE are windows between Johnson taps, selected by the mode flops. PRE_N is
  `johnson[0]`, widened by `half_count` on writes and by `johnson[2]` on slow reads. WDEN is
  `half_count` AND its own D, `write_window`, whose edges never coincide. The output gates are
  instantiated so that synthesis keeps this structure. Inside an access every edge moves at
  most one of the flops that feed the output gates, except the clear after a fast access
  (110 to 000). By then
  `johnson[0]` has been low for a count and `half_count` for half a count, and each output
  has one of them as a direct AND input or is selected off by a mode flop, so no control can
  glitch.
- Half counts use a falling-edge clock made by an inverter and a `sg13g2_dlygate4sd2_1` after
  the chain buffer. The delay gives the rising-to-falling path into `half_count` its setup
  time at the slow corner. No falling-edge flop feeds a rising-edge flop.
- RST_N resets the two-flop synchroniser directly. The synchroniser sits on the address clock,
  which stays open while the synchroniser output is low, and its output, buffered, resets
  every other flop. With `clear_n` low out of reset, `ready` rises at the first chain edge
  after the release without starting the chain, which is the third TCLK edge after RST_N is
  released. STA times the release as a one-count path, except into `half_count`, whose D is
  low until a request, so that path has two counts.
- A and D pass through `sg13g2_dlygate4sd2_1` cells, and WE and SPEED through
  `sg13g2_dlygate4sd1_1`, on their way to the gated flops, and the address and data gates are
  followed by `sg13g2_buf_4`, so the pin hold requirement stays small enough for a driver flop
  on TCLK. A and D had the shorter gate at first, which left them 0.03 ns of hold margin at ss
  and 0 C in the whole-macro read bench; the OpenSTA figures at 125 C had shown 0.10 ns.

## Controls against counts

Count 0 is the TCLK rise that accepts the request, and x.5 is the falling edge after count x.
Every control is idle in reset (PRE_N = 0, so precharge is on).

| signal | read fast | read slow | write fast | write slow |
|---|---|---|---|---|
| PRE_N high | 0 to 3 | 0 to 5 | 0 to 3.5 | 0 to 4.5 |
| RWL_EN high | 1 to 2 | 1 to 3 | | |
| SAE high | 2 to 3 | 3 to 5 | | |
| WDEN high | | | 0.5 to 3 | 0.5 to 4 |
| WWL_EN high | | | 1 to 2 | 1 to 3 |
| RDY low | 0 to 4 | 0 to 6 | 0 to 4 | 0 to 5 |

A new request is taken at the first edge where RDY is seen high, one count after RDY rises,
so a fast access takes 5 counts, a slow write 6 and a slow read 7. The slow read gives the
sense amplifier two counts to resolve at 0.9 V. AQ loads at every accepted request and DQ only
at accepted writes. A request at an edge where RDY = 0 is ignored.

## Pin timing

Setup and hold are against TCLK at the macro pin. The figures are the worst over the pins
rounded up, from `rtl/sta.tcl` (OpenSTA, 5% derate, propagated clocks) on build/seq/sram_seq.v
run with SEQ_SETUP=0 and SEQ_HOLD=0, taking the worst slack of each pin group. The slow corner is sg13g2_stdcell_slow_1p08V_125C, the fast corner
sg13g2_stdcell_fast_1p32V_m40C.

| pins | setup slow | hold slow | setup fast | hold fast |
|---|---|---|---|---|
| EN | 0.42 | -0.17 | 0.19 | -0.08 |
| WE | 0.42 | -0.01 | 0.19 | -0.01 |
| SPEED | 0.37 | -0.01 | 0.16 | -0.01 |
| A[3:0] | 0.27 | -0.05 | 0.13 | -0.04 |
| D[15:0] | 0.25 | -0.03 | 0.12 | -0.03 |
| stated for every input pin | 0.45 | 0.15 | 0.20 | 0.05 |

All figures are in ns. RST_N is asynchronous.

`benches/tb/seq_hold.sp` (`make seq-hold`) checks the stated hold on transistors at ss
(`mos_ss`), 0 C and VDDL 1.08 V. It takes a fast write, a slow read and a fast write with
every request pin switching to the opposite kind, address and data 0.14 to 0.15 ns after the
TCLK 50 % point at the pins (EN 0.150, WE 0.143, A and D 0.137 ns). Every access ran as the
kind before the change, AQ and DQ held the values before the change, and an EN rising 0.14 ns
after an idle edge was taken one count later.

## Static timing

`make seq-sta` runs `rtl/sta.tcl` at both corners with the stated pin setup and hold as input
delays. It prints the worst slack over every path and over flop-to-flop paths alone.

| corner | setup_slack_ns | hold_slack_ns | flop-to-flop setup | flop-to-flop hold |
|---|---|---|---|---|
| slow | 0.030 | 0.165 | 0.033 | 0.293 |
| fast | 0.012 | 0.065 | 0.312 | 0.124 |

Outputs are not constrained, because their loads are the level shifters of the macro. The
worst flop-to-flop path at the slow corner runs from `johnson[1]` through `write_window` into
`half_count` in half a count. Two timing exceptions apply. The reset release into
`half_count` has two counts, as above, and so has `write_slow` into `half_count`, because it
changes only at count 0 and `johnson[1]`, which it is ANDed with, is low through count 0.

## Netlist

Yosys maps onto the typical Liberty (`rtl/synth.tcl`) and writes build/seq/sram_seq.v, with 93
cells: 34 flops (32 `sg13g2_dfrbpq_1` and 2 `sg13g2_dfrbpq_2`), 3 `sg13g2_lgcp_1`, 23 delay
cells, clock and reset buffers, 1 tie cell and 27 logic gates (2415 um2 of cell area). Six
flops are on the chain clock, 12 on the address clock (synchroniser, AQ, mode) and 16 on the
data clock. `rtl/netlist_to_spice.py` writes build/seq/sram_seq.spice with the subcircuit pins
in the macro's order, power last, and each cell's pins in the order of its `.subckt` line in
the kit's stdcell SPICE. The kit cells are not included in the file.

## Verification

`make seq-tb` runs `benches/tb/sram_seq_tb.sv` in Icarus Verilog on the RTL and again on the
synthesised netlist, both with the kit's Verilog models. The kit models carry zero delays, so
the netlist run checks function only. The testbench starts with every input unknown, resets
three times with a request waiting at the pins and checks that the first edge with RDY = 1
takes it, then runs single and back-to-back accesses of all four kinds. Every edge of PRE_N,
WDEN, WWL_EN, RWL_EN, SAE and RDY is logged with `$realtime` and matched against the table
above within 0.05 ns of its TCLK edge, and AQ and DQ are compared. Both runs print
`failures = 0` and `unknown_outputs = 0` for 23 accesses.

The transistor-level decks under benches/tb/ are run by `make seq-smoke`, `make seq-power` and
`make seq-hold`, each in build/seq/spice beside a copy of the kit's `.spiceinit`, and fail on a
measure that ngspice cannot take. Bench drivers sit on their own supply, so I(VDDL) is the
sequencer's alone.

`benches/tb/seq_power.sp` runs the macro's power pattern on the sequencer alone at tt, 1.2 V:
one access every 10 counts of the 1 GHz TCLK, write and read alternating, fast mode, every D
bit changing before each write and every output loaded by 5 fF. The mean VDDL current over
the eight accesses after the first two is 0.278 mA (`make seq-power` on the netlist of commit
818b262; 0.277 mA with the shorter delay gates on A and D before it). The previous sequencer (a five-flop
Johnson chain and 18 flops on the chain clock behind a `sg13g2_buf_8`) drew 0.453 mA in the
same deck. The figure is still above the 0.2 mA aimed for.

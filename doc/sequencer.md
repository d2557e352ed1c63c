# Sequencer

The sequencer `sram_seq` places precharge, word-line enables, write-driver enable and sense
enable for the array by counting the 1 GHz timing clock TCLK. It sits on the logic rail VDDL,
is written in SystemVerilog (`rtl/sram_seq.sv`), synthesised by Yosys onto the kit's
sg13g2_stdcell and simulated as kit transistors in the whole-macro benches.

## Design

- Three kit clock gates (`sg13g2_lgcp_1`) take TCLK. The chain gate opens on a request at an
  edge with RDY = 1 and stays open while RDY = 0, so it runs the reset synchroniser after reset
  and closes at the edge after RDY returns. The address gate opens on an accepted request and
  the data gate on an accepted write. An idle TCLK therefore reaches the three gates alone.
- The gate enables come from `idle`, an instantiated copy of the RDY flop that has no other
  load. The enables are timed against TCLK itself while `idle` trails it by the chain gate, and
  the copy keeps that path inside 1 ns at the slow corner.
- Counts come from a five-flop Johnson chain that starts at the accepting edge and is cleared
  by `clear_n` at the edge where RDY returns. Every chain flop has one two-input gate in front
  of it. The slow read is ten counts long and wraps to zero by itself.
- The request kind and speed are taken by the address gate as one-hot mode flops (read fast,
  read slow, write fast, write slow) plus `slow` and `read_any`. Each control flop decodes its
  window from the Johnson taps and the mode flops.
- RWL_EN, WWL_EN, SAE and RDY are flop outputs. PRE_N and WDEN need a rising and a falling
  count each, so each is the AND of a rising-edge flop and a falling-edge flop whose edges never
  coincide. At every output edge one input is steady, so neither can glitch.
- Half counts use a falling-edge clock made by an inverter and a delay cell after the chain
  gate. The delay gives the rising-to-falling half-count paths their setup time at the slow
  corner. No falling-edge flop feeds a rising-edge flop.
- RST_N resets the two-flop synchroniser directly. Its output, buffered, resets every other
  flop. `armed` rises one count after the internal release, and `clear_n` and RDY wait for it,
  so every flop loads its reset value at the first count after release. STA times the release
  as a two-count path for that reason. RDY rises at the fourth TCLK edge after RST_N is released.
- A, D, WE and SPEED pass through `sg13g2_dlygate4sd1_1` cells on their way to the gated flops,
  so the pin hold requirement stays small enough for a driver flop on TCLK.

## Controls against counts

Count 0 is the TCLK rise that accepts the request; x.5 is the falling edge after count x.
Every control is idle in reset (PRE_N = 0, so precharge is on).

| signal | read fast | read slow | write fast | write slow |
|---|---|---|---|---|
| PRE_N high | 0 to 3 | 0 to 7 | 0 to 3.5 | 0 to 6.5 |
| RWL_EN high | 1 to 2 | 2 to 6 | | |
| SAE high | 2 to 3 | 6 to 7 | | |
| WDEN high | | | 0.5 to 3 | 0.5 to 6 |
| WWL_EN high | | | 1 to 2 | 2 to 5 |
| RDY low | 0 to 4 | 0 to 9 | 0 to 4 | 0 to 8 |

A new request is taken at the first edge where RDY is seen high, one count after RDY rises.
AQ loads at every accepted request and DQ only at accepted writes. A request at an edge where
RDY = 0 is ignored.

## Pin timing

Setup and hold are against TCLK at the macro pin. The figures are the worst over the pins
rounded up, from `make seq-sta` (`rtl/sta.tcl`, OpenSTA, 5% derate, propagated clocks) on
build/seq/sram_seq.v. The slow corner is sg13g2_stdcell_slow_1p08V_125C, the fast corner
sg13g2_stdcell_fast_1p32V_m40C.

| pins | setup slow | hold slow | setup fast | hold fast |
|---|---|---|---|---|
| EN | 0.41 | -0.16 | 0.19 | -0.08 |
| WE | 0.42 | -0.05 | 0.19 | -0.03 |
| SPEED | 0.39 | -0.04 | 0.16 | -0.02 |
| A[3:0] | 0.18 | 0.01 | 0.08 | -0.01 |
| D[15:0] | 0.11 | 0.12 | 0.05 | 0.04 |
| stated for every input pin | 0.45 | 0.15 | 0.20 | 0.05 |

All figures are in ns. RST_N is asynchronous.

## Static timing

`make seq-sta` runs `rtl/sta.tcl` at both corners with the stated pin setup and hold as input
delays. It prints the worst slack over every path and over flop-to-flop paths alone.

| corner | setup_slack_ns | hold_slack_ns | flop-to-flop setup | flop-to-flop hold |
|---|---|---|---|---|
| slow | 0.031 | 0.029 | 0.064 | 0.289 |
| fast | 0.012 | 0.011 | 0.338 | 0.123 |

Outputs are not constrained, because their loads are the level shifters of the macro. The
worst flop-to-flop path at the slow corner is a Johnson tap through three gates into RDY.

## Netlist

Yosys maps onto the typical Liberty (`rtl/synth.tcl`) and writes build/seq/sram_seq.v, with 121
cells: 44 `sg13g2_dfrbpq_1`, 3 `sg13g2_lgcp_1`, 23 delay cells, clock and reset buffers, 1
tie cell and 47 logic gates (3037 um2 of cell area). `rtl/netlist_to_spice.py` writes
build/seq/sram_seq.spice with the subcircuit pins in the macro's order, power last, and each
cell's pins in the order of its `.subckt` line in the kit's stdcell SPICE. The kit cells are not
included in the file.

## Verification

`make seq-tb` runs `benches/tb/sram_seq_tb.sv` in Icarus Verilog on the RTL and again on the
synthesised netlist, both with the kit's Verilog models. The kit models carry zero delays, so
the netlist run checks function only. The testbench starts with every input unknown, resets
three times with a request waiting at the pins and checks that the first edge with RDY = 1
takes it, then runs single and back-to-back accesses of all four kinds. Every edge of PRE_N,
WDEN, WWL_EN, RWL_EN, SAE and RDY is logged with `$realtime` and matched against the table
above within 0.05 ns of its TCLK edge, and AQ and DQ are compared. Both runs print
`failures = 0` and `unknown_outputs = 0` for 23 accesses.

`benches/tb/seq_smoke.sp` runs the SPICE netlist at tt, 1.2 V, with TCLK and the requests
through `sg13g2_buf_2`: one fast read taken at the first edge with RDY = 1, then one fast
write. Times are from the TCLK rise at the sequencer pin (50 % points).

| edge | count | ns after its TCLK edge |
|---|---|---|
| PRE_N rise (read) | 0 | 0.48 |
| RWL_EN rise | 1 | 0.37 |
| RWL_EN fall, SAE rise | 2 | 0.37, 0.38 |
| SAE fall, PRE_N fall | 3 | 0.37, 0.44 |
| RDY rise | 4 | 0.39 |
| PRE_N rise, DQ (write) | 0 | 0.48, 0.47 |
| WDEN rise | 0.5 | 0.60 |
| WWL_EN rise | 1 | 0.37 |
| WWL_EN fall | 2 | 0.37 |
| WDEN fall | 3 | 0.46 |
| PRE_N fall | 3.5 | 0.53 |
| RDY rise | 4 | 0.39 |

The smoke run also reads the sequencer's own VDDL current: 0.81 mA mean while the chain gate
is open every count (back-to-back read and write) and 37 uA with TCLK idle. One fast access
every ten counts therefore costs about 0.42 mA, which does not fit the macro's 0.5 mA budget.
Eighteen flops sit on the chain clock (chain, controls, synchroniser, `armed`, `idle`) and the
chain's clock buffer drives them all, so that count is the first thing to cut.

# Block delays

The real-number model of the macro builds a read from block delays and the sequencer's
counts. The access is the launch edge of sense enable (count 1 in fast mode, count 2 in slow
mode) plus TCLK to SAE, SAE to DOUT and DOUT to Q, and the split at SAE is the read current
times the sense window over the read bit-line capacitance. We take each of these from a short
deck that simulates one block with its real load at the typical corner, never from the
whole-macro read.

The three decks are written by `benches/gen_delay_decks.py` and run as the benches
`control_delay`, `sense_delay` and `bitline`. The decks copy the shifter, buffer and Q driver
instances from `cells/sram16x16.spice`, so they follow the top netlist. Every deck that places
`sram_array` gets its extraction, and every latch starts from an `.ic` or a reset. A measure
that finds no edge in its window voids the run, so a deck fails instead of printing a wrong
figure.

## Benches

- `control_delay` runs one read of word 15 through the synthesised sequencer from reset, with
  TCLK, RST_N, EN, SPEED and the address from kit buffers as in the read bench. The sequencer
  drives the five control level shifters and their buffers and the four address shifters of
  the top netlist. SAE is loaded by 16 sense amplifiers and the wire estimate. RWL_EN and the
  address drive the decoder, whose word lines carry the extracted array with its bit lines
  held at VDD. TCLK is timed at the macro pin at 50% of VDDL, SAE and RWL15 at 50% of VDD.
  With a capacitance-only extraction and a lumped SAE wire, the far end of RWL15 and the
  farthest SA input are the nets themselves.
- `sense_delay` floats all 32 read bit lines on the extracted array, precharge off, preset to
  the least split at SAE that the tt read bench records in the same mode (897.86 mV fast,
  786.41 mV slow). Odd columns read a 1 and even columns a 0, each SA holding the other
  value, so both DOUT edges are timed. SAE comes from the logic rail through the top's
  shifter and `sg13g2_buf_8`, and each DOUT drives the top's read-data shifter and Q driver
  into the Q load of the whole-macro decks (`sg13g2_inv_1` and 10 fF). The figures are the
  worst column and edge.
- `bitline` draws 20 uA from RBL14 after its precharge turns off, with its SA and the wire
  estimate on it and every other read line held at VDD, and takes the capacitance from the
  time the line needs from 50 to 250 mV under VDD. RWL0 then rises, and the current that the
  cell at row 0, column 15 (farthest from the bit-line and word-line ports) draws from RBLB15
  held at VDD is the read current.

| figure | from | to |
|---|---|---|
| `tclk_to_sae_ns` | TCLK rise at the pin that launches SAE (count 1 fast, 2 slow) | SAE at the SA inputs |
| `tclk_to_rwl_ns` | TCLK fall at the pin half a count after the accepting edge | far end of RWL15 |
| `sae_to_dout_ns` | SAE rise | last DOUT, worse edge |
| `dout_to_q_ns` | DOUT | Q pin, worse edge |
| `read_current_ua` | RWL0 at VDD, 0.45 to 0.95 ns after it rises | mean current into RBLB15 |
| `bitline_cap_ff` | 20 uA out of RBL14 | 50 to 250 mV under VDD |

## Figures at tt

Fast mode is VDD 1.2 V and SPEED = 1, slow mode VDD 0.9 V and SPEED = 0, both with VDDL
1.2 V and 27 C. Each figure comes from `signoff sim signoff/sram16x16.toml BENCH --corner tt
--samples 0` with `--at speed=1 --at vdd=1.2` or `--at speed=0 --at vdd=0.9` (`--at vdd` alone
for `bitline`), on the decks of commit bd4f9e4.

| figure | fast | slow | unit |
|---|---|---|---|
| `tclk_to_sae_ns` | 0.740 | 0.913 | ns |
| `tclk_to_rwl_ns` | 0.846 | 1.126 | ns |
| `sae_to_dout_ns` | 0.204 | 0.483 | ns |
| `dout_to_q_ns` | 0.245 | 0.328 | ns |
| `read_current_ua` | 137.8 | 48.4 | uA |
| `bitline_cap_ff` | 29.4 | 29.6 | fF |

The bit-line capacitance is over the 15 to 20 fF that the plan gives the line, because the
figure is the whole load that the cell discharges: 14.6 to 17.2 fF of extracted wire (power
notes), the 1.5 fF periphery estimate, the SA's input pair (4.7 fF by the hand check of the
sense-amplifier notes) and the precharge devices and the 16 cells' read stacks. The model
takes the measured figure, so the split it computes carries the whole load.

One run took 119 s (fast) and 106 s (slow) of CPU for `control_delay`, 41 and 60 s for
`sense_delay` and 28 and 26 s for `bitline`, much of it in reading the extracted array.

The launch edge plus the three delays comes close to the read access of the read bench, which
is timed to the last Q within 10% of VDDL (run on commit 34dc37b with `--at speed=1`, and with
`--at speed=0 --at vdd=0.9 --at temp=27`).

| mode | launch edge | sum of the delays | read access |
|---|---|---|---|
| fast | 1 ns | 2.190 ns | 2.199 ns |
| slow | 2 ns | 3.724 ns | 3.714 ns |

## Figures at ss, 0 C

The `model` bench runs the same decks at the corner that it is given. A hand run at ss, 0 C
(`signoff sim signoff/sram16x16.toml model --corner ss --samples 0 --at temp=0 --at vdd=1.08`,
fast mode at 1.08 V and slow mode at 0.9 V) took 664 s of CPU. The first try of this run
stopped because SAE and RWL15 rose after the measure windows closed, which were sized at tt
with half a count of room; the windows now reach 1.8 ns (fast) and 2.2 ns (slow) after the
launching pin edge for SAE, and 2.0 and 2.4 ns for RWL15.

| figure | fast | slow | unit |
|---|---|---|---|
| `tclk_to_sae_ns` | 1.151 | 1.384 | ns |
| `tclk_to_rwl_ns` | 1.324 | 1.671 | ns |
| `sae_to_dout_ns` | 0.365 | 0.776 | ns |
| `dout_to_q_ns` | 0.403 | 0.507 | ns |
| `read_current_ua` | 77.9 | 34.5 | uA |
| `bitline_cap_ff` | 29.5 | 29.7 | fF |
| read access, model | 2.919 | 4.667 | ns |
| read access, extracted read | 2.954 | 4.609 | ns |

The model came within 1.25% of the extracted read in both modes.

## Rows and fault

Two rows of our own hold the short benches at tt against the design budgets: `q_delay_tt`
(`dout_to_q_ns` at most 0.4 ns in fast mode, the up-shift and Q buffer share of the read
access) and `read_current_tt` (`read_current_ua` at least 10 uA at 0.9 V). The planted fault
`ls_latch_pmos_long` draws the level shifter's cross-coupled PMOS at the bit cell's pull-up
size (0.15/0.3). They alone pull the far side of the shifter's latch up, so `dout_to_q_ns`
moves from 0.245 to 0.439 ns and `q_delay_tt` fails (`sense_delay` in fast mode, on a copy of
commit e41197f with the patch applied).

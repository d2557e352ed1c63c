# sram16x16 datasheet

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built from
sg13_lv devices around a read-decoupled 9T bit cell. Each word sits on its own row, so there
is no column mux and no half-selected cell, and a read never disturbs the stored latch. A
StrongARM latch per column senses the differential read bit lines. A sequencer on the 1.2 V
logic rail counts a 1 GHz timing clock (TCLK) to place precharge, word lines and sense enable.
The macro rail VDD runs in fast mode (1.08 to 1.32 V) or in slow mode (0.9 to 1.0 V), chosen
by the SPEED pin with each request. The bit-cell array is drawn and extracted. The periphery
blocks are drawn and signed off on their own, and the whole-macro benches still take their
schematics with wire estimates.

## Pins

| pin | direction | rail | function |
|---|---|---|---|
| TCLK | in | VDDL | 1 GHz timing clock, high for 0.45 to 0.55 ns of each period (below 0.47 ns, see "Pin timing") |
| RST_N | in | VDDL | asynchronous reset, low: idle, precharge on, every word line off |
| EN | in | VDDL | request, taken at a TCLK rise at which RDY = 1 |
| WE | in | VDDL | kind of request: 1 write, 0 read |
| SPEED | in | VDDL | 1 fast mode, 0 slow mode, taken with the request |
| A[3:0] | in | VDDL | word address, taken with the request |
| D[15:0] | in | VDDL | write data, taken with a write |
| Q[15:0] | out | VDDL | read data, held until the next read delivers its word, unchanged by writes |
| RDY | out | VDDL | 1 when the next request can be taken |
| VDD | supply | | macro rail: array, precharge, write drivers, sense amplifiers, decoder |
| VDDL | supply | | logic rail, 1.08 to 1.32 V: sequencer, input capture, level shifters' logic side, Q drivers |
| VSS | supply | | ground and substrate |

Every input is sampled by the sequencer on VDDL. Each signal that crosses between VDDL and VDD
goes through a level shifter, so VDD may sit 0.42 V under VDDL or 0.24 V over it.

## Operation

A request is taken at a TCLK rise at which RDY = 1 and EN = 1. That edge is count 0 of the
access. RDY falls at count 0 and rises one count before the next request can be taken. A
request at an edge where RDY = 0 is ignored, so a controller can hold EN high until it sees
the request taken.

| access | counts | RDY back at count | next request at count |
|---|---|---|---|
| fast write, fast read | 3 | 2 | 3 |
| slow write | 4 | 3 | 4 |
| slow read | 6 | 5 | 6 |

A read turns the read pair's precharge off at count 0 (RPRE_N high), opens the read word line
at count 0.5 and fires sense enable at count 1 in fast mode or count 2.5 in slow mode. The
read precharge comes back on as sense enable falls, at count 2 or 4.5. A write turns the write
pair's precharge off at count 0 (WPRE_N high) and back on half a count after the write drivers
let go, so each pair of lines stays precharged through the other kind of access. Q holds the
word read until the next read delivers. Read access is measured from the 50% point of the accepting
TCLK rise to the moment the last Q bit is within 10% of VDDL of its final level, with each Q
loaded by an `sg13g2_inv_1` on VDDL and 10 fF. RDY = 1 means a request can be taken, not that
Q is valid: in fast mode RDY returns at count 2 and the read data arrives up to 3.04 ns after
the accepting edge at the slowest corner (see "Capturing Q").

![Timing of a write followed by three reads in each mode, from the real-number model](timing.png)

The diagram comes from the real-number model in Icarus (`benches/tb/model_read_tb.sv`, dumped
with `+vcd=` and drawn by `python3 doc/make_plots.py --timing`), given the block delays and read
currents that the model bench measured at tt on this release's circuits (1.2 V in fast mode,
0.9 V in slow mode, bench-time notes). WPRE_N, WDEN, WWL_EN, RPRE_N, RWL_EN and SAE are drawn
at the sequencer's outputs and Q at the pins. A write raises WPRE_N at count 0, WDEN half a
count later, and WWL_EN inside WDEN (half a count in fast mode, one count in slow mode). A read
raises RPRE_N at count 0 and drops it as SAE falls, so the write pair stays precharged through
reads and the read pair through writes.

## Capturing Q

Q of a read is valid from its read access time after the accepting edge and holds until the
next read moves it, at least 1.83 ns after that read's accepting edge (read bench at ff,
85 C, 1.32 V in fast mode, `signoff sim signoff/sram16x16.toml read --corner ff --samples 0
--at speed=1 --at vdd=1.32 --at temp=85`, commit 4f7973f). A controller should take Q at the
TCLK rise one count after the next request can be accepted:

| mode | Q valid after the accepting edge, worst | take Q at count | setup left | hold left |
|---|---|---|---|---|
| fast | 2.990 ns (ss, 0 C, 1.08 V) | 4 | 1.01 ns | 0.83 ns |
| slow, 0.9 V | 5.118 ns (ss, 0 C) | 7 | 1.88 ns | 0.83 ns or more |

The valid times come from the read bench in the CI run of commit d28e24b. The hold comes from
the hand run on commit 4f7973f above and was not taken again since. With the kit cells
extracted, SAE rises 57 ps sooner (design failure notes), which can shorten the hold by as much,
to about 0.77 ns. At count 3 in fast mode, the edge that can take the next request, Q is not
yet valid at ss.

## Modes and the mode-change rule

SPEED is taken with every request, so the mode may change from one access to the next
without an idle count. VDD may leave the fast range only when no fast access can still be
running:

- Take a request with SPEED = 0 before VDD falls under 1.08 V. The access in flight at that
  moment finishes with its own counts.
- Stop TCLK low only while RDY = 1, then ramp VDD. TCLK stays stopped for the whole ramp.
- Ramp VDD by at most 18 mV/ns (18 V/us), the rate that the `mode` row proves at ss and sf,
  0 C (16 words written in fast mode at 1.08 V, ramped to 0.9 V and read in slow mode, ramped
  back and read in fast mode, 512 bits right at both corners in the CI run of commit 803b966).
- Raise SPEED to 1 only once VDD is back at 1.08 V or more.

Data is kept through the ramps. The real-number model reports any break of these rules.

## Power-up and reset

Bring up VDDL first with RST_N low, then VDD. Hold RST_N low for at least two TCLK periods
with the clock running. RDY rises at the third TCLK rise after RST_N is released, and a request
waiting at the pins is taken at the fourth. Q is unknown until the first read, because the
sense amplifier's output latch has no reset. TCLK may stop only while RDY = 1.

## Pin timing

| parameter | value |
|---|---|
| TCLK period | 1.0 ns |
| TCLK high time | 0.45 to 0.55 ns; with 0.55 ns the least split of a fast read at ss, 1.08 V is 439.3 mV, against 517.4 mV with 0.5 ns (table below) |
| input setup to TCLK rise (EN, WE, SPEED, A, D) | 0.45 ns |
| input hold after TCLK rise | 0.15 ns |
| RST_N | asynchronous, released synchronously inside |

The setup and hold cover the kit's slow Liberty (1.08 V, 125 C) and fast Liberty (1.32 V,
-40 C) with a 5% derate (sequencer notes, pin timing). The hold was also checked on transistors
at ss, 0 C with every request pin switching 0.14 to 0.15 ns after the edge (`make seq-hold`).
The duty cycle comes from the half-count latches, which open on the TCLK fall. At the slow
Liberty corner their margin is 0.040 ns with TCLK high 0.5 ns and -0.010 ns at 0.45 ns, where a
half-count edge can come up to 10 ps late (sequencer notes, `signoff/pending`).

Every whole-macro bench runs TCLK high for 0.5 ns. In fast mode the read word line opens on
the TCLK fall and sense enable fires on the next rise, so the read lines split over the TCLK
low time. Hand runs of the read bench at ss on commit 2642838 (`signoff sim` with a copy of the
read deck whose TCLK sine is raised by 0.107 or lowered by 0.141 of its amplitude) gave the
splits below at TCLK high 0.45 and 0.55 ns, measured at the TCLK pin (0.546 ns at 85 C). The
0.5 ns figures are those of the CI run of commit d28e24b and, at 0.8 V, of `make
read-checks` on commit 2642838, with TCLK 0.504 ns high at the pin.

| TCLK high | fast, 1.08 V, 0 C | fast, 1.08 V, 85 C | slow, 0.9 V, 0 C | slow, 0.8 V, 0 C |
|---|---|---|---|---|
| 0.45 ns | 612.7 mV | not run | not run | not run |
| 0.50 ns | 548.7 mV | 517.4 mV | 714.4 mV | 256.5 mV |
| 0.55 ns | 448.4 mV | 439.3 mV | 716.8 mV | 246.2 mV |

With TCLK high 0.55 ns a fast read's least split is 15 to 18% under the 0.5 ns figures of
this datasheet, and its read access 31 ps shorter at 0 C. In slow mode the word line and sense
enable both follow TCLK falls, so the split holds (716.8 against 714.4 mV at 0.9 V, and 246.2
against 256.5 mV at 0.8 V, 4% under it) and read access grows by 57 ps at 0.9 V and 22 ps at
0.8 V. The read precharge control RPRE_N stays within 7 mV of 0 V through every write in these
runs, so the read lines start each read precharged at either duty. The split and read-margin
figures of this datasheet hold at TCLK high 0.5 ns.

## Results

Every whole-macro figure is taken with TCLK high 0.5 ns. "Pin timing" gives the splits at 0.45
and 0.55 ns. The figures below come from the CI run of commit d28e24b (`.ci/run` on a
clean clone, 8 cores), except where a row names `make march` or `make read-checks`. CI runs the
marches at tt, ss and ff; the marches at sf and fs come from the march target, run on commit
eaf65e7. Each is the worst over the corners and temperatures that the row names, with 30
mismatch samples where the row takes mean and 3 sigma. The whole-macro benches load the
extracted array (its wiring capacitance) with the schematic periphery and its wire estimates,
and every kit cell (the sequencer's, the control buffers and the Q drivers) extracted from the
kit's own layout. The bit cell and the SA are benched as blocks, the SA on the extracted
bit-line capacitance. The drawn periphery blocks' own figures are in the layout notes.

| row | limit | figure | worst at |
|---|---|---|---|
| read access, fast mode, 1.08 V | at most 5 ns | 2.990 ns | ss, 0 C |
| read access, slow mode, 0.9 V | at most 12 ns | 5.118 ns | ss, 0 C |
| read access, fast mode, tt (stretch; target 2.2 ns) | at most 3 ns | 2.269 ns | tt, 1.2 V |
| least split at SAE, read runs, fast mode | at least 0 | 517.4 mV | ss, 85 C |
| least split at SAE, read runs, slow mode | at least 0 | 714.4 mV | ss, 0 C |
| least split at SAE, march, fast mode, tt, ss and ff | at least 0 | 659.0 mV | ss |
| least split at SAE, march, slow mode, 0.9 V, tt, ss and ff | at least 0 | 861.9 mV | ss |
| least split at SAE, march, slow mode, 0.8 V, tt, ss and ff (stretch) | at least 0 | 246.9 mV | ss |
| least split at SAE, march at sf and fs, fast / 0.9 V / 0.8 V (`make march`, commit eaf65e7) | at least 0 | 751.0 mV (sf) / 875.2 mV (fs) / 615.4 mV (sf) | |
| least split at SAE, read bench, solid words, slow mode, 0.8 V, ss, 0 C (stretch; `make read-checks`, commit 2642838) | at least 0 | 256.5 mV | ss, 0 C |
| read margin: least split over SA offset, fast / slow | at least 2 | 8.87 / 14.85 | |
| read margin at 0.8 V, march (recorded) / solid words over the same offset | | 5.34 / 5.55 | ss |
| SA offset, corner supply, mean +- 3 sigma | within +-450 mV | 58.3 mV (-57.7 to +58.3) | ff, 85 C |
| SA offset, 0.9 V, mean +- 3 sigma | within +-450 mV | 48.1 mV (-48.1 to +44.4) | ff, 85 C |
| SA offset, 0.8 V, mean +- 3 sigma (stretch) | within +-450 mV | 46.3 mV | ss, 0 C |
| hold SNM, 0.9 V, mean - 3 sigma (schematic cell) | at least 100 mV | 308.0 mV | ff, 85 C |
| write trip, 0.9 V, mean - 3 sigma (schematic cell) | at least 100 mV | 179.7 mV | sf, 0 C |
| leakage per bit, 1.32 V | at most 10 nA | 3.05 nA | ff, 85 C |
| supply current, 1.2 V, 100 MHz write and read, word 3 throughout, synthesised sequencer with no wire load | at most 0.5 mA | 0.4973 mA | tt, 27 C |
| supply current, the same with the routed sequencer's wire loads and a new word at each write-read pair (own row) | at most 0.5 mA | 0.5542 mA, missed | tt, 27 C |
| march, fast mode | 512 bits | 512 bits | tt, ss and ff; sf and fs 512 bits each, commit eaf65e7 (`make march`) |
| march, slow mode, 0.9 V | 512 bits | 512 bits | tt, ss and ff; sf and fs 512 bits each, commit eaf65e7 (`make march`) |
| march, slow mode, 0.8 V (stretch) | 512 bits | 512 bits | tt, ss and ff; sf and fs 512 bits each, commit eaf65e7 (`make march`) |
| mode change, ramped at 18 mV/ns (own row) | 512 bits | 512 bits | ss and sf, 0 C |
| decode, every address in turn (own row) | 16 words | 16 words | tt |
| DOUT to Q, fast mode, 1.2 V (own row) | at most 0.4 ns | 0.244 ns | tt |
| far cell's read current, 0.9 V (own row) | at least 10 uA | 48.4 uA | tt |
| SA kickback onto the floating line (`make read-checks`, commit 2642838) | at most 200 mV | 143.8 mV | tt |
| march on the routed sequencer, fast mode (own row) | 512 bits | 512 bits | tt |
| model against the extracted read, worse mode | at most 15% (aim 5%) | 1.13% (slow mode 0.94%) | tt |

The model's split is the read current of the far cell, with its bit line held at VDD, times
the sense window over the bit-line capacitance, clamped at VDD. The transistors' read current
falls as the bit line falls, so the model overstates the split (1200 mV, VDD, against 735.6 mV
on the transistors at tt in the same run, and 861 against 466 mV at ss, 0 C in the third
release's runs), and its check of the split against the SA offset is optimistic. The split rows
on the transistors hold the read rule.

The sequencer's rows are judged on its RTL inside the model and on its routed netlist.

| row | limit | figure | run |
|---|---|---|---|
| self-checking bench around the model: failed checks | 0 | 0 | `seq_sim`, both modes, random requests |
| read bits compared | at least 512 | 5216 | same run |
| outputs unknown after reset, unknown inputs before it | 0 | 0 | same run |
| routing violations in the kit's OpenROAD flow | 0 | 0 | `seq_flow` |
| setup slack, worse of slow and fast Liberty, 5% derate | at least 0 | 0.000 ns (slow corner, a latch path that borrows) | same run |
| hold slack, same corners | at least 0 | 0.012 ns (fast corner) | same run |

The macro's three planted faults were each caught in the same CI run: `predecoder_same_bit` by
the decode row, `data_gate_without_ready` by the sequencer's bench and `ls_latch_pmos_long`
(long PMOS in every level shifter's latch) by the DOUT-to-Q row. `rbl_contact_missing` was
caught by LVS of the array and `sa_pair_finger_missing` by LVS of the SA.

## Margins

Every whole-macro figure is taken with TCLK high 0.5 ns. The margins below are the worst
figures of the table against their limits, over the corners that each row names, both
temperatures and, for the cell and the SA, 30 mismatch samples each.

| quantity | worst | limit | margin |
|---|---|---|---|
| read access, fast mode | 2.990 ns | 5 ns | 2.01 ns (40%) |
| read access, slow mode, 0.9 V | 5.118 ns | 12 ns | 6.88 ns |
| least split over SA offset, fast mode | 8.87 | 2 | 4.4 times the rule |
| least split over SA offset, slow mode | 14.85 | 2 | 7.4 times the rule |
| hold SNM, mean - 3 sigma | 308 mV | 100 mV | 208 mV |
| write trip, mean - 3 sigma | 180 mV | 100 mV | 80 mV |
| leakage per bit | 3.05 nA | 10 nA | 6.95 nA |
| supply current, word 3, synthesised sequencer | 0.4973 mA | 0.5 mA | 2.7 uA (0.5%) |
| supply current, new word each pair, routed sequencer | 0.5542 mA | 0.5 mA | 54 uA over |

The thinnest margins are the supply current, which the routed sequencer with a moving address
takes over the limit (`signoff/pending`), and the write trip at sf, 0 C. At the 0.8 V stretch
point the march reads every bit with a least split of 246.9 mV at ss, 5.34 times the SA's
offset there, so a read at 0.8 V meets the read rule with TCLK high 0.5 ns. The marches, the
mode change and the read runs take their figures without mismatch in the array and the
periphery, and the mismatch rows take the cell and the SA alone. The crossing notes give each
block's shortest bench at the crossings of the ranges (ss, 0 C and ff, 85 C at the edges of
both supply ranges, and VDD 0.42 V under and 0.24 V over VDDL).

## Supply current and energy

Both supply figures are taken at tt, 1.2 V, 27 C in fast mode with one access every 10 ns, write
and read alternating, every D bit changing before each write and each read returning the word
just written, so every Q bit turns at each read. Each Q and RDY is loaded by an `sg13g2_inv_1`
and 10 fF. The array is its extraction, the periphery its schematics with wire estimates, and
every kit cell is extracted from the kit's own layout.

| figure | sequencer netlist | address | VDD (mA) | VDDL (mA) | total (mA) | energy an access |
|---|---|---|---|---|---|---|
| `supply_current`, the specification's row | synthesised, no wire load | word 3 throughout | 0.2020 | 0.2952 | 0.4973 | 5.97 pJ |
| `supply_current_routed`, our own row | routed, with its extracted wire loads | a new word at each write-read pair | 0.2114 | 0.3428 | 0.5542 | 6.65 pJ |

Both are from the CI run of commit d28e24b. The first meets the specification's 0.5 mA.
The second is what a chip sees with the routed sequencer and a changing address, and is 54 uA
over the limit (`signoff/pending`). More than half of the current is the sequencer on VDDL. Its
chain clock gate alone draws 26 uA while TCLK runs, whatever the access rate (power notes), so
stopping TCLK while RDY = 1 saves that part.

## Leakage

Leakage is measured with the bit lines precharged and every word line low. At ff, 1.32 V,
85 C the array with its precharge leaks 3.05 nA a bit in the CI run, 0.78 uA for the 256 bits.
The crossing notes give 0.0023 nA a bit at ss, 0 C, 1.08 V and 2.3 to 2.5 nA at ff, 85 C, 0.9 V
(crossing run of 2026-12-26 on the circuits of commit 88c80c3). The leakage of the sequencer, the level shifters and the Q drivers
was not measured.

## Plots

![Read access against VDD in both modes at tt, 27 C and ss, 0 C](access_vs_vdd.png)

Read access against VDD in both modes at tt, 27 C and ss, 0 C, from hand runs of the read
bench on the extracted array (`signoff sim signoff/sram16x16.toml read --corner tt,ss --at
vdd=... --at speed=...`, netlist of commit 499e282). In fast mode the access grows from
2.147 to 2.319 ns at tt and from 2.699 to 2.954 ns at ss, 0 C as VDD falls from 1.32 to 1.08 V.
In slow mode it grows from 3.484 to 4.158 ns at tt and from 4.197 to 5.664 ns at ss, 0 C as VDD
falls from 1.0 to 0.8 V. The sequencer's counts are fixed, so the access follows the periphery
on VDD.

![Butterfly of the bit cell at 0.9 V, tt, 27 C, read word line high](butterfly_0v9.png)

Butterfly of the bit cell at 0.9 V, tt, 27 C, with the read word line high and the write word
line low, from a hand run of the cell bench (`signoff sim signoff/sram16x16.toml cell --corner
tt --samples 0 --at vdd=0.9 --at temp=27`). The hold SNM is 385 mV and the write trip 299 mV.
The read stack is decoupled from the latch, so the read word line does not load it.

![SA offset over the mismatch set](sa_offset.png)

SA input offset over the mismatch set in the CI run of commit f1fe955: 30 samples at each
corner and temperature for each supply, 600 runs in all (`python3 doc/make_plots.py --offset`
on its run folder). Each run searches the split at which the latch's decision flips, after one
count of SAE at the corner supply and after 1.9 ns at 0.9 V. The samples take the same seeds at
every corner, so each draw's offset moves only a little from corner to corner and the
histogram is in clusters.

![The drawn array](sram_array_layout.png)

The array is 16 x 16 copies of one drawn bit cell, mirrored so that neighbours share supply
and bit-line contacts (layout notes).

## Not checked

- Density fill. The kit's density rules apply to a finished tile, which a macro is not, so
  fill is left to the chip that places it.
- Stability and start-up. The macro has no feedback amplifier and no self-biased block. Its
  regenerative loops (the cell latch, the StrongARM latch, the level shifters) are bistable by
  design, and every bench starts them from a write, a reset or an `.ic`.
- The drawn periphery in the whole macro. Each periphery block is drawn and passes its own
  sign-off (layout notes), but the whole-macro figures carry the extracted array with the
  periphery's schematics and wire estimates.
- The real-number model is compared with the transistors at tt alone, as the specification
  asks, and takes typical block delays unless a corner's figures are passed to it.

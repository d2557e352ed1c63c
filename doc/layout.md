# Array layout

The array `sram_array` is drawn in Magic by `layout/sram_array.tcl`, which draws the 9T bit
cell `sram9t_cell` once and places it 16 x 16. `make layout` writes `build/layout/` (the .mag
files and `sram_array.gds`). Nothing generated there is committed. The transistors come from
the kit's Magic device generators (`sg13_lv_pmos`, `sg13_lv_nmos`) at exactly the schematic's
sizes. Everything else is painted by the script under the ordinary logic rules, with no relaxed
SRAM rules.

## Bit cell

The cell is 3.69 um wide and 4.40 um tall (16.2 um2), which is also the column and row pitch.
Its devices are mirror-symmetric about the vertical centre line, with the Q half on the left
and the QB half on the right. From the VSS edge up:

- the footer XN7 (1.0/0.13), turned so that its gate runs along the row, with its source on the
  VSS rail;
- the read pair XN6 (QB side, drain on RBL) and XN5 (Q side, drain on RBLB), 0.5/0.13, whose
  inner pads are joined to the footer drain (net X);
- the WWL contacts and via stacks;
- the pull-downs XN1 and XN2 (0.3/0.13), each sharing its drain contact with the write access
  device beside it (XN3 to WBL, XN4 to WBLB, 0.3/0.13);
- two poly branches that cross-couple the latch;
- the pull-ups XP1 and XP2 (0.15/0.3) in the NWell, under the VDD rail.

Each latch gate is one straight poly line from the pull-up through the pull-down to the read
device on its side. The two cross-coupling branches have the same length and differ only in
height, because one of them must pass above the other.

| net | layer | run | width |
|---|---|---|---|
| WWL, RWL | Metal3 | along the row, contacted on both sides of each cell by a Via1/Via2 stack | 0.24 um |
| WBL, WBLB, RBL, RBLB | Metal2 | along the column, at 0.335 um (write) and 1.355 um (read) from the centre line | 0.20 um |
| VSS | Metal1 | rail along the row edge, and a strap up each column edge to the pull-down sources | 0.40 um shared |
| VDD | Metal1 | rail along the other row edge, over the NWell | 0.40 um shared |
| Q, QB, X | Metal1 and poly | inside the cell | |

Q and QB are labelled on Metal1 inside the cell, so the extracted nets carry the instance name.
The 256 instances are named as `cells/gen_array.py` names them (Xr0c0 to Xr15c15). Magic
flattens the array and joins the path with an underscore, so Q of row 3, column 5 is the net
`xr3c5_q` and a deck that places the array as Xarray reaches it as `v(xarray.xr3c5_q)`. The
sign-off command also maps the schematic form `v(xarray.xr3c5.q)` onto that net.

## Array

Rows alternate upside down, so neighbouring rows share their VSS or VDD rail and the NWell.
Columns are not mirrored, because the cell's two edges are the same (the VSS straps of adjacent
columns merge). Bit-line contacts sit in the middle of the cell and are not shared. The cells
cover 59.04 um x 70.40 um, and with the supply straps and the ties on the edges the layout
spans 61.22 um x 70.82 um (4335.6 um2).

- A p+ substrate tie (0.70 um x 0.36 um, two contacts) sits on every VSS rail at every column
  boundary, 153 in all, so every N+ area is within about 3 um of a tie (LU.b allows 20 um).
- An n+ well tie of the same size sits on every VDD rail at the centre of every cell, 128 in
  all.
- The VSS and VDD rails end on two Metal2 straps (0.4 um wide) on the left of the array.

Every port is a short piece of metal labelled in the top cell, in the schematic's order: the
bit lines on Metal2 at the top edge, the word lines on Metal3 at the left edge, and VDD and VSS
on the tops of their straps.

The kit's density rules apply to a finished tile, which the array is not. Density fill is left
to the chip.

![The 16 x 16 array](sram_array_layout.png)

The figure is drawn by `make layout-png` (KLayout with the kit's layer colours) from the same
`build/layout/sram_array.gds` that was signed off below.

## Results

The figures below come from `signoff run signoff/sram_array.toml` after `make layout`, on a
working tree based on commit 5a7a0dc (the array and bit-cell schematics as committed there)
with the files described here added. The run ended SIGNOFF PASS.

| check | result | time |
|---|---|---|
| Magic script (`make layout`) | cell and array written | 1.1 s |
| DRC, the kit's KLayout deck | no violation | 10 s |
| LVS, Magic and netgen | 2304 devices and 98 ports match | 6 s |
| extraction, capacitance only | 1580 fF of wiring | 6 s |
| leak bench, ff, 1.32 V, 85 C | 3.02 nA per bit (limit 10 nA) | 19 s |
| planted fault `rbl_contact_missing` | caught by LVS | 4 s |

The leak bench (`benches/leak_array.sp`, written by `benches/gen_leak_array.py`) holds every
bit line at VDD, keeps both word lines low and sets each cell by `.ic` to the checkerboard
(0xAAAA on even words, 0x5555 on odd). It prints the mean I(VDD) over 15 to 20 ns divided by
256, and only when every cell still has Q and QB at least 0.9 VDD apart. A node missing from
the extraction stops ngspice, and a cell that lost its state suppresses the figure, so both fail
the row.

`signoff extract signoff/sram_array.toml sram_array` (4 s) writes the flat netlist to
`build/extracted/sram_array.spice`. Its wiring capacitance on some nets is given below. Each
total sums the net's capacitance to ground and its coupling to every other net. Device
junctions and gates are not included, because the models add them.

| net | total | to VSS |
|---|---|---|
| RBL0 | 14.6 fF | 6.3 fF |
| RBLB0 | 15.7 fF | 3.3 fF |
| WBL0 | 17.2 fF | 0.9 fF |
| RWL0 | 19.1 fF | 8.1 fF |
| WWL0 | 21.9 fF | 3.7 fF |
| Q of one cell | 1.0 fF | 0.2 fF |

These are about three times the schematic's wire estimates (4.5 fF on a bit line, 7 fF on a
word line). The drawn bit lines are 70 um long against the 38 um that the estimate assumed, and
the extraction also counts the via pads under each line and the coupling to its neighbours.

`python3 layout/rule_check.py build/layout/sram_array.gds --top sram_array` was also run on
this layout. It found no wide-line spacing violation and a largest N+ to substrate-tie distance
of 2.78 um.

## Planted fault

`tests/faults/rbl_contact_missing.patch` removes the Via1 from the drain of XN6 to RBL in the
bit cell, so no RBL line reaches a device. The sign-off rebuilds the layout after the patch and
LVS reports every RBL port short of its 16 drains.

# Periphery blocks

Each periphery block is drawn as a leaf cell of its own by a short Magic script in `layout/`,
in the array's style, and `make layout` writes every block beside the array in `build/layout/`.
Each block has a configuration of its own, `signoff/BLOCK.toml`, which includes the locked
periphery limits (the macro's five corners), lists that block alone with its layout, and holds
one row of our own that its bench measures on the extracted block. The macro's benches still
simulate the periphery's schematics with wire estimates; only the array is extracted there.
Each block's configuration ended SIGNOFF PASS again in the CI run of commit d28e24b.

| block | script | width | height | area | own row |
|---|---|---|---|---|---|
| `sram_ls` | `layout/sram_ls.tcl` | 9.40 um | 7.60 um | 71.5 um2 | `ls_delay`, at most 0.4 ns |
| `sram_precharge` | `layout/sram_precharge.tcl` | 3.69 um | 6.38 um | 23.5 um2 | `read_recovery`, at most 1.0 ns |
| `sram_wdrv` | `layout/sram_wdrv.tcl` | 3.69 um | 10.33 um | 38.1 um2 | `write_fall_slow`, at most 1.0 ns at 0.9 V |
| `sram_sa` | `layout/sram_sa.tcl` | 3.69 um | 52.77 um | 194.7 um2 | `sa_offset_block_tt`, within 60 mV (mean and 3 sigma) |
| `sram_decoder` | `layout/sram_decoder.tcl` | 20.60 um | 84.31 um | 1736.8 um2 | `decoder_words`, 16 words |

## Floorplan

Neither the sense amplifier nor the write driver carries the other pair of bit lines: the SA
uses the write-line tracks for INTL, INTR, DOUT and DOUTB, and the write driver's outer tracks
sit where the read lines would pass. The bit lines run the array's full height on Metal2, so
the column periphery is split between its two edges:

- on the top edge, where the array's bit-line ports are, the precharge (which carries all four
  lines) and above it the sense amplifier, each flipped so that its top edge meets the block
  below;
- on the bottom edge the write drivers, whose top edge meets the array's bottom row;
- on the left the decoder, with its right edge on the array's x = 0, so its word lines meet
  the array's and its 2 um lane takes the array's supply straps.

`layout/stack.py` places the drawn blocks so (16 of each column block) in
`build/layout/sram_stack.gds`, and `make stack-drc` runs the kit's KLayout deck on it, which
no block's own check does. The first stack gave 66 errors at the joins, all fixed in the
block scripts:

- pSD.b at every join of two write drivers (30): the driver PMOS implants ended 0.13 um from
  each side of the cell, 0.26 um apart across a join. The stacks moved in to 0.845 um from the
  centre line, and the NWell already spans the cell's width.
- M1.b between the write drivers' top Metal1 and the array's bottom substrate ties (34): the
  Metal1 was 0.35 um inside the driver's top edge and the ties reach 0.18 um past the array's.
  The driver is now 0.05 um taller (10.33 um).
- M1.b where the decoder's rails under row 0 met the first write driver (2): those rails now
  stop 0.8 um short of the decoder's right edge.

The stack then gave no violation, and the figures below were redrawn from it by `make
layout-png`. The three changed blocks (write driver, decoder and their configurations) were
signed off again after the change, with the same figures to the third decimal but for the
write driver at sf (0.676 against 0.675 ns).

![Floorplan: decoder, array and column blocks](floorplan_layout.png)

The stack is 80.02 um x 143.25 um (11,463 um2), against 4,336 um2 for the array with its straps
alone. The level shifters (36 of `sram_ls`, 2,575 um2 as drawn), the six control shifters and
their buffers, the 16 Q buffers and the routed sequencer are not placed yet, and the top's
straps and pins will add to its outline. The routed sequencer's die is 140 um x 140 um (19,600
um2, because the flow's power ring needs a core of 100 um), so the macro is estimated at about
0.034 mm2 (11,463 + 2,575 + 19,600 um2) before the top's straps and pins.

![Top of the sense amplifier: input pair, latch pairs and their dummies](sram_sa_layout.png)

## Precharge

`sram_precharge` is one column wide (3.69 um), and its top edge meets the array, so the four bit
lines continue on Metal2 at 0.335 um and 1.355 um from the centre line and leave the cell at
both edges. Its six PMOS sit in one NWell on VDD at the schematic's sizes, with no folding.
From the bottom up:

- XP6, the write equaliser, on the centre line, then the WPRE_N strap;
- XP4 and XP5, each with its drain under its write line, then the VDD strap with a well tie;
- XP1 and XP2 at 1.1 um from the centre line, each with its drain under its read line, then
  the RPRE_N strap;
- XP3, the read equaliser, on the centre line, joined to RBL and RBLB by mirrored Metal1 jumpers.

Each pair's gates are one poly bar, contacted once on the centre line. The straps are Metal1,
0.3 um wide, from edge to edge, so 16 cells side by side join them. The read pair is an exact
mirror image, and the extraction gives RBL and RBLB the same wiring capacitance to the
attofarad (0.315 fF to VDD, 0.307 fF to RPRE_N, 0.353 fF to its own write line). The cell has
no N+ diffusion and so no substrate tie. Its NWell stops 0.5 um inside the top and bottom
edges, where the array's and the next block's ties can sit.

`signoff run signoff/sram_precharge.toml` after `make layout` ended SIGNOFF PASS: no DRC
violation, LVS matched six devices and seven ports, and the row below was met on the
extracted netlist. `make rule-check` passed. Three cells side by side and, as a separate
check, 16 cells flipped onto the top edge of the drawn array, each gave no violation in the
kit's KLayout deck (`run_drc.py --no_density`, run by hand).

| corner | read lines back to VDD |
|---|---|
| tt | 0.216 ns |
| ss | 0.331 ns |
| ff | 0.154 ns |
| sf | 0.237 ns |
| fs | 0.208 ns |

The bench (`benches/precharge_recovery.sp`) starts RBL at 0 V, held by a read stack on a
buffered read word line, and RBLB at VDD, with 30 fF on each read line and 17 fF on each write
line. RPRE_N comes from a kit `sg13g2_buf_4` loaded as in the macro, where one buffer drives 16
columns. The figure runs from RPRE_N's 50% point until both read lines stay within 10% of VDD
of VDD and of each other. The write pair's recovery is not measured, and mismatch was not
simulated.

## Write driver

`sram_wdrv` is one column wide. Its WBL half is drawn on the left and the WBLB half is its
mirror image, so the two driver stacks see the same devices and the same wiring into their
lines. The 1.5 um NMOS are two fingers of 0.75 um and the 1 um PMOS two fingers of 0.5 um, and
each stack's inner node sits on the middle strip between its fingers. WBL and WBLB run the full
height on Metal2 at 0.335 um from the centre line. D enters on Metal2 at the bottom edge, WDEN
runs across the cell on Metal3, and VDD and VSS on Metal1, each from edge to edge. One
substrate tie and one well tie sit inside the cell, at most 3.14 um from any diffusion.

The cell does not carry RBL and RBLB: its outer tracks at 1.315 um from the centre line sit
where the read lines would pass. So the write driver must end the column stack, beyond the
blocks that the read lines reach. The D and DN tracks are not mirrored, and the extraction
gives WBL 3.09 fF and WBLB 3.40 fF of wiring, most of the difference being 1.0 fF of coupling
from the D track beside WBLB.

`signoff run signoff/sram_wdrv.toml` after `make layout` ended SIGNOFF PASS: no DRC
violation, LVS matched, and the row below was met on the extracted netlist. `make
rule-check` passed, and three cells side by side gave no violation in the kit's KLayout deck
(run by hand without the density rules).

| corner, VDD 0.9 V | WDEN to the falling line, worse of D = 1 and D = 0 |
|---|---|
| tt | 0.613 ns |
| ss | 0.853 ns |
| ff | 0.453 ns |
| sf | 0.676 ns |
| fs | 0.556 ns |

The bench (`benches/wdrv_write.sp`) loads each write line with 40 fF, precharged to VDD by a
PMOS pair and equaliser, drives WDEN from a kit `sg13g2_buf_4` with 9 fF of wire and the other
15 columns' drivers on it, and D from a `sg13g2_buf_2`. It writes D = 1 and then D = 0, and
prints a figure only if the line that must stay high is above 90% of VDD at the end of each
write. Only slow mode at 0.9 V is run, and mismatch is not simulated.

The first cut failed LVS and four DRC rules, each fixed in the script:

- LVS found ten devices against six, because the generator does not join the outer strips of
  a two-finger device and each finger made its own series stack. The inner node of each stack
  now sits on the middle strips.
- M1.d (Metal1 area) at the 0.26 um x 0.32 um contact pads, now widened to one side.
- NW.b (NWell notch), where the PMOS generator's well ran 0.045 um past the cell edge. The
  stacks moved in to 0.875 um from the centre line.
- Gat.b (poly notch), where a 0.26 um gate bar met a 0.30 um contact pad. The bars are now
  0.30 um tall.
- pSD.d1, an inverter PMOS's implant 0.02 um from the well tie. The ties are now 0.3 um tall
  and 0.84 um long.

## Sense amplifier

`sram_sa` is one column wide and is drawn for matching. Its devices are folded into fingers
and stacked one row above the next, each row with a dummy finger at both ends (gate, source and
drain on VSS, or on VDD in the NWell), and every finger in one orientation.

- The input pair XN1 and XN2 is a cross quad of 0.5 um fingers, ABBA over BAAB.
- The latch NMOS XN3 and XN4 share no terminal, so each is drawn as two-finger units with the
  source in the middle, set out as a cross quad (A B over B A).
- The latch PMOS XP3 and XP4 are a cross quad like the pair.
- RBL and RBLB enter at the top edge on Metal2 at the array's read-line tracks and are mirror
  images down to the pair. SAE runs across the cell on a Metal1 strap and down to the tail on
  Metal3. DOUT leaves at the bottom edge on Metal2.

The extraction pairs up closely: RBL and RBLB 2.76 fF each, INTL and INTR 7.03 fF each, SETB
10.66 fF and RSTB 10.73 fF, SET and RST 3.85 fF each, with equal junction areas within each pair.
Three substrate ties (two of them under the middle dummies' VSS bodies) and one well tie keep
every diffusion within 8.79 um of a tie. The cell is tall (52.77 um), because each device row is
one finger deep and the cross quads add rows. WBL and WBLB do not pass through it.

`signoff run signoff/sram_sa.toml` after `make layout` ended SIGNOFF PASS: no DRC violation,
LVS matched 21 devices and six ports after merging 57 extracted devices (48 fingers and 9
shorted dummies), the offset row was met on the extracted netlist, and LVS caught the planted
fault. `make rule-check` passed, and three cells side by side gave no violation in the kit's
KLayout deck (run by hand).

| netlist, tt, 1.2 V, 30 samples | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| schematic (`signoff sim ... --schematic`) | -1.41 mV | 16.01 mV | -49.4 mV | 46.6 mV |
| extracted (`signoff run`, CI run of commit d28e24b) | -4.18 mV | 15.68 mV | -51.2 mV | 42.9 mV |

The extracted netlist has one instance a finger, so a seed draws other values than on the
schematic and the two lines agree only as statistics. Without mismatch the offset is 0.5 mV on
the schematic and -2.4 mV extracted. The bench (`benches/sa_offset_block.sp`) holds each read
line (23.8 fF) from a kit tri-state buffer on its own supply, VDD on one line and VDD less the
split on the other, and lets both float a quarter count before SAE rises, so kickback is
included. SAE comes from kit buffers with the gate load of the other 15 columns. Eight
decisions a sample change only the two supplies, and a sample takes about 5 s. Only the tt
corner at 1.2 V was run on the extracted block.

The planted fault `tests/faults/sa_pair_finger_missing.patch` leaves the last finger of XN1
out of the upper row of the pair, so XN1 has 1.5 um of its 2 um. The sign-off rebuilds the
layout after the patch, and LVS reports XN1's width.

The first cut met these failures, each fixed in the script:

- LVS split TAIL into two nets (14 NMOS against 11), because each TAIL strip reached only one
  of its two Metal2 tracks. Every TAIL strip now reaches both.
- The first extraction gave a mean offset of +58 mV over 30 samples. An ABBA pair on one
  diffusion gave INTL two end strips against INTR's one inner strip (1.87 against 1.12 um2 of
  junction), the latch PMOS did the same to SETB and RSTB, and the latch NMOS in one column put
  INTL beside the VSS dummies. The three groups became cross quads, the two SAE poly bars of
  the reset devices were given the same length, and SET and RST were run over the same span.
  The offset without mismatch went from 9.6 mV to -2.4 mV.
- LU.b after the cell grew taller: the latch NMOS stood over 20 um from the only substrate
  tie. Ties now sit under the VSS bodies of the middle dummies.
- Tcl integer division put the dummies' poly contacts on diffusion. The width is now divided
  by 2.0.

## Decoder

`sram_decoder` is a column of row cells at the array's row pitch (4.40 um) and with the array's
flips, so that each word line leaves the decoder's right edge on Metal3 at exactly the y of
its line in the array (WWL0 at 1.98 um, RWL1 at 8.24 um, and so on) and meets it by abutment.
Each row holds its WWL driver and its RWL driver side by side. The leaf cells are drawn by one
procedure, a NAND of N inputs into an inverter:

| cell | contents | placed |
|---|---|---|
| `sram_decoder_driver` | three 1 um PMOS, three 1.2 um NMOS in series, XPD as 4 x 1.0 um, XND as 2 x 1.0 um | 32 |
| `sram_decoder_and2` | NAND2 and inverter of the predecoders | 8 |
| `sram_decoder_inverter` | address inverter | 4 |

The rightmost 2.0 um of the decoder carries only the Metal1 rails and the Metal3 word lines.
Its right edge is meant to sit on the array's x = 0, where the array's two Metal2 supply straps
fall inside that lane and its rails overlap the decoder's. WWL_EN, RWL_EN, PA0 to PA3 and PB0
to PB3 run up the column on Metal4 above the WWL drivers, and Metal3 tracks in each row take
them to the drivers, so the macro must keep Metal4 clear over that strip. The two predecoders
and the four address inverters sit at the foot, below row 0. Metal1 rails on every row edge
meet two Metal2 straps on the left.

`signoff run signoff/sram_decoder.toml` after `make layout` ended SIGNOFF PASS: no DRC
violation, LVS matched 312 devices and 48 ports, and `decoder_words` counted 16 words at tt,
ss, ff, sf and fs on the extracted netlist (394.5 fF of wiring in the CI run of commit d28e24b). `make rule-check` passed, with
N+ at most 10.16 um from a substrate tie. The bench (`benches/decoder_words.sp`) drives the
address and the two enables through kit buffers, gives each address 2.5 ns with WWL_EN and
RWL_EN high in turn, loads every word line with 25 fF, and counts the addresses for which
exactly the addressed WWL and RWL pass 90% of VDD and every other word line stays under 10%.
A hand run of the same deck at ss gave the addressed lines at least 1.103 V, every other line
under 1.2 mV, and a word line that falls through XND in about 0.3 ns.

The first cut met these failures, each fixed in the script:

- M2.d (Metal2 area) at six via pads in the foot, now each on a stub at least 0.56 um long.
- Gat.b (poly notch) at 36 places in the 2 um / 1 um inverters, where the thin bar between the
  gate contact's pad and the nearest finger left a notch. That poly is now filled to the pad's
  height.
- M1.b (Metal1 notch) at eight places in the address inverters, now joined at full pad height.
- The row first counted 1 of 16 words at ss and sf, because with 2 ns an address the previous
  row's RWL was still above 10% when the next address was judged (it needs 0.55 ns to fall
  there). Each address now has 2.5 ns, and the criterion is unchanged.

## Level shifter

`sram_ls` is drawn once, as the top will place it 36 times. Its eight transistors stand in four
columns, each an NMOS under a PMOS with vertical gates: the input inverter on VDDI, the two
halves of the cross-coupled core, and the output inverter. The input inverter's PMOS sits in a
well of its own on VDDI, and the core and output PMOS share a well on VDDO. The two wells are
1.8 um apart, which rule NW.b1 asks of wells on different nets. The VSS rail runs along the
bottom with three substrate ties, and each well has its own rail and ties along the top.

- IN reaches the input gate and XN1's gate on one poly line.
- INB runs to XN2's gate on Metal2, and OB to XP2's gate and the output inverter on Metal2.
- O runs on Metal1 from the core's right-hand drains to XP1's gate.
- Every gate is contacted on a stub to its right, so that no contact sits on the drain strip
  beside it.

`signoff run signoff/sram_ls.toml` after `make layout` ended SIGNOFF PASS: no DRC violation,
LVS matched, and the row below was met on the extracted netlist. `make rule-check` found no
LU.b or wide-line spacing violation.

| corner | IN to OUT, worst of four edges |
|---|---|
| tt | 0.216 ns |
| ss | 0.356 ns |
| ff | 0.148 ns |
| sf | 0.232 ns |
| fs | 0.249 ns |

The bench (`benches/ls_delay.sp`) runs one shifter from VDDL up to VDD and one from VDD down to
VDDL, each driven by a kit buffer on its input rail and loaded by a kit inverter and 5 fF. The
slow edge is a falling IN, which passes the input inverter and flips the core before the output
falls. The schematic gave 0.309 ns at ss, so the drawn wiring adds about 47 ps there.

The first layout failed two DRC rules, both fixed in the script:

- M1.c1 (Metal1 endcap enclosure of a contact) and M1.d (Metal1 area) at the poly contacts,
  whose Metal1 was only the contact's own. Each poly contact now has a 0.32 um x 0.30 um pad.
- Gat.a (poly width) at the corners where a gate line turns onto a stub, since the two
  rectangles met only at a point on the inner corner. Each line now runs over the full width of
  the stub it turns onto.

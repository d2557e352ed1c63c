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

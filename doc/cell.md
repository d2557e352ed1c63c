# Bit cell

The bit cell `sram9t_cell` is a 6T latch written through two NMOS access devices, with a separate read stack so that a read never disturbs the latch. The read stack is two NMOS devices gated by Q and QB on a shared footer gated by RWL. When Q is 1, N5 discharges RBLB, and when QB is 1, N6 discharges RBL.

| Port | Function |
|---|---|
| WBL, WBLB | write bit lines |
| WWL | write word line |
| RBL, RBLB | read bit lines, precharged high |
| RWL | read word line |
| VDD, VSS | array supply and ground |

## Device sizes

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| XP1, XP2 | pull-up | 0.15 | 0.30 |
| XN1, XN2 | pull-down | 0.30 | 0.13 |
| XN3, XN4 | write access | 0.30 | 0.13 |
| XN5, XN6 | read stack | 0.50 | 0.13 |
| XN7 | read footer | 1.00 | 0.13 |

Junction areas and perimeters follow the single-finger rule of the project (as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um)). The pull-ups were lengthened from 0.13 um to 0.30 um to keep write trip above 150 mV at the sf corner (see the notes below). The inverter trip point stays close to the middle of the supply (0.43 V at tt, 27 C, 0.9 V).

## The cell bench

`benches/cell.sp` holds one instance `xc` of the cell, and `sramchar.cell_post` turns the files it writes into the two figures `hold_snm_mv` and `wtv_mv`. Every analysis runs on the same instance, so in a mismatch run both half-cell curves and both write sides come from one draw of the nine devices.

### Hold SNM

The hold condition is RWL high, WWL low, and all four bit lines at VDD. ngspice accepts a bench element on an internal node of an instance (`xc.q`), so the loop is broken from outside and the cell file keeps its ports. Each storage node has a source behind a resistor. A 1e15 ohm resistor leaves the node to the latch and a 1 milliohm resistor forces it. The resistors are switched with `alter` between the two DC sweeps.

- `snm_q.dat`: Q forced from 0 to VDD in 1 mV steps, QB read. This is the transfer curve of the XP2/XN2 inverter, loaded by the off access device and the gate of XN6.
- `snm_qb.dat`: QB forced, Q read, the curve of the XP1/XN1 inverter.

The second curve is mirrored onto the axes of the first (V(Q) along x, V(QB) along y). In each lobe the largest square is found on lines of slope +1. Along such a line the gap between the curves, measured as a change of V(Q) + V(QB), is twice the side of the square that has its corners on the two curves. Both curves are linear between their points, so the widest gap is taken at the points of either curve and nothing is lost to a grid. The hold SNM is the smaller of the two lobes. If the cell is monostable, one lobe has no positive gap and the figure is zero or negative.

The post step fails when the forced node does not follow the sweep column. This is needed because a failed `dc` leaves the earlier plot current, and `wrdata` then writes the wrong curve without an error.

### Write trip

WWL is raised at 1 ns. From 1.6 ns to 3 ns one write bit line is pulled low, which sets a 1 on the side to be written. Both write bit lines then sit at VDD until 5 ns, and from 5 ns to 105 ns the write bit line of that side falls linearly to 0 V (9 mV/ns at 0.9 V, slow against the node time constants). The transient stores points from 5 ns only, every 0.1 ns. RWL is low during the write.

- `wtv_q.dat`: Q set to 1, WBL swept, WBLB at VDD.
- `wtv_qb.dat`: QB set to 1, WBLB swept, WBL at VDD. The bench switches sides with `alterparam side=1` and `reset`.

The write trip of a side is the WBL (or WBLB) level where Q and QB first cross after the start, interpolated between points. The post step fails the run when the written node is not at least half the swept line's start level above its partner at 5 ns, because a symmetric cell can sit at its metastable point. It also fails when the nodes never cross. The figure is the smaller of the two sides.

## Measurement package

`sramchar` is shared by the benches.

| Module | Contents |
|---|---|
| `wrdata` | reader for ngspice `wrdata` files, paired or single scale (`set wr_singlescale`), with or without names (`set wr_vecnames`) |
| `snm` | maximum-square SNM of a butterfly, both lobes |
| `wtv` | write trip of one side and the worse of two |
| `timing` | read split at the 50% point of SAE, access time |
| `cell_post` | post step of the cell bench |

The reader must be told how many vectors the file holds and whether it has a single scale, since four columns can be either two paired vectors or three vectors on one scale. A missing, empty, truncated or non-numeric file, a wrong column count, a non-finite value or differing scale columns raise `WrdataError`.

The split is V(line that should stay high) minus V(line that should fall) at the first rise of SAE through half its supply after a given start, so a wrong read gives a negative split. Access time runs from the 50% point of a TCLK rise to the moment the last Q bit comes within 10% of VDDL of its final level for good. The final level of a bit is its value at the end of the window (the end of the record by default).

The tests run with `python3 -m pytest -q tests` from the root. The butterfly cases are piecewise-linear inverters whose squares are worked out by hand in the test comments.

## Results

All figures are at VDD = 0.9 V on the schematic cell. The nominal runs were made with

    signoff sim signoff/sram16x16.toml cell --corner CORNER --samples 0 --at vdd=0.9 --at temp=0,85

and the mismatch runs (30 samples, mean minus 3 sigma) with

    signoff sim signoff/sram16x16.toml cell --corner CORNER --at vdd=0.9 --at temp=0,85

| Corner | Temp (C) | Hold SNM nominal (mV) | Write trip nominal (mV) | Hold SNM mean - 3 sigma (mV) | Write trip mean - 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 0 | 393.4 | 285.2 | 366.3 | 221.0 |
| tt | 85 | 365.0 | 328.6 | 334.8 | 265.5 |
| ss | 0 | 408.9 | 245.5 | 385.6 | 180.3 |
| ss | 85 | 387.7 | 286.8 | 360.9 | 222.9 |
| ff | 0 | 371.8 | 322.4 | 341.8 | 259.0 |
| ff | 85 | 340.4 | 366.7 | 308.0 | 303.8 |
| sf | 0 | 391.1 | 244.2 | 366.5 | 179.7 |
| sf | 85 | 372.4 | 286.3 | 345.6 | 222.9 |
| fs | 0 | 378.0 | 325.8 | 346.7 | 261.8 |
| fs | 85 | 347.5 | 369.6 | 314.5 | 306.6 |

The limit is 100 mV for both rows, and we aim for 150 mV. The worst cases are write trip at sf and ss, 0 C, and hold SNM at ff, 85 C. The spread of write trip is about 18 mV (one sigma) at every corner, against 5 to 8 mV for hold SNM.

Cell leakage was checked by hand with ngspice (not with the leak bench) at ff, 85 C, 1.32 V, with both word lines low, all bit lines at VDD and Q = 1. The sum of the VDD and bit-line currents is 3.0 nA, of which 1.7 nA flows from RBLB through XN5 and the off footer. With the 0.13 um pull-ups it was 3.5 nA.

## Notes on failures

- The second butterfly sweep first failed with `&top: no such variable`. The vector `top` belonged to the `op` plot, and after the first `dc` it was out of scope. The failed sweep left the first curve in place and `wrdata` wrote it into `snm_qb.dat`. The level is now copied into a shell variable with `set`, and the post step checks that the forced node follows the sweep.
- Write trip with the original 0.13 um pull-ups was 118.9 mV (mean - 3 sigma) at sf, 0 C, above the limit but short of 150 mV. The nominal value there rose from 186 mV to 224 mV with L = 0.2 um and to 244 mV with L = 0.3 um. With L = 0.3 um the sf, 0 C figure is 179.7 mV. Nominal hold SNM changed by at most 9 mV at any corner, and the largest drop was at ff, 85 C (349.4 mV to 340.4 mV).
- The first reader guessed the column layout from the column count, and a test showed that it accepted a file of two paired vectors as three vectors on one scale. The layout is now an argument.

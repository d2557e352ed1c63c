# Bench run times

Every bench is a single-threaded ngspice run (signoff sets one thread). The times below are
wall times of one run at one corner, read from the run folders (deck written to log closed),
on the 8-core build machine with other simulations running beside it, as noted.

| bench | corner and condition | netlist | time | load on the machine |
|---|---|---|---|---|
| cell | tt, 1.2 V, 27 C, no mismatch | final | 1.6 s | 3 other runs |
| sa_offset | ss, 0.9 V, 0 C, no mismatch | final | 7.3 s | 3 other runs |
| leak | ff, 1.32 V, 85 C | final | 14 s | 3 other runs |
| read | ss, slow mode, 0.9 V, 0 C | first-cut sequencer | 409 s | 2 other runs |
| power | tt, fast mode | first-cut sequencer | 764 s | 2 other runs |
| pattern | tt, fast mode | rebuilt sequencer | 2484 s | 2 other runs |
| pattern | tt, slow mode, 0.9 V | rebuilt sequencer | 3052 s | 2 other runs |

A whole-macro run costs about 25 ms for each Newton iteration of its 5,000 or so transistors
with the machine half loaded, and about 40 ms with every core busy. The march takes about 5.5
iterations at each of 30 to 45 time points a nanosecond. Three deck settings cut the time
points: a maximum step of 100 ps in place of the 10 ps print step (259 against 454 points over
the first 4 ns), reltol 1e-3 in place of 1e-4 (540 against 1290 points over 12 ns), and a sine
source for TCLK ahead of its kit buffer, which has no breakpoints (446 against 693 points over
16 ns). Backward Euler took 2.8 times as long,
and trapezoidal integration saved about 15%, which we left for later because gear is the
setting that kept the kit's devices out of "timestep too small".

## CI wall time

The CI run of commit e0e2782 ran eight simulations at once. Its single-threaded run times, from
the run folders of `signoff run`:

| bench | runs | time of one run |
|---|---|---|
| cell | 300 (30 samples, 5 corners, 2 temperatures) | 0.6 s mean, 1.5 s worst |
| sa_offset | 600 | 5.8 s mean, 7.8 s worst |
| leak | 1 (ff) | 17 s |
| read | 5 (ss in both modes at 0 and 85 C, tt) | 196 to 231 s |
| power | 1 (tt) | 650 s |
| pattern, fast mode | 5 corners | 1832 s (ss) to 2958 s (ff) |
| pattern, slow mode, 0.9 V | 5 corners | 2019 s (ss) to 3362 s (ff) |
| pattern, slow mode, 0.8 V | 5 corners | 1917 s (ss) to 3232 s (ff) |
| planted fault (pattern, tt, fast) | 1 | 1922 s, alone on the machine, read 384 bits |

`.ci/run` on a clean clone with an empty HOME took 8121 s (2 h 15 min) of wall time on 8 cores
and ended SIGNOFF OPEN, against an aim of 30 minutes. The fifteen pattern runs set it: each
takes 30 to 56 minutes on one core, so two rounds of them and the planted fault, which runs
after the corners, fill the time. The aim is missed by a factor of 4.5.

## KLU against Sparse

Both runs used the pattern deck at tt in fast mode with the first-cut sequencer, one with
`.option klu` and one with `.option sparse`, started together with one other simulation
beside them. Both were stopped by the bench's 40-minute limit at that time, so neither gave a
figure and the two results could not be compared. With the rebuilt sequencer the KLU run took
2484 s and read all 512 bits with a least split of 1211 mV. A Sparse run of that deck was
started and stopped after 472 s so that the CI run had every core, so no Sparse result exists
yet for the final netlist.

# Crossings of the ranges

`make crossings` (`benches/run_crossings.sh`) runs each block's shortest bench once at the
crossings of the specification's ranges, outside CI: the bit cell (`cell`), the sense
amplifier (`sa_offset`), the array's leakage (`leak`), the decoder with its level shifters and
buffers (`decode`) and the whole macro (`read`), each through `signoff sim` with the corner and
conditions below and two mismatch draws where a row has samples, then the level-shifter check
(`benches/checks/run_ls_check.sh`) at every corner. The figures below come from the run of
2026-12-26 on the circuits of commit 88c80c3: the cell, SA, leakage and decode runs started
before that commit's sequencer change, which they do not include, and the read runs were
started again by hand with the same commands after it, one `signoff sim` per crossing. The
level shifters have not changed since the run of 2026-12-25 on commit 25ee823, so their check
was not run again and its figures below are from that run.

| crossing | corner | conditions |
|---|---|---|
| slow and cold, fast mode's lowest VDD | ss | 0 C, VDD 1.08 V, fast mode |
| slow and cold, slow mode's lowest VDD | ss | 0 C, VDD 0.9 V, slow mode |
| slow and cold, 0.8 V | ss | 0 C, VDD 0.8 V, slow mode |
| fast and hot, low supply | ff | 85 C, VDD 0.9 V, slow mode |
| fast and hot, 0.8 V | ff | 85 C, VDD 0.8 V, slow mode |
| VDD under VDDL | tt | VDD 0.9 V, VDDL 1.32 V, slow mode, 0 and 85 C where the row names them |
| VDD over VDDL | tt | VDD 1.32 V, VDDL 1.08 V, fast mode, 0 and 85 C where the row names them |

## Results

| crossing | cell: hold SNM, write trip (mV) | SA offset, two draws (mV) | leakage per bit (nA) | decode words_ok | read access (ns), least split (mV) |
|---|---|---|---|---|---|
| ss, 0 C, 1.08 V | 468 to 476, 345 to 372 | -4.3, 11.2 | 0.0023 | 16 | 2.954, 466 |
| ss, 0 C, 0.9 V | 398 to 403, 227 to 255 | 5.7, 21.0 | 0.0011 | 16 | 4.609, 607 |
| ss, 0 C, 0.8 V | 352 to 356, 163 to 191 | 103.0, 105.6 | 0.0007 | 16 | 5.664, 123 |
| ff, 85 C, 0.9 V | 331 to 340, 349 to 375 | -4.2, 16.1 | 2.34 to 2.50 | 16 | 3.182, 872 |
| ff, 85 C, 0.8 V | 300 to 309, 284 to 310 | -6.6, 16.0 | 2.17 to 2.33 | 16 | 3.390, 731 |
| tt, VDD 0.9 V under VDDL 1.32 V | 356 to 390, 267 to 338 | -6.6 to 13.6 | 0.035 to 0.42 | 16 | 3.519 to 3.594, 716 |
| tt, VDD 1.32 V over VDDL 1.08 V | 470 to 517, 546 to 620 | -2.0 to 18.8 | 0.063 to 0.56 | 16 | 2.363 to 2.379, 1018 |

Cell figures are the two mismatch draws (and both temperatures at the tt crossings). Leakage is
the nominal run and both draws. The read figures are the nominal runs; the draws gave 2.951
and 2.966 ns at ss, 1.08 V, 3.405 and 3.409 ns at ff, 0.8 V, 3.187 and 3.190 ns at ff, 0.9 V,
3.576 and 3.579 ns with VDD under VDDL and 2.377 and 2.384 ns with VDD over VDDL. At ss, 0 C,
0.9 V and 0.8 V one draw each stopped in its operating point (below). Below 1 V the decode
bench gives each address twice the time and enables twice as wide, as slow mode does.

The level-shifter check (run of 2026-12-25) gave rise and fall times for all four supply pairs
at every corner. The slowest is the DOUT direction from 0.8 V up to 1.32 V at ss, 0 C: 460 ps
rising and 1019 ps falling, against 127 and 356 ps at tt. At 0.9 V and above every pair
switched within 102 ps rising and 329 ps falling.

## Blocks that stopped or missed a row

- SA offset at ss, 0 C, 0.8 V: 103 and 106 mV, where the latch does not regenerate from small
  splits within the slow mode's two counts of SAE. The least split of the read there is
  123 mV and that of the march at the same point 87 mV (design failure notes), under twice
  the offset, so a read at 0.8 V does not meet the specification's read rule even though
  every bit reads right. Since then the SA was resized and slow-mode SAE moved to count 2.5,
  and the rows `sa_offset_0v8` and `split_0v8` give 46.3 mV and 246.9 mV, 5.34 times over
  (CI run of commit d28e24b). These crossing runs were not taken again on those circuits.
- Read at ss, 0 C, 0.9 V and 0.8 V, one mismatch draw each: the operating point failed with
  "timestep too small" and the run ran no transient. The nominal runs and the other draws read
  every word. The failing nodes are bistable ones that reset has not yet set when the
  operating point is solved (the inverter after the sequencer's `count_0` flop at 0.9 V, an
  address level shifter's latch at 0.8 V). We tried three settings in copies of the read deck
  (`signoff sim signoff/sram16x16.toml read --corner ss --samples 2 -j 2 --at temp=0 --at
  vdd=0.9 --at speed=0`, and the same at 0.8 V), on the netlist of commit a0c80cf:

  | setting | 0.9 V | 0.8 V |
  |---|---|---|
  | `rshunt=1e12` | both draws run: 4.647 and 4.664 ns, nominal 4.609 ns as before | the other draw fails instead |
  | `itl1=1000 gminsteps=20` | not run | the nominal run and one draw fail |
  | Sparse in place of KLU | every run converges: 4.647 and 4.663 ns, 580 and 607 mV | every run converges: 5.876 and 6.113 ns, 56.9 mV in both draws |

  Sparse converges everywhere we tried it, and gives the same read access as KLU at ss, 0 C in
  fast mode and at tt (2.954 and 2.199 ns). Its least split differs by 45 to 52 mV from KLU's
  (511 against 466 mV at ss, 0 C, 1.08 V, and 846 against 898 mV at tt). A reference run at ss,
  0 C, 1.08 V with KLU, reltol 1e-4 and 20 ps steps gave 2.868 ns and 581 mV. At ss, 85 C, 0.9
  V, a read point of CI, its operating point alone took about 9 minutes of wall time, and we
  stopped the run after 18 minutes of CPU, against about 3 minutes with KLU, so the read deck
  keeps KLU and the failure stands in `signoff/pending`. The draws at 0.8 V show that mismatch
  in the whole macro halves the least split there (notes on the read margin at 0.8 V).

The run of 2026-12-25 on commit 25ee823 had three more: decode at ss, 0 C, 0.8 V gave one word
of 16 with the fast-mode enables, the read there gave the word before with a slow read of five
counts, and the read at tt, 0 C, VDD 1.32 V over VDDL 1.08 V stopped at 20.1 ns with "timestep
too small" on the sequencer's `write` flop. The decode bench now stretches its schedule below
1 V and a slow read takes six counts (design failure notes), and both pass. The third was not
traced; on the netlist of commit 88c80c3 the same point read every word.

## The control level shifter

`sram_ls_control`, new in the fourth release, was run with its kit buffer on 70 fF in a hand
deck (an input pulse from VDDL through `sg13g2_buf_2`), not through `make crossings`. It
switched both ways at every point below, including the crossing where its loads fight its
pull-downs hardest (sf, 0 C, VDDL 1.08 V under VDD 1.32 V):

| process, temp | VDDL / VDD (V) | rise (ns) | fall (ns) |
|---|---|---|---|
| ss, 0 C | 1.08 / 0.8 | 0.588 | 0.833 |
| ss, 0 C | 1.08 / 1.08 | 0.248 | 0.385 |
| tt, 27 C | 1.2 / 1.2 | 0.158 | 0.237 |
| sf, 0 C | 1.08 / 1.32 | 0.176 | 0.277 |
| sf, 0 C | 1.32 / 1.08 | 0.172 | 0.253 |
| ff, 85 C | 1.32 / 1.32 | 0.115 | 0.167 |
| fs, 85 C | 1.08 / 1.32 | 0.163 | 0.253 |

The rest of the crossings were not run again in this release, and the read bench's operating
point at ss, 0 C below 1 V with mismatch (above) was not retried.

# Crossings of the ranges

`make crossings` (`benches/run_crossings.sh`) runs each block's shortest bench once at the
crossings of the specification's ranges, outside CI: the bit cell (`cell`), the sense
amplifier (`sa_offset`), the array's leakage (`leak`), the decoder with its level shifters and
buffers (`decode`) and the whole macro (`read`), each through `signoff sim` with the corner and
conditions below and two mismatch draws where a row has samples, then the level-shifter check
(`benches/checks/run_ls_check.sh`) at every corner. The figures below come from the run of
2026-12-25 on commit 25ee823, whose circuits are those of commit 72de2bf.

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
| ss, 0 C, 1.08 V | 468 to 476, 345 to 372 | -4.3, 11.2 | 0.0023 | 16 | 2.955, 420 |
| ss, 0 C, 0.9 V | 398 to 403, 227 to 255 | 8.2, 21.0 | 0.0011 | 16 | 4.606, 729 |
| ss, 0 C, 0.8 V | 352 to 356, 163 to 191 | 106.9, 113.7 | 0.0007 | **1** | **reads the word before** |
| ff, 85 C, 0.9 V | 331 to 340, 349 to 375 | -4.2, 16.1 | 2.34 to 2.50 | 16 | 3.184, 866 |
| ff, 85 C, 0.8 V | 300 to 309, 284 to 310 | -4.1, 16.0 | 2.17 to 2.33 | 16 | 3.390, 738 |
| tt, VDD 0.9 V under VDDL 1.32 V | 356 to 390, 267 to 338 | -6.6 to 13.6 | 0.035 to 0.42 | 16 | 3.508 to 3.577, 832 |
| tt, VDD 1.32 V over VDDL 1.08 V | 470 to 517, 546 to 620 | -2.0 to 18.8 | 0.063 to 0.56 | 16 | 2.367 to 2.372, 996; **0 C stopped** |

Cell figures are the two mismatch draws (and both temperatures at the tt crossings). Leakage is
the nominal run and both draws. The read figures are the nominal runs; the draws gave
2.979 and 2.974 ns at ss, 1.08 V, 4.693 ns at ss, 0.9 V (the other draw's operating point
failed), 3.418 and 3.413 ns at ff, 0.8 V, and 2.376 and 2.372 ns with VDD over VDDL.

The level-shifter check (run at 19:16 the same day on the same circuits) gave rise and fall
times for all four supply pairs at every corner. The slowest is the DOUT direction from 0.8 V
up to 1.32 V at ss, 0 C: 460 ps rising and 1019 ps falling, against 127 and 356 ps at tt. At
0.9 V and above every pair switched within 102 ps rising and 329 ps falling.

## Blocks that stopped or missed a row

- Decode at ss, 0 C, 0.8 V: one word of 16. The bench gives the enables the fast-mode windows,
  and at this point the decoder and its `sg13g2_buf_4` take about 1.6 ns (the design failure
  note on the 0.8 V march has the transient), so word lines are late for their window and the
  last one is still high in the next. This is the cause of the 0.8 V march miss at ss; it stands
  in `signoff/pending`.
- Read at ss, 0 C, 0.8 V: Q comes after the bench's sample and each read gives the word before,
  as in the design failure notes. In `signoff/pending` with the 0.8 V stretch row.
- SA offset at ss, 0 C, 0.8 V: 107 and 114 mV, where the latch does not regenerate from small
  splits within the slow mode's two counts. No row runs the SA at 0.8 V; the 0.8 V march carries
  it.
- Read at tt, 0 C, VDD 1.32 V over VDDL 1.08 V: ngspice stopped at 20.1 ns with "timestep too
  small" on the sequencer's `write` flop. The same point at 85 C and 27 C read every word. Not
  yet traced to a circuit cause; it stands in `signoff/pending`.
- Read at ss, 0 C, 0.9 V, one mismatch draw: its operating point failed and it ran no
  transient. The nominal run and the other draw read every word.

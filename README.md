# sram16x16

A 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built around the
read-decoupled 9T bit cell. A 6T latch is written through its own word line, and a
differential read stack (two pull-downs gated by Q and QB on a footer driven by the read word
line) reads it without disturbing it, so the cell's read margin is its hold margin. One word
sits on each row, so there is no column mux and no half-selected cell. A StrongARM latch per
column senses the read bit lines. A small sequencer on the 1.2 V logic rail counts a 1 GHz
timing clock to place precharge, word lines and sense enable, and the SPEED pin selects fast
mode (VDD 1.08 to 1.32 V) or slow mode (VDD 0.9 to 1.0 V) for the macro rail. A fast access
takes three TCLK counts; in slow mode a write takes four and a read six. The read and write
bit-line pairs have their own precharge controls, so each pair stays precharged through the
other kind of access, and the read bench reads solid words (0x0000 and 0xFFFF) as well as
the checkerboard. Every block is
transistor-level on sg13_lv devices, and the sequencer is synthesised onto the kit's standard
cells and simulated as transistors too. The bit-cell array and every periphery block are drawn
(`layout/`), and each drawn block passes its own sign-off. Every whole-macro bench loads the
array's extraction, while the periphery blocks are still simulated there as schematics with
estimates for their routing and long nets. The sequencer also goes through
the kit's OpenROAD flow, and one march runs on the routed sequencer with its extracted wire
loads. A real-number SystemVerilog model (`rtl/model/`) builds each read from block delays
measured at tt and the sequencer's RTL, and is compared with the extracted read. The
datasheet is `doc/datasheet.md`.

## Block diagram

```
                VDDL (logic rail)                 |                 VDD (macro rail)
                                                  |
 TCLK RST_N EN WE SPEED A[3:0] D[15:0]            |
        |                                         |
   sram_seq (kit cells) --RPRE_N WPRE_N WDEN----> sram_ls_control x6 --> kit buffers --> sram_precharge x16
        |               --WWL_EN RWL_EN SAE-----> |                                       sram_wdrv x16
        |               --AQ DQ-----------------> sram_ls x20                             sram_decoder (WWL, RWL)
       RDY                                        |                                       sram_array 16 x 16 9T
 Q[15:0] <-- sg13g2_buf_2 x16 <-- sram_ls x16 <-- DOUT <-- sram_sa x16 <-- RBL, RBLB
```

| pin | direction | rail | function |
|---|---|---|---|
| TCLK | in | VDDL | 1 GHz timing clock |
| RST_N | in | VDDL | asynchronous reset, low: idle with precharge on |
| EN, WE | in | VDDL | request and its kind (1 write), taken at a TCLK rise where RDY = 1 |
| SPEED | in | VDDL | 1 fast mode, 0 slow mode, taken with the request |
| A[3:0], D[15:0] | in | VDDL | word address and write data, taken with the request |
| Q[15:0] | out | VDDL | read data, held until the next read ends |
| RDY | out | VDDL | 1 when idle |
| VDD, VDDL, VSS | supply | | macro rail, logic rail, ground |

## Blocks

| block | drawn | own configuration | in the macro's benches |
|---|---|---|---|
| `sram_array` (16 x 16 `sram9t_cell`) | yes | `signoff/sram_array.toml`, SIGNOFF PASS | extracted |
| `sram_precharge` | yes, 3.69 x 6.38 um | `signoff/sram_precharge.toml`, SIGNOFF PASS | schematic |
| `sram_sa` | yes, matched, 3.69 x 52.77 um | `signoff/sram_sa.toml`, SIGNOFF PASS, planted fault caught | schematic |
| `sram_wdrv` | yes, 3.69 x 10.33 um | `signoff/sram_wdrv.toml`, SIGNOFF PASS | schematic |
| `sram_decoder` | yes, 20.60 x 84.31 um | `signoff/sram_decoder.toml`, SIGNOFF PASS | schematic |
| `sram_ls` | yes, 9.40 x 7.60 um | `signoff/sram_ls.toml`, SIGNOFF PASS | schematic |
| `sram_ls_control`, kit buffers, `sram_periphery_wires` | no | | schematic and estimates |
| `sram_seq` | by the kit's OpenROAD flow | rows of `signoff/sram16x16.toml` | transistors of its synthesised cells (one march on the routed netlist) |

The verdicts are those of the CI run of commit d28e24b; each block's size, row and figures are
in the layout notes. The column blocks
stand at the array's pitch, the precharge and the SA on its top edge, the write drivers on its
bottom edge, and the decoder on its left, and `make stack-drc` places them so and runs the kit's
DRC deck on their joins. Until the blocks get their layout keys in `signoff/sram16x16.toml`, the
nets between blocks and inside the periphery keep the estimates of `sram_periphery_wires`
(`signoff/pending`).

## Results

The figures come from the CI run of commit d28e24b (`.ci/run` on a clean clone with an
empty HOME, 8 cores), whose march, read and mode decks integrate with trap, and from the runs of
`make march` and `make read-checks` named in the rows. The CI run took 5483 s (91.4 minutes) on the 8-core machine (`nproc` 8), inside the 95-minute budget and the 120 minutes at which a CI run is stopped. It ended
SIGNOFF PASS on the array and the five drawn blocks and SIGNOFF OPEN on the macro, where the one
row missed, the supply current on the routed sequencer, stands in `signoff/pending`. Every
whole-macro bench loads the extracted array (capacitance only) with the schematic periphery and
its wire estimates, and every kit cell extracted from the kit's own layout. Every whole-macro
figure is taken with TCLK high 0.5 ns. A figure is the worst over the corners and points that
the row names. Commit hashes in the documents that this history lacks name runs on an earlier
line of the same work, which landed as commit b634a3a with the circuits of that line's last
commit.

| row | limit | worst | where | status |
|---|---|---|---|---|
| read access, fast mode, 1.08 V, ss, 0 and 85 C | 5 ns | 2.990 ns | ss, 0 C | met (3.0 ns target met) |
| read access, slow mode, 0.9 V, ss, 0 and 85 C | 12 ns | 5.118 ns | ss, 0 C | met |
| least split at SAE, read runs, fast / slow, checkerboard and solid words | 0 mV | 517.4 / 714.4 mV | ss, 85 C / ss, 0 C | met |
| lower read line under VDD as RWL rises, read runs | 10 mV (target at ss, 0 C, 1.08 V) | 0 mV at 0 C and 3.8 mV at 85 C in fast mode, 9.8 mV at 0.9 V (85 C), 18.2 mV at 0.8 V, 0 C (`make read-checks`, commit 2642838) | ss | met at 1.08 V |
| hold SNM, 0.9 V, mean - 3 sigma | 100 mV | 308.0 mV | ff, 85 C | met |
| write trip, 0.9 V, mean - 3 sigma | 100 mV | 179.7 mV | sf, 0 C | met |
| leakage per bit, ff, 1.32 V, 85 C | 10 nA | 3.05 nA | ff, 85 C | met |
| supply current, tt, 1.2 V, 100 MHz write and read, one word, synthesised sequencer with no wire load | 0.5 mA | 0.4973 mA (VDD 0.2020, VDDL 0.2952; gear) | tt | met (0.45 mA target missed) |
| supply current, the same with the routed sequencer's wire loads and a new word at each write-read pair (own row) | 0.5 mA | 0.5542 mA (VDD 0.2114, VDDL 0.3428; gear) | tt | missed, pending |
| march, fast mode, tt, ss and ff | 512 bits | 512 bits, least split 659.0 mV | least split at ss | met |
| march, slow mode, 0.9 V, tt, ss and ff | 512 bits | 512 bits, least split 861.9 mV | least split at ss | met |
| march, slow mode, 0.8 V, tt, ss and ff (stretch) | 512 bits | 512 bits, least split 246.9 mV | least split at ss | met |
| march in the three modes at sf and fs (`make march`, commit eaf65e7) | 512 bits | 512 bits in each of the six; least split 751.0, 888.4 and 615.4 mV at sf and 1132.2, 875.2 and 753.1 mV at fs (fast, 0.9 V, 0.8 V) | | met |
| march on the routed sequencer, tt | 512 bits | 512 bits | tt | met |
| mode change, ss and sf, 0 C | 512 bits | 512 bits | ss and sf | met |
| SA offset, corner supply, mean +- 3 sigma | +-450 mV | 58.3 mV | ff, 85 C | met |
| SA offset, 0.9 V, mean +- 3 sigma | +-450 mV | -48.1 mV | ff, 85 C | met |
| SA offset, 0.8 V, mean +- 3 sigma (stretch) | +-450 mV | 46.3 mV | ss, 0 C | met |
| read rule, split over offset, fast / slow (goals) | 2 | 8.87 / 14.85 | | met |
| read rule at 0.8 V, TCLK high 0.5 ns: march split over SA offset (goal, recorded); solid words over the same offset (`make read-checks`, commit 2642838). With TCLK high 0.55 ns the solid words split 246.2 mV at 0.8 V (datasheet, pin timing) | | 5.34; 5.55 | ss | recorded |
| read access at tt, fast mode (stretch) | 3 ns | 2.269 ns | tt | met (2.2 ns target missed) |
| SA kickback, tt (`make read-checks`, commit 2642838) | 200 mV | 143.8 mV | tt | met |
| DOUT to Q, tt | 0.4 ns | 0.244 ns | tt | met |
| model read access against the transistors, tt | 15% | 1.13%, worse of both modes (slow mode 0.94%) | tt | met |
| sequencer bench, reset test, flow and slack | 0 failures, 512 bits, 0 unknown, 0 violations, 0 ns | 0, 5216 bits, 0, 0, setup 0.000 / hold 0.012 ns | | met |
| supply current on the routed sequencer, 0.45 mA, access target at tt, CI against its 30-minute aim, the macro on the drawn blocks, the crossing runs on the present circuits | | | | pending (`signoff/pending`) |

The three planted faults of the macro were each caught in the same run (208 s for the three):
`predecoder_same_bit` by `decode_tt`, `data_gate_without_ready` by the sequencer bench and
`ls_latch_pmos_long` by `q_delay_tt`. The array's `rbl_contact_missing` was caught by LVS in
`signoff/sram_array.toml`, and the SA's `sa_pair_finger_missing` by its LVS in
`signoff/sram_sa.toml`.

## Use

Two commands do all the set-up. The first runs the march (checkerboard written upward, read
and its inverse written upward, read downward: 64 accesses, 512 bits) in fast mode, in slow
mode at 0.9 V and at the 0.8 V stretch point, at the typical corner and at the two crossed-rail
corners sf (VDD 1.08 V under VDDL 1.32 V, 0 C) and fs (VDD 1.32 V over VDDL 1.08 V, 85 C), nine
marches in all. CI runs the marches at tt, ss and ff through the locked rows; sf and fs, which
exercise both directions of level shifting, run here. The second installs the Python packages
that the tests import, builds the sequencer, runs its logic bench in Icarus and passes the
Python tests.

    make march
    make test

`make march` builds the sequencer and the array's layout, then runs the nine marches, each a
`signoff sim` of the `pattern` bench on one core, at most one a core and the longest first, with
its run folder and log in `build/march/`. `python3 benches/run_march.py NAME...` runs some of
them (`fast_tt`, `slow_0v9_tt`, `slow_0v8_tt` and the same with `_sf` and `_fs`).

`make march` was run on a clean clone of commit eaf65e7 with an empty HOME on the 8-core machine
(`nproc` 8), beside up to six hand runs of the read bench (`make read-checks` and the TCLK duty
runs of the datasheet) in its first 8 minutes and from its 31st minute to its end. It took 3042 s, building the
sequencer and the layout included, and printed `march PASS` with 512 of 512 bits in each of the
nine marches, in 18,980 s of CPU. The CPU times below pace the progress lines. `make test`
passed 188 tests in the CI run named under Results.

Every 30 seconds the command prints one line a march, with the time since the start and the
march's state:

| state | meaning |
|---|---|
| waiting for a core | every core has a march; this one starts when one ends |
| netlisting and extraction | `signoff sim` writes the netlists and extracts the array, before ngspice starts |
| simulating | ngspice runs the deck; the line gives its CPU time and the simulated time reached, of the march's length (200 ns fast, 328 ns slow) |
| post-step | ngspice has ended and `sramchar.macro_post` reads its record |
| finished | `signoff sim` has ended |

ngspice writes nothing to the run folder while the transient runs, because the kit's `.spiceinit`
sets `norefvalue` and the deck writes its record only at the end. The simulated time on a
progress line is therefore estimated, as the march's length times ngspice's CPU time so far over
the CPU time of the same march in the run above. It stays under the full length until ngspice
ends.

At the end the command prints one line a march and one for all, and exits non-zero unless
every march passes. The lines of that run were:

    fast mode, tt, 1.2 V   PASS  bits 512 of 512  least split 994.3 mV  CPU 1566 s
    slow mode, tt, 0.9 V   PASS  bits 512 of 512  least split 885.5 mV  CPU 2334 s
    slow mode, tt, 0.8 V   PASS  bits 512 of 512  least split 709.7 mV  CPU 2345 s
    fast mode, sf, 1.08 V  PASS  bits 512 of 512  least split 751.0 mV  CPU 1694 s
    slow mode, sf, 0.9 V   PASS  bits 512 of 512  least split 888.4 mV  CPU 2755 s
    slow mode, sf, 0.8 V   PASS  bits 512 of 512  least split 615.4 mV  CPU 2620 s
    fast mode, fs, 1.32 V  PASS  bits 512 of 512  least split 1132.2 mV  CPU 1400 s
    slow mode, fs, 0.9 V   PASS  bits 512 of 512  least split 875.2 mV  CPU 2141 s
    slow mode, fs, 0.8 V   PASS  bits 512 of 512  least split 753.1 mV  CPU 2125 s
    march PASS: 9 of 9 marches pass, bits 4608 of 4608, least split 615.4 mV, CPU 18980 s, wall 50.6 min

| field | meaning |
|---|---|
| PASS or FAIL | PASS when the march read all 512 bits right. FAIL for fewer bits, for a figure that is missing or can't be read, or when `signoff sim` exits non-zero |
| bits | `bits_ok`, the bits read right (of 512 a march, 4608 in all) |
| least split | `split_min_mv`, the least split of the read bit-line pair at SAE over every bit of every read |
| CPU | CPU time of the march's `signoff sim` and all it ran: netlisting, extraction, ngspice and the post-step |
| wall | time from the start of the marches to the end of the last |

The figures are those that our own post-step printed to `post.log` in each run folder. The
command judges nothing else, and the rows of the specification are judged by `signoff run`
alone.

`make test` first checks that python3 can import NumPy, pytest and the `klayout` module, and
installs the three with `python3 -m pip` when it can't. It stops when pip fails or the modules
still can't be imported after it. pip refuses an externally managed python3 (Debian's own), so
with one the command stops and names a virtual environment to use instead
(`python3 -m venv build/venv && . build/venv/bin/activate && make test`), active so that the
benches' post scripts, which `make march` runs as `python3`, find the packages too. `.ci/run`
installs through the same step (`make python-packages`); with an externally managed python3
it first makes that virtual environment itself and puts it first on PATH. pytest's exit for no tests collected
fails the command like any other.

`make signoff` runs the macro's sign-off, as CI does (`.ci/run`). `make read-checks` runs two
checks that CI leaves out: the read bench at ss, 0 C in slow mode at the 0.8 V stretch point,
whose solid words give the least split there (at least 0 mV), and the SA's kickback onto the
read bit line that should stay high, at tt, 1.2 V (at most 200 mV). It prints each figure
beside its bound and exits non-zero when a run fails, a figure is missing or one is outside its
bound. On a clean clone of commit 2642838, beside the march run, it
printed PASS for both, a split of 256.53 mV at 0.8 V and a kickback of 143.77 mV, in 448 s. The
first run, on commit 74385ef, read the same figures but failed, because `signoff sim` of the read
bench judged that bench's rows at the forced point and exited 1; the 0.8 V deck now runs as the
bench `read_0v8`, which no row takes. `make layout` draws the array
and the periphery blocks in Magic (build/layout/), `make rule-check` runs our own substrate-tie
and wide-line spacing checks on each, `make stack-drc` checks the joins of the placed blocks,
`make layout-png` redraws the layout plots, and `make crossings`
runs each block's shortest bench at the crossings of the ranges, outside CI (see the crossing
notes in `doc/`). `make seq-sim` runs the sequencer's self-checking bench and reset test on the
real-number model, `make seq-routed` takes the sequencer through the kit's OpenROAD flow and
writes the routed netlist with its wire loads, and `make seq-tb-routed` runs the logic bench on
it. `python3 doc/make_plots.py` redraws the datasheet's plots from run folders (it needs
matplotlib, which the sign-off does not).

The project needs the sign-off command `signoff`, which judges every figure against the
specification's limits. Its last line gives the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The project also
needs ngspice, Yosys (with `read_slang`), OpenSTA (`sta`), OpenROAD with the flow scripts under
`$FLOW_HOME` (default /opt/orfs/flow), Icarus Verilog, Magic, KLayout and Python 3 with NumPy,
pytest and the `klayout` module, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file; the array, decoder, wire loads and top are written by the `gen_*.py` script beside each |
| `rtl/` | the sequencer, its synthesis and SPICE conversion, STA script and make rules |
| `rtl/model/` | the real-number SystemVerilog model of the macro |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints, clock tree and routing scripts |
| `layout/` | the Magic scripts of the array and the periphery blocks, the floorplan placement, our own rule checks and their make rules |
| `benches/` | ngspice decks (whole-macro decks written by `gen_decks.py`), and `tb/` for the sequencer's logic bench |
| `sramchar/` | measurement code: SNM, write trip, split, access time, the march |
| `tests/` | pytest, `cases/` for our own inputs, `faults/` for planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet and its plots (`make_plots.py`), design notes, the review table, failure notes, bench times, crossings, power, delay and layout notes |

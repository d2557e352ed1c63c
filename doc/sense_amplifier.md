# Sense amplifier and level shifter

## Sense amplifier (sram_sa)

Every column has one `sram_sa` on VDD. It is a StrongARM latch with an NMOS input pair on the
read bit lines, followed by two inverters and a set-reset latch that holds DOUT after SAE falls.

| Port | Direction | Function |
|---|---|---|
| RBL, RBLB | in | read bit lines, precharged to VDD |
| SAE | in | sense enable, active high, on VDD |
| DOUT | out | 1 when RBL stays above RBLB (the cell holds Q = 0) |
| VDD, VSS | supply | |

While SAE is low, four PMOS devices hold the latch outputs (SETB, RSTB) and the drains of the
input pair (INTL, INTR) at VDD and the tail is off, so the amplifier draws no static current.
When SAE rises, the side whose input is higher discharges first. If RBL wins, SETB falls, SET
rises and pulls DOUTB low, and the keeper drives DOUT high. If RBLB wins, RST rises and pulls
DOUT low directly. After SAE falls, SET and RST return low and the keeper holds DOUT.

In the macro, SAE and the read precharge control RPRE_N come from the sequencer on VDDL through
an `sram_ls_control` and a kit buffer on VDD (`sg13g2_buf_8` for SAE, `sg13g2_buf_4` for RPRE_N)
that drives all 16 columns and the control-net wire.
RPRE_N falls on the same sequencer edge as SAE, so the lines float for the whole decision and
the precharge restores them only once SAE is low.

| Read window, counts from the accepting edge | fast mode | slow mode (VDD under 1 V) |
|---|---|---|
| RPRE_N high | 0 to 2 | 0 to 4.5 |
| RWL_EN high | 0.5 to 1 | 0.5 to 2.5 |
| SAE high | 1 to 2 | 2.5 to 4.5 |
| next access accepted | 3 | 6 |

| Device | W / L (um) | Reason |
|---|---|---|
| XN1, XN2 input pair | 2 / 0.18 | 0.36 um2; its channel charge sets the kickback onto the lines |
| XN0 tail | 4 / 0.13 | twice the pair, so the SAE edge sets the start of the decision |
| XN3, XN4 latch NMOS | 3 / 0.26 | 0.78 um2; the largest mismatch share at 2 / 0.13 |
| XP3, XP4 latch PMOS | 2 / 0.13 | restore the winning side to VDD |
| XP1, XP2, XP5, XP6 reset | 0.5 / 0.13 | reset within the SAE low time |
| XP7, XP8 / XN5, XN6 output inverters | 1.2 / 0.13 and 0.6 / 0.13 | isolate SETB and RSTB; 2 / 1 um won back part of the larger latch's delay but cost 4.7 uA of the supply current row |
| XN7, XN9 set and reset pull-downs | 2.4 / 0.13 | beat the keeper at 0.8 V |
| XP10, XP12 / XN8, XN10 keeper | 0.5 / 0.13 and 0.3 / 0.13 | XP10 is also the pull-up of DOUT into the level shifter, and a narrow one shortens the fight with XN7 and XN9 |

Only gates that are either off or in the same state during reset hang on SETB and RSTB. The
output latch is therefore isolated from them by the two inverters (design notes below).

## Level shifters (sram_ls, sram_ls_control)

`sram_ls` is a cross-coupled PMOS level shifter. An inverter on VDDI makes the complement of IN, two NMOS pull-downs drive the cross-coupled PMOS loads on VDDO, and an output inverter on VDDO makes OUT follow IN. One cell serves both directions (VDD to VDDL for DOUT, VDDL to VDD for the sequencer's controls).

| Port | Function |
|---|---|
| IN | input on VDDI |
| OUT | output on VDDO, same polarity as IN |
| VDDI, VDDO, VSS | supplies |

| Device | W / L (um) |
|---|---|
| XP0 / XN0 input inverter | 0.6 / 0.13 and 0.4 / 0.13 |
| XN1, XN2 pull-downs | 1.2 / 0.13 |
| XP1, XP2 cross-coupled loads | 0.3 / 0.13 |
| XP3 / XN3 output inverter | 1 / 0.13 and 0.5 / 0.13 |

The pull-downs are four times the width of the loads, so they win with the input at 0.8 V against a 1.32 V output at sf and 0 C (weak NMOS, strong PMOS). No path conducts once the cell has switched, so only leakage is drawn.

The six controls that reach the array (RPRE_N, WPRE_N, WDEN, WWL_EN, RWL_EN, SAE) pass
`sram_ls_control`, the same circuit with 1.6 um pull-downs, 1.2 um loads and a 1.2 / 0.8 um
output inverter. Its input always comes from VDDL, at 1.08 V or more, so the pull-downs need no
margin against a 0.8 V gate, and the stronger loads bring a falling output close to a rising one.
With its kit buffer on 70 fF the path gives 0.59 ns rise and 0.83 ns fall at ss, 0 C, 0.8 V
against 0.61 and 1.26 ns through `sram_ls`, and 0.18 and 0.28 ns at sf, 0 C with VDDL 1.08 V and
VDD 1.32 V, the crossing where the loads fight hardest (hand deck of the path, design failure
notes, "Precharge windows swallowed on the control path").

## Drawn sense amplifier

The amplifier is drawn for matching (layout notes, "Sense amplifier"): the input pair, the
latch NMOS and the latch PMOS are each a cross quad of folded fingers with dummies at both ends
of every row, and RBL and RBLB reach the pair as mirror images. Its own configuration,
`signoff/sram_sa.toml`, takes the offset on the amplifier alone at tt, 1.2 V, over 30 mismatch
samples, with the lines held from tri-state kit buffers and floating a quarter count before SAE,
so kickback is in the figure:

| netlist | mean | sigma | mean +- 3 sigma |
|---|---|---|---|
| schematic | -1.41 mV | 16.01 mV | -49.4 / +46.6 mV |
| extracted (CI run of commit d28e24b) | -4.18 mV | 15.68 mV | -51.2 / +42.9 mV |

Both runs use the sign-off's fixed seeds, but the extracted netlist has one instance a finger, so
the same seed draws other values there, and the two lines agree as statistics rather than sample
by sample. Without mismatch the offset is 0.5 mV on the schematic and -2.4 mV extracted. The
first drawing, with the pair as one ABBA row, gave a mean of +58 mV, because INTL had two end
strips of the shared diffusion against INTR's one (layout notes). The macro's offset rows
(`sa_offset_*`) still simulate the schematic, since the drawn blocks are not yet extracted in
`signoff/sram16x16.toml` (`signoff/pending`, `macro_on_drawn_blocks`).

## Benches

### sa_offset

One `sram_sa` sits on floating read bit lines, with DOUT into an `sram_ls` on VDDL and a kit
inverter. SAE and RPRE_N each come from a source on VDDL through an `sg13g2_buf_1` (the
sequencer's output drive), an `sram_ls_control` and a kit buffer on VDD (`sg13g2_buf_8` for SAE,
`sg13g2_buf_4` for RPRE_N, as in the top netlist), in the read windows
above, with the mode taken from VDD as in the sequencer. The write pair's WPRE_N is held low,
as in a read. The other 15 columns load each control net with a capacitor (15 times 3.5 fF on
RPRE_N and 15 times 12.2 fF on SAE, the charge that one column draws over a full swing at tt,
1.2 V, from the hand check `benches/checks/run_sa_loads.sh`) plus the 9 fF wire estimate. At
ss, 0 C, 0.9 V the same check gives 3.1 and 11.2 fF, and at ff, 85 C, 1.32 V 3.7 and 12.8 fF.

Each read line carries 16.5 fF of wire (the extracted array and the periphery estimate), the
read pair of `sram_precharge` and 7.3 fF for its 16 cells. The cells hold their state with
both word lines low and reach the lines only through the drains of their read stacks, and 7.3 fF
is the charge that 16 schematic cells of a checkerboard draw over the first 0.4 V of a line's
fall (the same hand check: 7.2 fF at tt, 1.2 V, 7.6 fF at ss, 0 C, 0.9 V, 7.4 fF at ff, 85 C,
1.32 V). Their leakage is 13 nA a line at ff, 85 C, 1.32 V and the same on both lines.

The split is stepped onto the lines through 2 fF a quarter count before SAE, while the read
precharge is off, so the kickback of the amplifier is inside the figure. The decision is read
at the next accepting edge (count 3 or 6), after SAE and RPRE_N have fallen, so the output
latch must hold it while the lines are restored. DOUT starts at 0 in every decision. Seven
decisions of a successive-approximation search (64 mV first step, halved each time) give the
signed split RBL - RBLB at SAE at which DOUT turns to 1 (`offset_mv`), as the mean of the
nearest splits seen on either side. The netlist is expanded once and the search only changes
the gains of the two split sources, so the mismatch draw stays the same for every decision.

The kit draws mismatch per device in netlist order, so the amplifier is the first instance in
the deck. Its draws then do not depend on the rest of the bench.

### sa_kick

The same windows, loads and control path, with a split of either sign stepped through 2 fF at
17 times 300 mV (300 mV is the least split of a solid word at 0.8 V). What reaches the lines
depends on their gate load, 315 mV with the old sizes and 343 mV after the resize. `kick_mv` is the largest fall of the line that
stays high from its level as SAE starts (10% of VDD) over the SAE window, `split_mv` the split
as SAE starts, `charge_fc` the charge that one read draws from VDD from its accepting edge to
the next (the amplifier, its SAE pin while SAE rises and the read pair's precharge) and
`wrong_reads` the reads that ended on the wrong value. The amplifier and the precharge have
VDD sources of their own for the charge.

### Mismatch shares

`python3 benches/sa_share.py [GROUP ...] [--corner ss] [--at vdd=0.9 --at temp=0]` copies the
tree under `build/share/GROUP`, turns mismatch off (`mm_ok=0`) on every device of our cells
outside the group, and runs `sa_offset` with 30 samples. The kit draws mismatch only for
devices with `mm_ok=1`, so each frozen device is followed by a device of the same size with
all four terminals on its bulk, which takes the same draws. Every device of the group thus has
the draw that it has in the full run, sample by sample. The kit buffers of the control path
keep their mismatch in every group. The `bench` group (our precharge and level shifters alone)
shows that they and the rest of the bench add 0.2 mV. It runs outside CI.

## Measured figures

Every figure below names its run. Commit 6b056be is the new bench with the old amplifier,
commit 79145cb the resized amplifier. Runs named `build/prof/...` are hand runs of the committed
decks, or of the variants named with them, on the headers that `signoff sim` writes (same
models, corner, seed and cells), at most three at a time.

### Mismatch shares at ss, 0 C, 0.9 V

`python3 benches/sa_share.py --out build/share_base` on commit 6b056be (old sizes, split stepped
at count 0.5), 30 samples each:

| group with mismatch | devices | mean (mV) | sigma (mV) |
|---|---|---|---|
| all | every device | -2.2 | 23.2 |
| input pair | XN1, XN2 (4 / 0.18) | 1.5 | 8.3 |
| latch NMOS | XN3, XN4 (2 / 0.13) | -1.2 | 22.0 |
| latch PMOS | XP3, XP4 (2 / 0.13) | 3.0 | 1.6 |
| reset | XP1, XP2, XP5, XP6 | 3.3 | 0.9 |
| output stage | XP7, XP8, XN5, XN6, XN7, XN9, keeper | 3.5 | 0.9 |
| tail | XN0 | 3.7 | 0.0 |
| bench | precharge and level shifters, no amplifier device | 3.6 | 0.2 |

The shares add up in variance (23.6 mV against 23.2 mV). The latch NMOS carry 90% of the
variance. Their threshold difference competes directly with the difference that the input pair
has built on INTL and INTR when they turn on, and with a third of the pair's area they are the
worst-matched devices in that race. The pair itself gives 8.3 mV, 1.3 times its Pelgrom figure
(6.5 mV). The sizes above follow from this: the latch NMOS get three times the area, the pair
gives up half of its area to cut the kickback, and the output inverters, whose mismatch does
not matter, are widened to keep the decision time.

After the resize, `python3 benches/sa_share.py input latch_nmos latch_pmos --out build/share_fin`
on commit 79145cb, with the full run from `build/fin_ss_low`:

| group with mismatch | devices | mean (mV) | sigma (mV) |
|---|---|---|---|
| all | every device | -3.2 | 13.8 |
| input pair | XN1, XN2 (2 / 0.18) | -2.0 | 11.6 |
| latch NMOS | XN3, XN4 (3 / 0.26) | -1.5 | 8.6 |
| latch PMOS | XP3, XP4 (2 / 0.13) | -0.1 | 1.5 |

The input pair is now the largest share, and the latch NMOS the second. The other groups were
not run again.

### Offset rows

After the resize (commit 79145cb), 30 samples a point, from

    signoff sim signoff/sram16x16.toml sa_offset --corner ss --at vdd=0.8,0.9 --at temp=0,85 -j 3 --out build/fin_ss_low
    signoff sim signoff/sram16x16.toml sa_offset --corner ss --at temp=0,85 -j 3 --out build/fin_ss_corner
    signoff sim signoff/sram16x16.toml sa_offset --corner tt --at vdd=0.8,0.9,1.2 --at temp=0,85 -j 3 --out build/fin_tt
    signoff sim signoff/sram16x16.toml sa_offset --corner C --at vdd=0.8 --at temp=0,85 -j 3 --out build/fin_C_08

with C each of sf, fs and ff in the last command:

| corner | temp (C) | VDD (V) | row | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|---|---|---|---|
| ss | 0 | 1.08 | sa_offset_fast | -2.6 | 14.5 | -46.3 | 41.0 |
| ss | 85 | 1.08 | sa_offset_fast | -2.2 | 14.9 | -46.7 | 42.4 |
| tt | 0 | 1.2 | sa_offset_fast | -1.8 | 15.2 | -47.4 | 43.9 |
| tt | 85 | 1.2 | sa_offset_fast | -1.3 | 15.9 | -49.0 | 46.3 |
| ss | 0 | 0.9 | sa_offset_slow | -3.2 | 13.8 | -44.7 | 38.3 |
| ss | 85 | 0.9 | sa_offset_slow | -3.1 | 14.2 | -45.7 | 39.4 |
| tt | 0 | 0.9 | sa_offset_slow | -3.1 | 14.3 | -46.0 | 39.9 |
| tt | 85 | 0.9 | sa_offset_slow | -2.9 | 14.2 | -45.4 | 39.6 |
| ss | 0 | 0.8 | sa_offset_0v8 | 3.8 | 13.2 | -35.9 | 43.4 |
| ss | 85 | 0.8 | sa_offset_0v8 | -3.4 | 13.4 | -43.6 | 36.8 |
| tt | 0 | 0.8 | sa_offset_0v8 | -3.6 | 13.9 | -45.1 | 38.0 |
| tt | 85 | 0.8 | sa_offset_0v8 | -3.0 | 13.9 | -44.9 | 38.8 |
| sf | 0 | 0.8 | sa_offset_0v8 | -3.6 | 13.7 | -44.7 | 37.5 |
| sf | 85 | 0.8 | sa_offset_0v8 | -3.0 | 14.1 | -45.3 | 39.4 |
| fs | 0 | 0.8 | sa_offset_0v8 | -3.4 | 13.9 | -45.2 | 38.4 |
| fs | 85 | 0.8 | sa_offset_0v8 | -3.1 | 14.2 | -45.6 | 39.4 |
| ff | 0 | 0.8 | sa_offset_0v8 | -3.0 | 14.3 | -45.7 | 39.8 |
| ff | 85 | 0.8 | sa_offset_0v8 | -2.8 | 14.5 | -46.2 | 40.6 |

At 0.8 V the largest magnitude of mean +- 3 sigma is 46.2 mV (ff, 85 C), under the 80 mV aim
and under half of the 150 mV that the read rule allows against a 300 mV split. The 0.9 V points
of the second command repeat those of the first with the same figures.

Before the resize, on the same bench and seeds:

| corner, temp, VDD | run | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|---|---|
| ss, 0 C, 0.8 V | `build/prof/runs/f08_base` | 33.0 | 21.7 | -32.0 | 97.9 |
| ss, 0 C, 0.9 V | `build/prof/runs/f09_base` | -2.3 | 23.1 | -71.7 | 67.0 |

These are hand runs of the bench of commit 79145cb with the old sizes, which give the same
offsets as `signoff sim` for the same seed (checked on five samples of the resized amplifier).

The old bench (a 0.95 or 1.9 ns SAE from its own pulse, decision read at the end of SAE, lines
precharged through the old shared PRE_N) gave +84.1 mV (ff, 0 C) and +89.7 mV (ss, 0 C) as the
worst of the two rows in the CI run of commit f1fe955. Those figures do not describe a
decision in the macro's windows and are not comparable sample by sample.

### Kickback, charge and decision time

Nominal runs of `sa_kick` (300 mV split, 0 C at ss). Before the resize, hand runs of the same
deck on the old sizes (`build/prof/runs/kick4_base`); after it, `signoff sim
build/cfg/sa_extra.toml sa_kick --corner tt --samples 0 --at vdd=0.8,0.9,1.2` and the same at
ss with `--at vdd=0.8,0.9,1.08` (`build/kick_fin_tt`, `build/kick_fin_ss`), where
`build/cfg/sa_extra.toml` includes `signoff/sram16x16.toml` and adds the `sa_kick` bench:

| corner | VDD (V) | kick before (mV) | kick after (mV) |
|---|---|---|---|
| tt | 1.2 | 249.1 | 144.0 |
| tt | 0.9 | | 98.2 |
| tt | 0.8 | | 83.4 |
| ss | 1.08 | | 119.2 |
| ss | 0.9 | 161.9 | 92.6 |
| ss | 0.8 | 135.9 | 77.6 |

Every read ended on the right value. The kickback falls by 42% with the input pair's area, as
its channel charge sets most of it.

A read at tt, 1.2 V draws 98.7 fC from VDD in one column before and 103.3 fC after (amplifier,
SAE pin and read precharge, `charge_fc`). For 16 columns and one read every 20 ns the resize
costs 16 x 4.6 fC / 20 ns = 3.7 uA, inside the 8 uA allowed. Part of it (about 0.8 fC a column)
is the bench's larger split after the resize (343 against 315 mV, the same coupled step on a
line with less gate load), which the read precharge restores, so 3.7 uA is an upper figure.
The SAE net's load does not change, since the tail and reset devices keep their sizes.

SAE to DOUT at tt, 1.2 V from `signoff sim signoff/sram16x16.toml sense_delay --corner tt
--samples 0` was 0.2044 ns before and 0.2045 ns after the resize (DOUT to Q 0.2455 and 0.2450
ns), against the 0.2 ns budget that the old sizes already missed by 4 ps. Both runs were made in
a copy of the tree (`build/sdcopy/base`, `build/sdcopy/c9`) in which the deck's precharge
instances took `pre_n` for both RPRE_N and WPRE_N, since the deck of that time still called
`sram_precharge` with five ports. The committed deck now passes both controls, and CI's
`sense_delay` run of commit d28e24b gives 0.2270 ns from SAE to DOUT and 0.2439 ns from DOUT
to Q at tt, 1.2 V. The sizes were screened on this delay: the latch
NMOS at 4 / 0.26 with the old output inverters gave 0.2173 ns, at 3 / 0.4 0.2321 ns, and 4 / 0.26
with the wider output inverters 0.2082 ns, but at 109.0 fC a read (8.2 uA over the old sizes).

### Cost of a search

We profiled one slow-mode decision of the bench before the cuts (the new windows with the old
solver settings: 16 schematic cells, `alterparam` and `reset` for each decision, a 5 ps step
limit, ngspice `rusage all`) at ss, 0 C, 0.9 V:

| part | cost of one decision |
|---|---|
| netlist expansion, repeated by `alterparam` and `reset` | 1.0 s |
| operating point | 177 to 183 iterations, 0.5 s; plain Newton fails on a kit buffer's inner node (NaN) for 100 iterations before gmin stepping |
| transient | 1230 time points (the 5 ps limit over 6 ns), 3188 iterations, 8.8 s, 91% of it in device evaluation |
| devices evaluated | 222, of which 144 in the 16 cells whose nodes do not move |

The cuts, each checked on the same seeds:

- The search alters the gains of the split sources, so the netlist is expanded once. The
  offsets were identical on six runs.
- Gear with reltol 1e-4 and a 100 ps limit in place of the default trapezoidal rule with a
  5 ps limit. The steps then follow the edges. With three seeds at ss, 0 C, 0.9 V and three at
  tt (`build/prof/runs`), trapezoidal with a 10 ps limit moved single offsets by up to
  0.002 mV, with 20 ps by 2.5 mV and with 50 ps by 7.4 mV. Gear with reltol 1e-3 moved them by
  up to 9.7 mV and gear with reltol 1e-4 and trtol 20 by 2.4 mV. Gear with reltol 1e-4 moved
  them by 0.01 mV at most with a 20, 50 or 200 ps limit.
- `noopiter` sends the operating point straight to gmin stepping: 76 iterations in place of 177.
- The 16 cells become their 7.3 fF a line, which removes 144 of 222 devices.

Before and after on the same five seeds at ss, 0 C, 0.9 V and at tt (CPU time of each hand
run, three at a time on the shared machine, `build/prof/runs/before` and `build/prof/runs/after`):

| corner | offsets before (mV) | offsets after (mV) | CPU a sample before | after |
|---|---|---|---|---|
| ss, 0 C, 0.9 V | -5.96, 3.39, 28.30, -8.82, 3.70 | -6.00, 3.40, 28.37, -8.83, 3.69 | 59.3 s | 6.1 s |
| tt | -5.90, 0.60, 23.52, -11.39, 8.65 | -5.88, 0.59, 23.34, -11.29, 6.10 | 32.0 s | 6.4 s |

Nine of the ten offsets moved by 0.18 mV at most. The tenth (tt, seed 5) moved by 2.55 mV, one
step of the search, and two finer references of the bench before the cuts bracket it there
(trapezoidal with a 2 ps limit 6.17 mV, gear with reltol 1e-5 8.56 mV), so that decision is at
the bench's numerical resolution. The old bench took 10.8 s a sample in the CI run of commit
f1fe955 for windows of 1.65 and 2.6 ns.

The runs of the resized amplifier took 6.4 s a sample in slow mode (`build/fin_ss_low`, 120
samples in 255 s on 3 jobs) and 7.0 s a sample over both modes (`build/fin_tt`, 180 samples in
419 s), on a machine that other jobs loaded to about 8 on 8 cores. With 900 searches in CI
(the fast, slow and 0.8 V rows) this is about 6,000 s of CPU, against 6,483 s for the 600
searches of the third release's CI run.

### Level shifter

Hand check `benches/checks/run_ls_check.sh`, 5 fF and an `sg13g2_inv_1` on OUT, 20 ps input edges, IN at 50 % to OUT at 50 %. Leakage is the sum of the average VDDI and VDDO currents in both held states.

| Corner | Temp (C) | VDDI / VDDO (V) | Rise (ps) | Fall (ps) | Leakage (nA) |
|---|---|---|---|---|---|
| tt | 27 | 1.2 / 1.2 | 53 | 180 | 0.4 |
| tt | 27 | 0.9 / 1.32 | 75 | 234 | 0.4 |
| tt | 27 | 1.32 / 1.08 | 57 | 207 | 0.4 |
| tt | 27 | 0.8 / 1.32 | 127 | 356 | 0.4 |
| ss | 0 | 0.9 / 1.32 | 101 | 329 | 0.04 |
| ss | 0 | 1.32 / 1.08 | 69 | 263 | 0.03 |
| ss | 0 | 0.8 / 1.32 | 460 | 1019 | 0.04 |
| ff | 85 | 0.9 / 1.32 | 59 | 173 | 22 |
| ff | 85 | 1.32 / 1.08 | 48 | 162 | 20 |
| sf | 0 | 0.9 / 1.32 | 88 | 245 | 0.3 |
| sf | 0 | 1.32 / 1.08 | 53 | 198 | 0.2 |
| sf | 0 | 0.8 / 1.32 | 291 | 605 | 0.3 |
| fs | 85 | 0.9 / 1.32 | 70 | 231 | 4.2 |
| fs | 85 | 1.32 / 1.08 | 63 | 215 | 3.8 |

The falling output is the slow edge. It waits for the input inverter and then for the weak load PMOS to pull the internal node up. At tt and 1.2 V it is 180 ps, inside the 0.25 ns budget.

## Design notes

- **Offset that followed the previous read.** The first version drove a NAND set-reset latch directly from SETB and RSTB. The NMOS gate on the side holding DOUT = 0 had its channel formed and the other did not, so the two outputs saw different loads. The nominal offset was 37.5 mV at tt and changed sign with the held value. Inverters now buffer both outputs, and the offset is within the 0.5 mV resolution.
- **Direct pull-ups on DOUT.** A PMOS on DOUT gated by SETB gave 150 ps at tt, but its Miller coupling still depended on the held value and left a 7 mV hysteresis. It was removed, which costs about 40 ps on the rising edge.
- **Slow regeneration at 0.9 V.** At ss, 0 C and 0.9 V, VDD is close to the sum of the NMOS and PMOS thresholds. The latch then settles near mid-rail with both devices in weak inversion and regenerates slowly. This is why slow mode senses for two counts.
- **Offset set by the latch, not the pair.** The first sizes put the area into the input pair (0.72 um2) and left the latch NMOS at 0.26 um2. The mismatch shares above show the latch NMOS at 22 mV sigma, so the pair's area bought kickback (249 mV on the high line at tt) and little offset.
- **Kickback and the common mode at 0.8 V.** With the precharge off through the decision, the high line stays where the kickback leaves it. At 0.8 V a lower common mode slows the input pair and the decision, which showed as a 33 mV mean offset at ss, 0 C before the resize.

### Kept sizes

With the output inverters back at 1.2 / 0.6 um (commit ce4dd09), hand runs of `signoff sim` on
that commit gave, at ss, 0 C, 0.8 V with 30 samples, an offset from -36.1 to +46.0 mV as mean
-+ 3 sigma (-36.3 to +44.2 mV with the 2 / 1 um inverters and the same bench), a kickback of
144.0 mV at tt, 1.2 V (`sa_kick`), and SAE to DOUT of 0.2126 ns at tt, 1.2 V (`sense_delay`,
0.2044 ns with the 2 / 1 um inverters), with DOUT to Q at 0.2459 ns (`q_delay_tt`). With the
bench's RPRE_N on `sg13g2_buf_4` as in the macro, the same offset run gave -35.6 to +45.2 mV and
`sa_kick` 143.8 mV (hand runs on the commit after ce4dd09).

## Not run

- After the resize the fast and slow rows ran at ss and tt only, at 0 and 85 C, and the 0.8 V
  points at every corner. Before the resize only ss, 0 C ran on this bench.
- After the resize only three share groups ran again (input pair, latch NMOS and PMOS).
- The kickback before the resize ran at three points only, and every kickback run is nominal.
- The offset rows, the kickback and the SA's charge above were run with the 2 / 1 um output
  inverters of commit 79145cb. Commit ce4dd09 keeps them at 1.2 / 0.6 um for the supply
  current (power notes, "Figures"), and its offsets are those of the CI run that
  the README names. Their mismatch share was under 1 mV, so the offsets are not expected to
  move by more than the search's resolution, but that was not checked sample by sample.
- Every offset and kickback figure above up to commit ce4dd09 was taken with the bench's RPRE_N
  on `sg13g2_buf_8`, where the macro had `sg13g2_buf_4` from that commit on. The bench now
  follows the macro; its figures with `sg13g2_buf_4` are in "Kept sizes".
- The supply current was measured on the whole macro (power notes), not by this bench.
- SAE to DOUT was screened at tt only, in a copy of the tree with the delay deck's precharge
  calls changed, before the output inverters went back to 1.2 / 0.6 um; CI's figure is above.
- The level-shifter figures are those of the earlier hand check. The cell has not changed.

# Bench run times

Every bench is a single-threaded ngspice run (signoff sets one thread), and CI ran eight at a
time on the 8-core build machine (twelve for the macro's configuration in one run of the fifth
release), so each time below is one run on one core. A time runs from a deck's writing to its
log's last change in the run folders. A whole-macro run costs about 5 s a simulated nanosecond
on the extracted array on the machine of the third release's CI and about 9 s on this one, and
a `perf` profile of a first-cut run put about 70% of its time in the kit's PSP model code,
which no deck setting reaches.

## Marches at tt, ss and ff in CI

The locked march and split rows take tt, ss and ff, and `make march` runs the marches at tt, sf
and fs. `make read-checks` runs the solid-word read at ss, 0 C, 0.8 V and the SA kickback,
which CI no longer runs.

### CI run of commit d28e24b

`.ci/run` on a clean clone with an empty HOME and CI=true, `nproc` 8 (Intel Xeon at 2.0 GHz),
alone on the machine. It took 5483 s (91.4 minutes), inside the 95-minute budget and the
120-minute limit of a CI run, and exited 0. Every figure in the macro's table came out as in the
CI run of commit 9f9d0e1. The steps ahead of the sign-off and the array's configuration took
about 4 minutes, and the five drawn blocks' configurations ran beside them and had ended 112 s
after CI started. `signoff run` spent 5028 s on the macro's specification rows (28 of 29
met) and 208 s on its three planted faults, all caught. Times run from a deck's writing to the
last change in its run folder, eight runs at a time.

| bench | runs | time of one run |
|---|---|---|
| pattern (fast, slow 0.9 V and slow 0.8 V at tt, ss and ff) | 9 | 1438 s (ss, fast) to 2930 s (ff, slow, 0.9 V), 20,535 s in all |
| read | 5 | 283 s (ss, fast, 0 C) to 428 s (ss, slow, 0 C) |
| power (tt, gear) | 1 | 725 s |
| sa_offset | 900 | 5.5 s mean, 8.6 s worst, 4944 s in all |
| cell | 300 | 1.0 s mean, 1.7 s worst |
| model (tt, both modes side by side) | 1 | 744 s |
| mode (ss and sf, 0 C) | 2 | 1290 s (ss) and 1592 s (sf) |
| pattern on the routed sequencer, tt | 1 | 1443 s |
| power on the routed sequencer (tt, gear) | 1 | 675 s |
| decode (tt) | 1 | 232 s |

The locked rows' last run started 57 minutes into the macro's sign-off, when our own rows
started, and the mode run at sf set the end 27 minutes later. The same runs took less time
each than in the CI run of commit 33516d8, where fifteen marches shared the cores for longer
(the ss fast march 1438 s against 1543 s, the mode run at sf 1592 s against 2504 s).

### make march on commit eaf65e7

A clean clone with an empty HOME on the 8-core machine, nine marches at most eight at a time,
beside up to six hand runs of the read bench in its first 8 minutes and from its 31st minute.
CPU is that of each march's `signoff sim` and all it ran.

| march | tt | sf | fs |
|---|---|---|---|
| fast mode | 1566 s | 1694 s | 1400 s |
| slow mode, 0.9 V | 2334 s | 2755 s | 2141 s |
| slow mode, 0.8 V | 2345 s | 2620 s | 2125 s |

The run took 3042 s (50.6 minutes for the marches) and 18,980 s of CPU. The six marches at sf
and fs took 12,735 s of it, the CPU that CI no longer spends.

## Kit cells extracted

### CI run of commit 33516d8

`.ci/run` on a clean clone with an empty HOME and CI=true, `nproc` 8 (Intel Xeon at 2.0 GHz),
alone on the machine, eight runs at a time. The circuits and benches are those of commit
9f9d0e1, and every figure in the macro's table came out the same. The run took 9218 s (154
minutes) against the 95-minute budget and the 120-minute limit of a CI run, and exited 0.
`signoff run` spent 8726 s on the macro's specification rows (29 of 30 met, as before) and
273 s on its three planted faults, all caught; the array and the five drawn blocks ended
SIGNOFF PASS. Times run from a deck's writing to its log's last change.

| bench | runs | time of one run |
|---|---|---|
| pattern (fast, slow 0.9 V and slow 0.8 V at five corners) | 15 | 1543 s (ss, fast) to 3638 s (sf, slow, 0.8 V), 39,520 s in all |
| pattern on the routed sequencer, tt | 1 | 2315 s |
| mode (ss and sf, 0 C) | 2 | 2004 s (ss) and 2504 s (sf) |
| read | 6 | 334 s (ss, fast mode, 0 C) to 580 s (ss, slow mode, 0.8 V) |
| power (tt, gear) | 1 | 798 s |
| power on the routed sequencer (tt, gear) | 1 | 1000 s |
| model (tt, both modes side by side) | 8 decks | 46 to 616 s, 2148 s in all |
| decode (tt) | 1 | 343 s |
| sa_offset | 900 | 7.4 s mean, 12 s worst, 6682 s in all |
| cell | 300 | 2.2 s mean, 7 s worst |

The runs add up to about 60,800 s, 127 minutes of eight cores. The mode runs, the routed
march and the routed power run started 104 to 106 minutes into the sign-off, after the last
offset search, and the mode run at sf set its end.

### CI run of commit 9f9d0e1

`.ci/run` on a clean clone with an empty HOME, `nproc` 8, alone on the machine, eight runs at a
time. Every whole-macro deck now takes the kit's cells from their extracted layouts, and the
macro has the own row `supply_current_routed`. The run took 8797 s (147 minutes), against the
95-minute budget and the 120-minute limit of a CI run, and exited 0. `signoff run` spent 8278 s
on the macro's specification rows and 247 s on its three planted faults. Times run from a
deck's writing to its log's last change.

| bench | runs | time of one run |
|---|---|---|
| pattern (fast, slow 0.9 V and slow 0.8 V at five corners) | 15 | 2654 s mean, 3503 s worst, 39,809 s in all |
| pattern on the routed sequencer, tt | 1 | 1880 s |
| mode (ss and sf, 0 C) | 2 | 1658 s (ss) and 2083 s (sf) |
| read | 6 | 308 s (ss, fast mode) to 482 s (ss, slow mode, 0.8 V) |
| power (tt, gear) | 1 | 801 s |
| power on the routed sequencer (tt, gear) | 1 | 878 s |
| model (tt, both modes side by side) | 1 | 1053 s |
| decode (tt) | 1 | 254 s |
| sa_offset | 900 | 7.0 s mean, 12.3 s worst, 6318 s in all |
| cell | 300 | 1.8 s mean, 6.9 s worst |

The runs add up to about 58,600 s, or 122 minutes of eight cores for the macro's rows alone,
so no order of the runs brings CI under 120 minutes on this machine. The own whole-macro rows
started 103 minutes into the sign-off, after the last offset search, and the mode run at sf
ended 35 minutes later.

## Fifth release

### This machine against the third release's

This machine runs the same decks about 1.8 times as slowly as the one that ran the third
release's CI. We wrote the tt fast march of the third release's circuits (commit f1fe955) and
of this release's with `signoff sim`, cut each to its first 20 ns and ran them by hand with
signoff's `.spiceinit`, six copies at a time. The third release's deck took 180 s of transient
analysis over 3139 Newton iterations. In the CI run of commit f1fe955 its whole 200 ns took 840
to 1179 s at the five corners, eight runs at a time, about 5 s a simulated nanosecond against
9 s here. This release's deck took 193 s over 3332 iterations, 7% more than the third
release's, as its circuits add 248 transistors (5476 against 5228). Alone on the machine it
took 169 s, and eight copies of it at once took 170 to 206 s each with trap (2986 iterations),
about 1.26 times the time an iteration takes alone.

The five drawn blocks' configurations, which CI then ran beside the macro's, took 690 s of CPU in
all (hand runs of `signoff run` on each, side by side, 118 s of wall time). The steps of
`.ci/run` ahead of the sign-off took about 5 minutes in hand runs.

### Integration method of the whole-macro decks

The march, read and mode decks now integrate with trap in place of gear, at the same 50 ps
step limit, trtol 20 and reltol 1e-3. We compared both with a reference (gear, reltol 1e-4,
trtol 7, 20 ps) on the read deck at ss, 0 C, run by hand in both modes on the decks that
`signoff sim` wrote for this release's circuits.

| read at ss, 0 C | setting | iterations | read access | least split |
|---|---|---|---|---|
| fast mode, 1.08 V | reference | 15437 | 3.0111 ns | 617.47 mV |
| fast mode, 1.08 V | gear | 5099 | 3.0811 ns | 560.81 mV |
| fast mode, 1.08 V | trap | 4800 | 3.0410 ns | 617.49 mV |
| slow mode, 0.9 V | reference | 21300 | 5.0814 ns | 706.86 mV |
| slow mode, 0.9 V | gear | 7499 | 5.1681 ns | 704.54 mV |
| slow mode, 0.9 V | trap | 7319 | 5.1103 ns | 704.13 mV |

Trap is the nearer of the two on every figure, and gear at these settings understated the fast
read's split by 9%. On the first 20 ns of the tt fast march trap took 2986 iterations against
gear's 3332. Other settings on the same 20 ns, six at a time: trap with trtol 7 took 3140, with
trtol 10 2980 and with trtol 4 3570, trap with a 40 ps limit 3212 and with 75 ps 3040 (41
steps rejected), gear with trtol 7 4064 and with 75 ps 3436, and trap with a 100 ps limit
stopped with "timestep too small" at 5.7 ns. The power deck keeps gear: with trap it read
0.4837 mA at tt against 0.490 mA (the VDDL part 0.2755 against 0.2822 mA), and no reference
run of that deck has been made, so the higher figure stands.

### Order of the runs

signoff starts a configuration's runs in the order of its rows, the locked rows first, eight at
a time. In the CI run of commit da4b751 the fifteen marches started in the first hour, the 900
offset searches filled the cores as they ended, and the model bench and our own whole-macro
rows (the mode change and the routed march) started only after that, at about 114 minutes,
and ran on for 35 to 45 minutes with most cores idle. A list-scheduling estimate from that
run's times, each run slowed in proportion when more runs than cores share them, gave 158
minutes for its rows (159.6 minutes measured) against 138 minutes for its CPU spread evenly
over eight cores, and 148 minutes with twelve runs at a time and the model bench's two modes
side by side. The CI run of commit 5c42381 tried both. Twelve runs at a time made every run
slower than the estimate allowed (below), the own rows started no earlier, and `.ci/run` went
back to eight. The model bench keeps its modes side by side, which halves its own wall time
and changes no figure: a hand run at tt took 19 minutes beside nine other runs, with its fast
read still on gear and its slow read already on trap, and gave 1.22% in fast mode, as before,
and 0.30% in slow mode. The mode bench's time-out went from 60 to 120 minutes for the sharing
and stays there.

### CI run of commit 5c42381

`.ci/run` on a clean clone with an empty HOME, `nproc` 8, alone on the machine but for
hand runs on one core for about 15 minutes of its first hour. It took 10,073 s (168 minutes), against the 95-minute budget and the
120-minute limit of a CI run, and ended SIGNOFF PASS on all seven configurations. `signoff run` spent 9399 s on the specification rows of
`signoff/sram16x16.toml`, every row met, and 277 s on its three planted faults, all caught. The steps ahead of the sign-off
took 329 s (the flow 207 s of them), and the array's configuration 65 s. Each time below runs
from a deck's writing to its log's last change, twelve macro runs at a time on eight cores.

| bench | runs | time of one run |
|---|---|---|
| pattern, fast mode (200 ns) | 5 | 3156 s (ss) to 4050 s (sf) |
| pattern, slow mode, 0.9 V (328 ns) | 5 | 4843 s (ss) to 6228 s (sf) |
| pattern, slow mode, 0.8 V (328 ns) | 5 | 4119 s (fs) to 5298 s (tt) |
| pattern on the routed sequencer, tt | 1 | 2345 s |
| mode (ss and sf, 0 C) | 2 | 2080 s (ss) and 2571 s (sf) |
| read | 6 | 597 s (ss, slow mode, 0.8 V, 0 C) to 1156 s (ss, slow mode, 0.9 V, 85 C) |
| power (tt, gear) | 1 | 1673 s |
| model (tt, both modes side by side) | 1 | 1440 s |
| decode (tt) | 1 | 364 s |
| sa_offset | 900 | 9.5 s mean, 17.4 s worst, 8525 s in all |
| cell | 300 | 4.8 s mean, 9.3 s worst |

With twelve runs at a time each run took about 1.3 to 1.9 times its time in the CI run of
commit da4b751, where sharing alone and trap would give about 1.35. The own whole-macro rows and
the model bench still started only after the last offset search, 113 to 116 minutes into the
sign-off, as in the CI run of commit da4b751, because the marches that free the cores for them
ran longer with twelve at a time.

## Fourth release

### CI run of commit da4b751

`.ci/run` on a clean clone with an empty HOME, `nproc` 8, the same Intel Xeon at 2.0 GHz,
took 10,168 s (169 minutes). For its first hour four other jobs (the drawing of the periphery
blocks and their sign-off runs) shared the cores, so the runs started in that hour (the
fast-mode reads, the power bench and most fast marches) ran longer than they would alone. Each
time below runs from a deck's writing to its log's last change, eight runs at a time.

| bench | runs | time of one run |
|---|---|---|
| pattern, fast mode (200 ns) | 5 | 2277 s (ss) to 2805 s (sf) |
| pattern, slow mode, 0.9 V (328 ns) | 5 | 2714 s (fs) to 3725 s (ff) |
| pattern, slow mode, 0.8 V (328 ns) | 5 | 2690 s (ss) to 3898 s (sf) |
| pattern on the routed sequencer, tt | 1 | 2438 s |
| mode (ss and sf, 0 C) | 2 | 2022 s (ss) and 2648 s (sf) |
| read | 6 | 428 s (tt) to 786 s (ss, slow mode, 0 C) |
| power (tt) | 1 | 1253 s |
| model (tt) | 1 | stopped by its 30-minute time-out |
| decode (tt) | 1 | 330 s |
| sa_offset | 900 | 5.9 s mean, 10.4 s worst, 5335 s in all |

The fifteen locked marches took 46,060 s of CPU, and the run's benches about 67,000 s in all.
`signoff run` on `signoff/sram16x16.toml` spent 9578 s on the specification rows and 336 s on
the three planted faults. The miss of the 95-minute budget and of the 120-minute limit stands in
`signoff/pending`.

### CI run of commit ce4dd09


The CI run of commit ce4dd09 (`.ci/run` on a clean clone with an empty HOME, `nproc` 8, an
Intel Xeon at 2.0 GHz with no steal time) started at 14:50 and was ended by the end of the
session, before `signoff run` was through, so no whole CI time exists for this release. Its run
folders give these times, each from a deck's writing to its log's last change, with eight
runs at a time as before:

| bench | this run | CI run of commit f1fe955 | ratio |
|---|---|---|---|
| pattern, fast mode, 5 corners | 1862 s (ss) to 2824 s (sf) | 840 s (ss) to 1179 s (ff) | 2.2 to 2.4 |
| pattern, slow mode, 0.9 V, ss and tt | 3083 s (ss) and 3773 s (tt) | 1281 s (ss) to 1771 s (sf) | 2.4 at ss |
| power (tt) | 863 s | 414 s | 2.1 |
| leak (ff, 85 C) | 43 s | 16 s | 2.7 |
| cell | 1.3 s mean, 2.1 s worst | 0.8 s mean, 1 s worst | 1.6 |
| read, ss (10 accesses against 5) | 420 to 541 s | 105 to 154 s | 3.5 to 4 |

The decks of pattern, power, leak and cell are those of the third release, and the circuits
differ by the split precharge, the control shifters, the resized SA and the sequencer's 20
added cells. A fast march at tt on the third release's circuits, run by `make march` on a
clean clone on this machine at a load of about 9, took 2316 s of CPU, so the slowdown comes
from the machine and not from the circuits. At these times the benches need about 61,000 s of
CPU, over 125 minutes on 8 cores however they are ordered, against the 95-minute budget and
the 120 minutes at which a CI run is stopped. The miss stands in `signoff/pending`.

The sense-amplifier offset search now costs about 6 to 7 s a sample on this machine with eight
runs at a time, against about 59 s for the third release's bench here (sense-amplifier notes),
so the 900 searches of this release take about 6,300 s of CPU.

### Where a whole-macro run spends its time

We profiled the first 20 ns of the tt fast march, the deck and cells that the CI run of commit
ce4dd09 wrote (`build/signoff/sram16x16/spec/pattern/tt_speed_1/`), run by hand with the kit's
`.spiceinit`, one thread and `.option acct`. Alone on the machine it took 3332 Newton
iterations over 491 time points and 173 s of transient analysis, of which 155 s was device
loading, 10.9 s factoring and 2.2 s solving.

- The deck holds 5476 PSP transistors (2304 in the array, 1812 in the sequencer, 1360 in the
  rest of the periphery and the bench) and 12,043 capacitors. With the array's capacitors taken
  out, the iterations and the load time stayed the same, so the transistors cost the time.
- The kit's transistor is a subcircuit that holds its own model card, whose parameters depend
  on the instance's w, l and ng. Every transistor therefore carries a model of its own. An OSDI
  instance of PSP103 is 7024 bytes and its model 6528 bytes, and the run holds about 480 MB.
- Runs slow each other down. With four copies of the deck at once, each spent 202 to 208 s in
  device loading against 155 s alone, and with seven each took about 1.45 times its analysis
  time alone. A deck of three inverters ran eight copies at once with
  no slowdown. The whole-macro decks are held up by memory, so CI's
  eight runs at a time make each of them about 1.4 to 1.5 times slower than alone.
- Activity sets the iterations. With TCLK and the requests held, the deck took 2.8 iterations
  a time point. With TCLK running and no request, 5.2. Over the march's first accesses, 6.8.

Settings tried on the same 20 ns, four to seven runs at a time:

| change | iterations | against none |
|---|---|---|
| none (gear, reltol 1e-3, trtol 20, 50 ps steps) | 3332 | |
| abstol 1e-10 or 1e-9, vntol 1e-5, chgtol 1e-12, itl4 20, gmin 1e-10, rshunt 1e12 | 3196 to 3365 | -4% to +1% |
| vntol 1e-4 and abstol 1e-8 | 3212 | -4% |
| reltol 2e-3 | 3135 | -6% |
| trap in place of gear | 2986 | -10% |
| 100 ps step limit | 3712, 41 points rejected | +11% |
| PSP103 compiled here by OpenVAF from the kit's source for x86-64-v3 or skylake-avx512 | 3332 to 3352 | load time within 1% |
| huge pages for ngspice's heap (glibc.malloc.hugetlb=1) | 3332 | load time -2% |

The two settings that help both loosen the integration, and even if they added up they would take
only about a sixth off the whole-macro runs, so none was taken. At the times of the CI run of commit ce4dd09
the whole run needs about 69,000 s of CPU (48,700 s in the fifteen locked marches, about
12,400 s in the other locked rows and about 8,000 s in our own rows, where the mode bench and
the routed march are the third release's times scaled by 2.3). The locked rows alone keep eight
cores busy for over 127 minutes, so on this machine CI can't finish inside 120 minutes with
any of these settings.

## Third release

CI run of commit f1fe955 (`.ci/run` on a clean clone with an empty HOME, 8 cores, `nproc` 8).
The circuits are those of commit 803b966, so the old benches ran the same decks with the same
seeds and gave the same figures.

| bench | runs | time of one run | corner of the longest |
|---|---|---|---|
| pattern, fast mode (200 ns) | 5 corners | 840 s (ss) to 1179 s (ff) | ff |
| pattern, slow mode, 0.9 V (328 ns) | 5 corners | 1281 s (ss) to 1771 s (sf) | sf |
| pattern, slow mode, 0.8 V (328 ns) | 5 corners | 1309 s (ss) to 1781 s (ff) | ff |
| pattern on the routed sequencer, fast mode, tt | 1 | 1054 s | |
| mode (ss and sf, 0 C) | 2 | 847 s (ss) and 1126 s (sf) | sf |
| read | 5 | 105 to 154 s | ss, slow mode, 0 C |
| power | 1 (tt) | 414 s | |
| model (delay decks and reads in both modes, tt) | 1 | 662 s | |
| decode | 1 (tt) | 120 s | |
| sense_delay, bitline | 1 each (tt) | 34 s and 22 s | |
| leak | 1 (ff, 85 C) | 16 s | |
| sa_offset | 600 | 10.8 s mean, 16 s worst | tt, 0 C, 0.9 V |
| cell | 300 | 0.8 s mean, 1 s worst | |
| seq_flow (OpenROAD, both Liberty corners) | 1 | 53 s | |
| seq_sim (Icarus) | 1 | under 1 s | |
| the three planted faults of sram16x16, side by side | 3 | 132 s for the check | |

The run took 4903 s. `signoff run` spent 4672 s on the specification rows of
`signoff/sram16x16.toml` and 132 s on its planted faults, and the array's configuration took
under a minute. The benches took about 32,200 s in all, 20,509 s of it in the fifteen locked
marches and 6,483 s in the SA searches, so eight cores need at least 67 minutes however the
runs are ordered. The new benches of this release (the routed march, the model, the delay
decks, the flow and the sequencer's bench) added about 1,830 s of CPU, and the run still took
176 s less than that of commit 803b966, as the marches ran 1,241 s of CPU faster in all. The
50-minute budget of the second cut is missed, and the miss stands in `signoff/pending`.

## Second cut

CI run of commit 803b966 (`.ci/run` on a clean clone with an empty HOME, 8 cores). Its
circuits, benches and seeds are those of the final commit, which differs only in
`signoff/pending` and the notes.

| bench | runs | time of one run | corner of the longest |
|---|---|---|---|
| pattern, fast mode (200 ns) | 5 corners | 920 s (ss) to 1309 s (ff) | ff |
| pattern, slow mode, 0.9 V (328 ns) | 5 corners | 1388 s (fs) to 1865 s (sf) | sf |
| pattern, slow mode, 0.8 V (328 ns) | 5 corners | 1352 s (ss) to 1804 s (ff) | ff |
| mode (ss and sf, 0 C) | 2 | 879 s (ss) and 1169 s (sf) | sf |
| read | 5 (ss in both modes at 0 and 85 C, tt) | 129 to 182 s | ss, slow mode, 0 C |
| power | 1 (tt) | 451 s | |
| decode | 1 (tt) | 117 s | |
| leak | 1 (ff, 85 C) | 28 s | |
| sa_offset | 600 | 10.8 s mean, 17.9 s worst | ss, 0 C, 0.9 V |
| cell | 300 | 0.7 s mean, 1.3 s worst | |
| planted fault `predecoder_same_bit` (decode, tt) | 1 | 132 s for the check | |
| `signoff/sram_array.toml` (DRC, LVS, extraction, leakage, layout fault) | 1 | under a minute | |

Every slow march and the fast march at ff are over the 1,300 s budget of the second cut, and
the miss stands in `signoff/pending`. A slow read takes six counts and a slow write four
(design failure notes, "Slow mode in four counts" and "The 0.8 V slow march at ss in five
counts"), so a slow march is 328 ns where the budget assumed 264 ns. The fastest fast march
took 920 s and the slowest 1309 s, against 868 and 1251 s for the same decks in the CI run of
commit 3bcd9d5. The decks that did not change (power, decode, sa_offset and the fast-mode reads)
also ran 5% to 11% longer than in the runs of commits 3bcd9d5 and 15adeff, so part of the
difference is the load of the build machine. The sense-amplifier rows are the next largest part: 600 searches of
seven transients each, about 6,450 s of CPU in all. A 10 ps step limit in place of 5 ps moved
single offsets by up to 2.5 mV in fast mode and a 20 ps limit by up to 7.4 mV (hand runs of
two ss samples), so the 5 ps limit stays.

## CI wall time

The final CI run, of commit 803b966 on a clean clone with an empty HOME on the 8-core build
machine (`nproc` 8), took 5079 s (85 minutes) against the 50-minute budget of the second cut,
and under the 120 minutes at which a run is stopped. `signoff run` spent 4896 s on the
specification rows of `signoff/sram16x16.toml` and 132 s on the planted fault. One
`make seq-hold` of about two minutes (ngspice with two threads) ran beside it. The fifteen
marches took 21,750 s of CPU, the sense-amplifier searches 6,450 s, the mode bench 2,050 s and
everything else about 1,700 s, so eight cores need at least 67 minutes however the runs are
ordered. It ended SIGNOFF OPEN on sram16x16 and SIGNOFF PASS on sram_array. The miss stands in
`signoff/pending`.

Earlier runs of the second cut: commit 3bcd9d5 took 4729 s and commit 15adeff 4832 s, both
with slow accesses of five counts for reads and writes alike, which makes a slow march as long
as now.

## First cut

The settings below were chosen on the first cut's netlist (schematic array with wire
estimates) and are kept.

### Solver settings

The whole-macro decks use KLU with gear, reltol 1e-3, trtol 20 and a 50 ps step limit. TCLK
comes from a sine ahead of its kit buffer, which has no breakpoints; the request inputs are
piecewise-linear sources, whose breakpoints put every input edge exactly where the schedule
wants it. The table compares settings on the read deck (Newton iterations over the whole run,
and the figures it prints), run by hand with the kit's `.spiceinit` on the final netlist. The
reference is gear at reltol 1e-4 with a 20 ps step limit.

| corner | setting | iterations | read access | least split |
|---|---|---|---|---|
| ss, 0 C, fast mode | reference | 12465 | 3.794 ns | 1044 mV |
| ss, 0 C, fast mode | trtol 7, 100 ps | 4846 | 3.876 ns | 1024 mV |
| ss, 0 C, fast mode | trtol 20, 100 ps | 4213 | 3.935 ns | 980 mV |
| ss, 0 C, fast mode | trtol 20, 50 ps | 4034 | 3.898 ns | 1052 mV |
| ss, 0 C, slow mode, 0.9 V | reference | 14354 | 5.602 ns | 882 mV |
| ss, 0 C, slow mode, 0.9 V | trtol 20, 50 ps | 4924 | 5.703 ns | 882 mV |
| tt, fast mode | trtol 7, 100 ps | 6442 | 3.152 ns | 1207 mV |
| tt, fast mode | trtol 20, 100 ps | 5085 | 3.115 ns | 1121 mV |
| tt, fast mode | trtol 20, 50 ps | 4859 | 3.162 ns | 1167 mV |

At ff the pattern deck shows the difference best. Over its first 12 ns in fast mode, trtol 7
with 100 ps steps took 2999 iterations and trtol 20 with 50 ps steps 2059. Over the first 50 ns
in slow mode at 0.9 V they took 11972 and 8545. trtol 20 with 100 ps steps stopped both runs
with "timestep too small" (at 0.95 ns and 44.5 ns), and so it did two pattern runs of a CI run
before we changed the step limit. Smaller steps converge in fewer iterations each; with trtol
40, steps of 30, 40, 50 and 60 ps took 2307, 2003, 1979 and 2062 iterations over the first
12 ns, so 50 ps is kept.

Settings tried on the previous netlist and left out: trapezoidal integration (read access 6%
long against the reference), behavioural sources for the inputs (6% fewer iterations, but their
edges fall between solver steps, which blurred the pin hold the benches test), `bypass` (no
effect on the kit's OSDI devices) and abstol 1e-9 or vntol 1e-5 (under 2%). A 150 ps step
limit with trtol 20 lost a write at tt on the previous netlist and stopped with "timestep too
small" at tt after 18.6 ns on the final one. reltol 2e-3 with trtol 20 and 100 ps steps stopped
the same way at ff after 4.5 ns on the final netlist.

The sense-amplifier search runs eight transients of 3.6 ns each. A 5 ps step limit in place of
the 2 ps print step took its tt runs (30 samples at 0 and 85 C and both supplies, eight at a
time) from 139 s to 50 s of wall time and moved the 3 sigma offset from -36.10 to -36.15 mV; a
20 ps limit moved it to -40.32 mV.

### CI wall time of the first cut

`.ci/run` on a clean clone of commit 818b262 with an empty HOME took 5606 s of wall time on the
8-core build machine and ended SIGNOFF OPEN. `signoff run` spent 4118 s on the specification
rows, eight simulations at a time, and 1476 s on the planted fault, which runs one pattern
alone after them. The CI run of commit e0e2782, with trtol 7, 100 ps steps and a 2 ps step
limit in the sense-amplifier search, took 8121 s. Two of our own runs, started at the lowest
priority for the solver comparison below, ran beside this one. The aim is 30 minutes, and the
landing check stops a job at 7200 s.

| bench | runs | time of one run (this CI run) | same, commit e0e2782 |
|---|---|---|---|
| pattern, fast mode | 5 corners | 1295 s (ss) to 1839 s (ff) | 1832 to 2958 s |
| pattern, slow mode, 0.9 V | 5 corners | 1597 s (ss) to 2206 s (ff) | 2019 to 3362 s |
| pattern, slow mode, 0.8 V | 5 corners | 1581 s (ss) to 2126 s (sf) | 1917 to 3232 s |
| read | 5 (ss in both modes at 0 and 85 C, tt) | 141 to 182 s | 196 to 231 s |
| power | 1 (tt) | 459 s | 650 s |
| leak | 1 (ff) | 15 s | 17 s |
| sa_offset | 600 | 2.9 s mean, 7.2 s worst | 5.8 s mean, 7.8 s worst |
| cell | 300 | 0.6 s mean, 1.0 s worst | 0.6 s mean, 1.5 s worst |
| planted fault (pattern, tt, fast mode) | 1 | 1476 s, read 384 bits | 1922 s |

The times run from a deck's writing to its log's last change in the run folders. The fifteen
pattern runs still fill the eight cores twice, so the specification rows take about two
pattern runs end to end and the fault a third, which is why the aim is missed by a factor of
three.

### KLU against Sparse

Both runs used the pattern deck of commit 818b262 at tt in fast mode, by hand with the kit's
`.spiceinit`, one with `.option klu` and one with `.option sparse`. They ran at the lowest
priority beside the CI run above, so their wall times (82 and 93 minutes) say little; their
CPU times do.

| solver | CPU time | factor and solve | Newton iterations | time points | bits_ok | split_min_mv |
|---|---|---|---|---|---|---|
| KLU | 1437 s | 225 s | 50001 | 7664 | 512 | 1174.21 |
| Sparse | 2076 s | 1800 s | 50001 | 7664 | 512 | 1174.21 |

The two solvers took the same steps and gave the same figures, which also match the CI run's
tt pattern run. KLU saved 30% of the CPU time on this netlist, all of it in factoring and
solving the matrix.

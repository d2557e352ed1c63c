# Bench run times

Every bench is a single-threaded ngspice run (signoff sets one thread), and CI runs eight at a
time on the 8-core build machine, so each time below is one run on one core. A time runs from
a deck's writing to its log's last change in the run folders. A whole-macro run costs about
4 to 6 s a simulated nanosecond on the extracted array, and a `perf` profile of a first-cut
run put about 70% of its time in the kit's PSP model code, which no deck setting reaches.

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

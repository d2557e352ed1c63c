# Design failures

Short notes on each failure met on the whole macro, with its cause and fix. Failures of the bit
cell and of the sense amplifier are kept with those blocks' notes.

## First write lost at ss, 0 C, slow mode

- Seen: the read bench at ss, 0 C, VDD 0.9 V, VDDL 1.08 V read word 5 as 0x0000 where 0x5555
  had been written. Word 10, written next, read back right.
- Cause: the bench moves D to the next word 0.15 ns after the accepting TCLK rise, the stated
  pin hold. The data capture clock came straight from its clock gate into 16 flops and arrived
  late enough at that corner that the flops took the new D. Only the first write was hit
  because no later write in that bench is followed by a change of D. The slow Liberty
  (1.08 V, 125 C) did not show it, since at 1.08 V the cold corner is the slower one for this
  path.
- Fix: a `sg13g2_buf_4` after the data clock gate, as the address clock already had. The same
  run then read both words and gave 8.30 ns access (`signoff sim signoff/sram16x16.toml read
  --corner ss --samples 0 --at speed=0 --at vdd=0.9 --at temp=0`). STA hold slack at the slow
  Liberty went from 0.029 to 0.105 ns.

## Supply current over the limit

- Seen: the power bench at tt gave 0.658 mA (0.181 mA from VDD, 0.477 mA from VDDL) against
  0.5 mA (`signoff sim signoff/sram16x16.toml power --corner tt --samples 0`).
- Cause: the first-cut sequencer has 18 flops and a `sg13g2_buf_8` on its chain clock, where
  the budget assumed five Johnson flops. The chain clock is open for about half of the power
  pattern.
- Fix: the sequencer was rebuilt with six flops and a `sg13g2_buf_2` on its chain clock, the
  controls taken as windows between Johnson taps, and the reset synchroniser moved to the
  address clock. The same bench then gave 0.482 mA (0.181 mA from VDD, 0.301 mA from VDDL).
  The margin is small, and the next saving is on VDD, where every read discharges one read
  bit line of each column fully.

## First write lost again at ss, 0 C, fast mode, with tighter steps

- Seen: the read deck at ss, 0 C, VDD 1.08 V, run by hand with gear at reltol 1e-4 and a 20 ps
  step limit, read word 5 as 0x0000. The same deck at the bench's own setting (reltol 1e-3)
  read it right, and so did the CI run.
- Cause: two things together. The sine-driven kit buffer of the bench's TCLK trails the input
  buffers, so at the pins D moved only 0.06 ns (ss) to 0.12 ns (ff) after TCLK, not the 0.15 ns
  the bench was meant to give. And at ss, 0 C the data clock reached the D flops 0.32 ns after
  TCLK at the pin while the delayed D arrived 0.21 ns after D at the pin, so the stated
  0.15 ns pin hold left about 0.03 ns of margin. With 0.06 ns the flops whose D fell took the
  next word's bit, which wrote word 5 as 0x0000, and the solver's tolerance decided the race.
- Fix: A and D go through `sg13g2_dlygate4sd2_1` in place of `sg13g2_dlygate4sd1_1`, which
  raises the STA hold slack at the slow Liberty from 0.105 to 0.165 ns and leaves pin setup
  inside the stated 0.45 ns. The whole-macro decks now start every input change 0.25 ns after
  the clock source's edge, which puts D and A 0.16 (ss) to 0.22 ns (ff) and EN 0.17 to
  0.23 ns after TCLK at the pins (first edge of the read deck, 20 ps steps, each corner).
  The reference runs at ss, 0 C then read every word, with 3.794 ns access in fast mode and
  5.602 ns in slow mode at 0.9 V, and `make seq-hold` passed on the new netlist.

## CI over its time limit

- Seen: the CI run of commit e0e2782 took 8121 s, and the landing check stopped the same
  job at its 7200 s limit while the planted fault was still running.
- Cause: a whole-macro run costs about 190 Newton iterations for each simulated nanosecond at
  tt, at about 30 ms an iteration for the 5,300 or so PSP devices. About two thirds of that
  time is spent in the kit's PSP model code, which no deck setting reaches. The first design
  review had assumed 1.6 s a simulated nanosecond; the runs took 6 to 9 s. The fifteen pattern
  runs fill the eight cores twice, and the planted fault then runs a sixteenth alone.
- Fix: steps of 50 ps at most with trtol 20 in the whole-macro decks, a 5 ps step limit in
  the sense-amplifier search in place of 2 ps (its 3 sigma offset moved by 0.05 mV). The
  benches were also listed longest first, which did not change the order in which signoff
  starts them. trtol 20 with the old 100 ps limit was tried first and ended
  both ff pattern runs of a CI run with "timestep too small". The CI run of commit 818b262
  then took 5606 s, with every figure within a few percent of the run before. See the
  bench-time notes for the figures and for the settings that were tried and left out.


## Read access long on the second-cut timeline

- Seen: with SAE at half count 1.5 in fast mode, the read bench on the extracted array gave
  2.72 ns access at tt against the 2.2 ns target, and at ss, 0 C, 1.08 V it read word 5 as
  0x0000 (`signoff sim signoff/sram16x16.toml read --corner tt,ss`).
- Cause: every control leaves the sequencer late. A transient at tt with the sequencer's nodes
  saved put the chain clock 0.18 ns after TCLK, `count_0` 0.22 ns after that, and each
  half-count latch 0.26 ns after the TCLK fall. RWL reached the cells 1.36 ns after the
  accepting edge and SAE 2.26 ns after it, when the low read bit line was already at ground.
  At ss the same path put Q 3.55 ns after the edge, past the bench's sample 0.5 ns after the
  next accepting edge, so the bench saw the word before.
- Fix: SAE on count 1 in fast mode (`SAE_FAST_HALVES` 2), with RWL_EN from 0.5 to 1, and
  `count_1`, which starts SAE, made a `sg13g2_dfrbpq_2`. The same bench then gave 2.198 ns at
  tt and 2.948 ns at ss, 0 C, with a least split of 377 mV at ss against 3 x 78 mV for the
  SA's offset bound at ss (`signoff sim signoff/sram16x16.toml sa_offset --corner ss`). With
  the slow-mode changes below, which keep `sense_last` in the netlist, the CI run of commit
  3bcd9d5 gave 2.2018 ns at tt, 2 ps over the 2.2 ns target, and 2.955 ns at ss, 0 C.

## Slow mode in four counts

Three timelines of four counts a slow access were run on the read bench over the extracted
array, whose accesses run on the same schedule as the march's:

- SAE at 2.5 counts: at ss, 0 C, 0.9 V SAE rose after the next accepting edge, so the read
  overlapped the next access.
- SAE at 2.0 counts: at ss, 0 C, 0.9 V Q came 4.6 ns after the accepting edge, after the
  bench's sample 0.5 ns after the next one, and the bench read the word before.
- SAE at 1.5 counts: 0.9 V passed at ss (4.08 ns, least split 468 mV), but at ss, 0 C,
  0.8 V SAE rose before the read bit lines had split and every bit read 1.

Cause: at 0.9 V and 0.8 V the level shifters, the decoder, the SAE buffer and the SA are
slow while the sequencer on VDDL is not, so the gap between the word line and SAE in counts
does not hold at low VDD. Fix: a slow access takes five counts (`hold_slow` keeps RDY low over
counts 1 to 3) with SAE at 2.0 counts for two counts. At ss, 0 C, 0.9 V the read bench then
gave 4.606 ns with a least split of 729 mV. The 0.8 V march later needed a sixth count for
reads (next note).

## The 0.8 V slow march at ss in five counts

- Seen: at ss, 0 C, VDD 0.8 V the read bench read the word before, with five counts a slow
  access and SAE at 2.5 and at 2.0 counts. At ss, 85 C, 0.8 V SAE at 2.0 passed with 5.003 ns
  and a least split of 295 mV, and with SAE at 2.5 ff, 0 C, 0.8 V passed with 3.962 ns.
- Cause: a transient at ss, 0 C, 0.8 V with the internal nodes saved put RWL_EN through its
  `sg13g2_buf_4` in 0.50 ns, the decoder to the far word line in 1.11 ns, the SAE buffer in
  0.55 ns, the SA to DOUT in 1.18 ns with a 400 mV split and the DOUT level shifter in 0.53 ns.
  RWL reaches the cells 3.1 ns after the accepting edge and Q comes about 6.0 ns after it,
  past the sample at 5.5 ns.
- Tried: faster periphery in hand runs of the same deck with the internal nodes saved. A
  `sg13g2_buf_8` on RWL_EN and a `sg13g2_buf_16` on SAE made SAE 0.09 ns later, because the
  level shifter cannot drive the larger buffer. Row-gate NMOS of 2 um in the decoder moved RWL
  0.09 ns earlier. Wider level shifters, and a level shifter with PMOS in series gated by its
  input, left the falling edge of the address on VDD 0.7 ns behind the sequencer. With all of
  these, a larger shifter output stage and a stronger SA output stage, Q came 5.36 to 5.45 ns
  after the edge, 50 ps inside the sample. Most of the read is the address path: the address
  flop leaves the sequencer 0.84 ns after the edge, and the predecoder and row gate take 1.5 ns
  more at 0.8 V.
- Fix: a slow read takes six counts (`hold_slow` keeps RDY low over counts 1 to 3 of a slow
  read), and a slow write, whose windows end by count 3.5, four, so a slow march is as long
  as before. The SA output stage pulls DOUT harder (2.4 um NMOS against a 1 um keeper). At
  ss, 0 C, 0.8 V the read bench then gave 5.662 ns with a least split of 102 mV, against the
  sample at 6.5 ns, and 5.022 ns at 85 C (`signoff sim signoff/sram16x16.toml read --corner
  ss,ff --at vdd=0.8 --at speed=0`). The march at ss, 0 C, 0.8 V read all 512 bits with a
  least split of 86.6 mV (`signoff sim signoff/sram16x16.toml pattern --corner ss --at speed=0
  --at vdd=0.8 --at temp=0 --samples 0`, both hand runs on the netlist of commit a0ad3a7). In
  the CI run of commit 803b966, which also decodes the slow-mode flags, every 0.8 V march read
  512 bits, with a least split of 103 mV at ss, 0 C. That split is under twice the SA's offset
  at 0.8 V (crossing notes), so the read rule was not met there.
- Since: slow-mode SAE at count 2.5, the read pair held through writes and the SA resized give
  246.9 mV in the 0.8 V march at ss, 5.34 times the SA's offset at 0.8 V (CI run of commit
  d28e24b), and the read rule at 0.8 V is met.

## Ready setup slack lost to the fifth count

- Seen: `make seq-sta` gave -0.047 ns setup slack at the slow corner with RDY held low by
  `count_1 OR count_2` in slow mode through an OR gate and an `sg13g2_a21oi_1`, and -0.012 ns
  with one `sg13g2_a221oi_1`.
- Cause: the mode flop `slow`, loaded at the accepting edge on the address clock, reached
  `ready` through two gates and the ready mux within one count.
- Fix: a flop `hold_slow`, loaded with (`count_0` OR `count_1`) AND slow, so that `ready` sees
  `count_0` and `hold_slow` through one `sg13g2_nor2_1`. Setup slack at the slow corner is
  0.014 ns.
- Seen again with the six-count slow read: with `hold_slow` loaded from `slow`, `write` and
  the counts, `make seq-sta` gave -0.001 ns at the slow corner, from `write` through an
  `sg13g2_nor2_1` and an `sg13g2_and2_1`.
- Fix: a flop `read_slow` registered with the request, so that `hold_slow` takes
  `slow AND count_0 OR read_slow AND (count_1 OR count_2)`. Setup slack is 0.014 ns again.

## SA offset unresolved at 0.9 V within one count

- Seen: with the decision read after a 0.95 ns SAE at 0.9 V, 3 of 60 mismatch samples at ss,
  0 C gave no flip within the search range of about 127 mV, so `sa_offset_slow` had no
  figure (`signoff sim signoff/sram16x16.toml sa_offset --corner ss`).
- Cause: at 0.9 V and ss, 0 C the StrongARM latch on floating bit lines needs more than one
  count to regenerate from a split near its offset.
- Fix: SAE lasts two counts in slow mode, and the bench reads the decision after 1.9 ns below
  1 V. A sample of that run that gave 141 mV after 0.95 ns gave 40.3 mV after 1.9 ns.

## Routed sequencer with the flow's own clock tree

- Seen: with the kit flow's tree builder (`CTS_CLUSTER_SIZE` 8, `CTS_BUF_DISTANCE` 100), the
  routed sequencer timed at -0.137 ns setup (`ready` into the address clock gate) and
  -0.258 ns pin hold at the slow corner, and the flow's hold repair inserted nothing. These
  figures come from a flow run of that configuration that was not kept as a commit.
- Cause: the tree builder put two buffer levels on TCLK and two behind each clock gate. The
  gated clocks then trail the gates' own clock pins, which the gating check of `ready`
  (0.014 ns of slack before layout) cannot absorb, and the TCLK buffers move the pin hold
  out by their delay.
- Fix: the tree is built before placement in `flow/pre_floorplan.tcl`, TCLK drives the three
  gates directly, each gate's buffer is copied so that none drives more than 8 pins, and the
  tree builder skips every clock net. The routed sequencer has 0.008 ns of setup slack and
  0.061 ns of hold slack (sequencer notes, place and route).

## Model bench on the extracted array

- Seen: the first run of the `model` bench stopped in ngspice with an `.ic` syntax error on
  `xarray.xr0c0.q` in the control-delay deck, which runs cleanly as a bench of its own.
- Cause: the extraction flattens the array, so a bit cell's inner node is the net `xr0c0_q`
  there. signoff renames such probes in plain decks, and the model bench writes its own run
  decks.
- Fix: `benches/model_bench.py` renames `xrRcC.node` to `xrRcC_node` in the decks it writes.

## Model bench at ss, 0 C

- Seen: the `model` bench at ss, 0 C, 1.08 V stopped with "out of interval" on the SAE and RWL15
  measures of the control-delay deck (`signoff sim signoff/sram16x16.toml model --corner ss
  --samples 0 --at temp=0 --at vdd=1.08`).
- Cause: the measure windows closed 1.1 ns (SAE) and 1.2 ns (RWL15) after the launching pin
  edge in fast mode, sized at tt with half a count of room, and at ss, 0 C both edges came
  later (1.151 and 1.324 ns).
- Fix: the windows reach 1.8 and 2.0 ns in fast mode and 2.2 and 2.4 ns in slow mode. An edge
  launched half a count early still fails the measure, and the sequencer's logic bench checks
  each edge's half count. The same run then gave the model within 1.25% of the extracted read
  (delay notes).

## Read operating point at ss, 0 C below 1 V

- Seen: in the crossing runs one mismatch draw of the read bench at ss, 0 C stopped in its
  operating point with "timestep too small", at 0.9 V and at 0.8 V.
- Cause: bistable nodes that reset has not set at time zero (a sequencer flop's inverter, an
  address level shifter), on which KLU's Newton steps fail for some draws.
- Tried: `rshunt=1e12`, `itl1=1000 gminsteps=20`, and the Sparse solver (crossing notes). Only
  Sparse converged on every draw, and it took several times KLU's CPU time at ss, 85 C, 0.9 V.
- Not fixed: the read deck keeps KLU, and the failure stands in `signoff/pending`.

## Precharge windows swallowed on the control path

- Seen: at ss, 0 C the shared precharge control of the third release reached only 0.38 to
  0.44 V in its half-count low windows between accesses at 1.08 V, and never left VDD at
  0.8 V, so the first read after a write started 173.7 mV under VDD at 1.08 V (hand run of the
  read deck of commit 9d995fd with RWL5, RWL10 and PRE_N saved, `signoff sim
  signoff/sram16x16.toml read --corner ss --samples 0 --at speed=1 --at vdd=1.08 --at temp=0`).
- Cause: the control path (sram_ls and a `sg13g2_buf_8` on the column load) delays a falling
  control by 1.26 ns and a rising one by 0.61 ns at ss, 0 C, 0.8 V (hand deck of the path with
  70 fF of load). The weak cross-coupled PMOS of sram_ls, sized for the up-shift from 0.8 V,
  pulls its inner node up slowly, so every low window shrinks by about 0.65 ns.
- Fix: the read and write pairs have their own controls, so the read pair is precharged
  through every write and idle count and its low windows are a count or more. The six controls
  that reach the array go through `sram_ls_control`, a shifter of the same kind with four times
  the load PMOS, which needs no margin against a gate below 1.08 V. The path then gives 0.83 ns
  fall against 0.59 ns rise at 0.8 V, and 0.385 against 0.248 ns at 1.08 V. The read pair's
  lines now sit 0 mV under VDD as RWL rises at ss, 0 C, 1.08 V.
- Left: WPRE_N's half-count low window between two writes in a row (fast and slow mode) was
  still a runt at ss, 0 C (0.85 V at 1.08 V and VDD at 0.8 V with its `sg13g2_buf_8`). With
  the `sg13g2_buf_4` of commit ce4dd09 it reaches 0.02 V at 1.08 V and 0.13 to 0.20 V at
  0.9 V (CI run of that commit), and not 0.8 V. A bare half-count pulse does not
  pass the path at 0.8 V with any kit buffer from `sg13g2_buf_4` to `sg13g2_buf_16` (hand deck).
  The write lines then keep the last write's data until WDEN drives the next one, half a count
  before WWL opens, so a driver pulls one line up and the other down instead of pulling one
  down from VDD. Every march starts with 16 writes in a row and checks them. The read bench
  prints the window's level as `wpre_n_low_v`.

## Fast sensing at count 2 with the split precharge

- Seen: with RPRE_N held high until SAE falls, a fast read that senses at count 2 keeps the
  read precharge off up to count 3, which is the next accepting edge. Two fast reads in a row
  then leave the read lines no precharge between them, and at that edge `sense_last` would fall
  while the next read's count 0 rises, two taps moving at one edge.
- Cause: the fast read lasts three counts, and SAE from 2 to 3 fills the last of them.
- Fix: `SAE_FAST_HALVES` allows 2 and 3 only, `make seq-sweep` runs eight pairs, and the chain
  gate no longer needs `sense_last` in its enable.

## One clock gate on TCLK

- Seen: with the address and data gates moved behind the chain gate, `make seq-sta` on the
  first netlist gave -0.064 ns hold at the slow corner from SPEED and WE into the mode flops,
  and the flow then stopped in global placement (RSZ-3006, no buffer can be put before the
  kept gate on the net `write`, which had nine loads). Once placed, the routed timing gave
  -0.097 ns setup on the data check of `read_line_long` against `half_0`, -0.048 ns setup
  from `read_slow` into `hold_slow`, -0.009 ns recovery into the chain through a chain of
  resizer buffers on the reset net, and -0.005 ns on the gating check of `ready` into the chain
  gate.
- Cause: the address and data clocks trail the chain clock by a clock gate, about 0.15 ns
  before layout and 0.25 ns after it at the slow corner. The mode flags therefore settle later
  against the chain's half counts and count flops, and the pins must be held longer for the
  mode flops. The resizer dropped the delay cells and the reset leaf buffers that were not kept,
  and the larger chain buffer loaded the chain gate's output.
- Fix: count 0 and its half count are held by `read_0`, `write_0`, `half_read_0` and
  `half_write_0` for each kind of request, and `slow_0` marks a slow access, so no flag meets
  a tap before count 1. The data checks move to count 1, and the flag paths into `count_2`,
  `hold_slow` and `sense_last` get two counts as multicycle paths. `read` is a flop of its own
  and WPRE_N is built on WDEN, to keep `write` and `count_1` within the fanout limit. The
  synchroniser moves to the chain clock, the chain buffer becomes `sg13g2_buf_8`, a copy of
  `ready` drives the count 0 gates and RDY, A and D take `sg13g2_dlygate4sd3_1`, WE and SPEED
  `sg13g2_dlygate4sd2_1` with two `sg13g2_buf_1`, and EN reaches the second-level gate enables
  through `sg13g2_buf_1`. The flow keeps the new delay cells and buffers and the reset leaf
  buffers. `make seq-routed` on commit 9f4a7bf then gave 0.015 ns setup and 0.014 ns hold slack
  and no violation.

## Supply current of the single-gate sequencer

- Seen: `make seq-power` on commit 9f4a7bf gave 0.288 mA mean VDDL current over the power
  pattern and 12.6 uA with TCLK idle, against 0.267 mA and 38.6 uA with three gates on TCLK
  (commit d9983a9) and 0.235 mA before the split precharge (commit 96834b6).
- Cause: the idle saving is as planned, but the chain clock runs for about four counts of
  each access, and the timing fixes of the single gate put more load on it: the synchroniser's
  two flops, `ready_copy`, `slow_0`, a second count 0 latch and `sg13g2_buf_8` as the chain
  buffer.
- Tried: the synchroniser back on the address clock, whose gate then also runs in reset. The
  recovery of its release into the chain failed by 0.048 ns at the slow corner before layout.
- Not fixed: the sequencer's share of the macro's power row is higher than with three gates.

## SA offset set by the latch NMOS

- Seen: on the offset bench in the macro's read windows, the old amplifier gave 23.2 mV sigma at
  ss, 0 C, 0.9 V (4 times the input pair's Pelgrom figure) and 33.0 mV mean with 21.7 mV sigma
  at ss, 0 C, 0.8 V, so 97.9 mV as mean + 3 sigma (sense-amplifier notes, "Mismatch shares").
- Cause: with mismatch on one device group at a time, the latch NMOS (2 / 0.13 um) gave 22.0 mV
  and the input pair 8.3 mV. The 4 / 0.18 um pair also set a 249 mV kickback on the high line
  at tt, which the floating lines keep through the decision.
- Fix: latch NMOS 3 / 0.26 um, input pair 2 / 0.18 um, and output inverters 2 / 1 um to keep
  SAE to DOUT at tt where it was. The offset at ss, 0 C, 0.8 V fell to 43.4 mV as mean
  + 3 sigma (mean 3.8 mV), and the kickback at tt to 144 mV.

## Offset split under the read precharge at 0.8 V

- Seen: with the split stepped at count 0.5, the kickback bench saw 188 mV at SAE at ss, 0 C,
  0.8 V against 315 mV at 0.9 V and 1.2 V.
- Cause: RPRE_N passes an `sg13g2_buf_1`, an `sram_ls` and an `sg13g2_buf_8` and reaches 90%
  of VDD only 0.85 ns after its edge there, so the read precharge still held the lines.
- Fix: both SA benches step the split a quarter count before SAE.

## Mismatch draws follow the netlist order

- Seen: with the 16 cells of the offset bench replaced by their capacitance, single offsets
  moved by 7 to 15 mV.
- Cause: the kit draws mismatch per device at expansion, in netlist order and only for devices
  with `mm_ok=1`. The cells came before the amplifier, so removing them gave the amplifier
  other draws.
- Fix: the amplifier is the first instance of the SA benches, and the share script holds each
  frozen device's draws with a device of the same size on its bulk net.

## March progress by stopping and resuming the transient

- Seen: a march deck that stopped its transient every 20 ns with `stop when time > mark`,
  wrote the time reached to its run folder and resumed, stopped once at 20 ns, then printed
  "Too many iterations without convergence" on `resume` and began the analysis again
  (`signoff sim signoff/sram16x16.toml pattern --corner tt --samples 0 --at speed=1 --at
  vdd=1.2`, commit 57c2b0a). On a small RC deck the same loop ran to the end.
- Cause: not traced. ngspice prints no progress in batch mode (the kit's `.spiceinit` sets
  `norefvalue`) and writes the march's record only at the end.
- Fix: the deck runs the transient in one piece again, and `make march` estimates each march's
  simulated time from ngspice's CPU time so far against the CPU of the run that the README
  names.

## Slow-mode flops on a gate of their own

- Seen: with `count_2`, `half_2`, `hold_slow`, `sense_last` and `half_last` on a gate behind
  the chain gate and the synchroniser on a second one, `make seq-sta` at the slow corner gave
  0.006 ns of half-count open slack from `count_2` into `half_2`, and -0.017 ns with TCLK high
  for 0.45 ns. With a `sg13g2_buf_2` behind the slow gate, the gating check of `count_2` into
  that gate failed by 0.051 ns, and with the slow gate on the buffered chain clock the
  synchroniser's release failed its recovery check into the chain by 0.066 ns.
- Cause: the unbuffered gate shortens the high phase of its clock by about 0.08 ns at the
  slow corner, and `count_2`, with its many loads, reaches its latch late. Each buffer behind
  a gate delays what it clocks against the chain gate's output, which the slow gate's own
  enable is timed to, and against the chain clock, which the released flops take.
- Fix: `count_2` and `half_2` stay on the chain clock, and the synchroniser, `hold_slow`,
  `sense_last` and `half_last` share one unbuffered gate on the chain gate's output, whose
  enable does not include `count_2`. `make seq-sta` on commit dac3291 then gave 0.040 and
  0.108 ns at the slow corner, 0.034 and 0.042 ns at the fast one, and 0.034 ns of
  half-count open slack with TCLK high for 0.45 ns.

## Routed gating check of ready behind the slow gate

- Seen: `make seq-routed` on commit f6fb868 gave -0.028 ns of recovery from the
  synchroniser into the chain, -0.014 ns on the gating check of `ready` into the chain gate
  and -0.010 ns of pin hold from SPEED into a mode flop at the slow corner, with `ready_copy`
  a buffer on `ready`. Before layout every slack was 0.034 ns or more.
- Cause: the slow gate's clock pin and the two `sg13g2_buf_8` copies of the chain buffer load
  the chain gate's output, so every gated clock arrives later than on commit 9f4a7bf. The
  chain clock launches `ready` late against TCLK at the chain gate, the address clock takes
  the mode flops late against the pins, and the resizer puts buffers on `ready` ahead of the
  other two gates.
- Tried: the synchroniser's second flop as `sg13g2_dfrbpq_2` and the chain buffer copies
  as `sg13g2_buf_4` fixed the recovery and the pin hold. The worst slack was then on the
  gating checks of `ready`: -0.024 ns with `ready_copy` a buffer, and -0.001 to -0.004 ns
  with `ready_copy` a flop again (commit 6870eba, setup repair margins of 0.01 to 0.06 ns).
  A net of `ready` kept from the resizer gave -0.038 ns, and `ready` on the faster input of
  the data gate enable moved the worst slack to the chain gate (-0.008 ns, commit 8617e78).
- Not fixed then: the routed setup slack stayed a few picoseconds negative on the gating check
  of `ready`.
- Since: the flow's settings of "Supply current over the limit on the routed sequencer" leave
  no negative slack (setup 0.000 ns and hold 0.012 ns, worse of both corners, CI run of commit
  d28e24b).

## Model bench stopped by its time-out

- Seen: in the CI run of commit da4b751 the `model` bench (the delay decks and the model's
  reads at tt in both modes) was stopped after its 30 minutes, so `model_access_error` gave no
  value and the sign-off ended with an error on that row alone. The bench had finished its
  fast-mode decks and run the model, and was in its slow-mode decks.
- Cause: the bench took 662 s in the third release's CI. This machine runs the whole-macro decks
  about twice as slowly, and the run shared the cores with seven others.
- Fix: the bench's time-out is 90 minutes, as the marches have 150. The row and its bound are
  unchanged.
- Since: the bench runs its two modes side by side and took 1440 s in the CI run of commit
  5c42381, where the row gave 1.73%.

## Read split understated by the solver settings

- Seen: a reference run of the read at ss, 0 C, 1.08 V (gear, reltol 1e-4, trtol 7, 20 ps
  steps) gave a least split of 617.5 mV and 3.011 ns. The whole-macro decks' settings (gear,
  reltol 1e-3, trtol 20, 50 ps) gave 560.8 mV and 3.081 ns on the same deck, so every split
  and read-margin figure up to the CI run of commit da4b751 was low by up to 9%.
- Cause: the integration error of gear at these steps and tolerances, which trap at the same
  ones does not show on this deck. It was not traced further.
- Fix: the march, read and mode decks integrate with trap at the same steps and tolerances,
  which gave 617.5 mV and 3.041 ns there and 704.1 mV and 5.110 ns against the reference's
  706.9 mV and 5.081 ns in slow mode (bench-time notes, "Fifth release"). The power deck keeps
  gear until a reference run of it is made.

## Supply current over the budget and the 0.45 mA target

- Seen: the second cut's plan budgets 0.40 mA at tt and the fourth release's 0.45 mA, and the
  power bench gave 0.482 mA in the CI run of commit 803b966 and 0.490 mA in the CI run of
  commit 5c42381, both on the kit's plain cell netlists.
- Cause: the sequencer's clocked cells (see "Supply current over the limit on the routed
  sequencer" for their split) and the bit lines and sense amplifiers, which trimming moves by
  a few microamps at a time.
- Tried for the 0.40 mA budget, each on the netlist of commit 9681d7d with the power bench and
  the read bench at tt and ss:
  - `slow` and `write_slow` decoded from `fast` and `write` in place of two flops: 0.4767 mA
    against 0.480 mA, no read longer. Kept.
  - The slow-mode cells on a gate of their own: 0.4588 mA, but the slow read at ss, 0 C, 0.9 V
    grew from 4.606 to 4.667 ns, as the unbuffered gate delays `count_2`. Not kept.
  - The PRE_N and WDEN buffers halved: 0.4731 mA, with every read longer and the least split at
    tt 794 against 871 mV. Not kept.
- Tried for the 0.45 mA target, on the single-gate sequencer of the fourth release (power bench
  at tt unless said):
  - One clock gate on TCLK (commit 9f4a7bf): 0.525 mA (VDD 0.210, VDDL 0.315 mA), since its
    timing fixes put sixteen clock pins on the chain ("Supply current of the single-gate
    sequencer").
  - The synchroniser and the slow-mode flops on a gate behind the chain gate (commit dac3291):
    0.4978 mA.
  - That and `ready_copy` a buffer on `ready` (commit 6225572): 0.4893 mA, but the routed
    gating check of `ready` failed ("Routed gating check of ready behind the slow gate"). Not
    kept.
- Fix kept: the slow gate, `ready_copy` a flop, the RPRE_N, WPRE_N and WDEN buffers as
  `sg13g2_buf_4`, the SA's output inverters at 1.2 / 0.6 um and the chain buffer as
  `sg13g2_buf_4` gave 0.4902 mA (VDD 0.2080, VDDL 0.2822 mA) on commit ce4dd09.
- Left: both the budget and the target, in `signoff/pending`.

## Supply current over the limit on the routed sequencer

- Seen: the supply row's bench simulates the synthesised sequencer on the kit's plain cell
  netlists with no wire load and one word throughout, and gave 0.490 mA. With every kit cell
  taken from its own layout, extracted, the same bench gave 0.4994 mA (hand run of `signoff
  sim signoff/sram16x16.toml power --corner tt --samples 0` on commit 4dfebb1). On the routed
  sequencer with its SPEF wire loads and a new word at each write-read pair (3, 12, 5, 10, 6),
  the bench `power_routed` gave 0.5639 mA (VDD 0.2134, VDDL 0.3505 mA) on the same commit.
- Cause: the sequencer alone on that pattern (`benches/checks/seq_power_split.py`) drew
  270.9 uA on the synthesised netlist and 320.7 uA on the routed one. The flow added 27 port
  buffers (17.5 uA), 8 repair buffers (7.7 uA) and a copy of the chain buffer with its clock
  wiring (15 uA more in the clock buffers). The moving address adds the address delay cells
  and flops on VDDL and the predecoders and word lines on VDD. Under all of it, the clocked
  cells draw about 190 uA of the 311 uA, and the bit lines and sense amplifiers about half of
  VDD (power notes).
- Tried, in this order:
  - The flow leaves the ports unbuffered, places without timing and skips the repair after
    global routing (`flow/config.mk`), with RDY's own buffer kept. The routed sequencer fell
    to 311.5 uA and the macro to 0.5568 mA. The routed slacks became 0.000 / 0.055 ns at the
    slow corner and 0.032 / 0.012 ns at the fast one. Kept. `DONT_BUFFER_PORTS` alone gave
    -0.002 ns on the gating check of `ready`, since timing-driven placement then removed RDY's
    buffer.
  - The load PMOS of `sram_ls_control` at 0.75 um in place of 1.2 um took 2.2 uA off VDD
    (0.5618 mA before the first change), but at ss, 0 C, 0.8 V the read bench's least split
    fell from 256.5 to 237.7 mV and the read lines sat 31 mV under VDD as RWL rose, against
    18 mV. Not kept, since the saving is under half a percent.
  - The SA keeper PMOS at 0.5 um in place of 1 um, in the schematic and the layout. The
    macro fell to 0.5542 mA (VDD 0.2114, VDDL 0.3428 mA), with read access 2.2687 ns at tt
    and 2.990 ns at ss, 0 C, 1.08 V against 2.2696 and 2.9928 ns before, and `signoff run
    signoff/sram_sa.toml` passed. Kept.
- Left: 54 uA over the limit. The slow-mode cells that the chain clock runs in every fast
  access (`slow_0`, `count_2`, `half_2` and the slow gate's clock pin, 19 uA) and the second
  chain buffer (15 uA) are the largest parts left, and taking both off would still leave the
  macro about 20 uA over. Moving the slow-mode cells failed timing in the fourth release
  ("Slow-mode flops on a gate of their own"). The row stands in `signoff/pending`.

## Shorter sense window in fast mode with the kit cells extracted

- Seen: the least split of the fast read at ss, 85 C, 1.08 V fell from 584.9 to 520.3 mV when
  every kit cell was taken from its extracted layout (hand runs of `signoff sim
  signoff/sram16x16.toml read --corner ss --at speed=1 --at temp=85 --at vdd=1.08 --samples 0`
  on commits 62a3d84 and 4dfebb1), and read access there fell from 3.029 to 2.971 ns. The
  halved SA keeper then gave 517.4 mV and 2.953 ns (CI run of commit 9f9d0e1). The fast
  march's least split at ss fell from 731.4 mV (CI run of commit 5c42381) to 659.0 mV (CI run
  of commit 9f9d0e1, with the keeper halved as well).
- Cause: the read word lines rise at the same time in both runs, but SAE rises 57 ps sooner
  with the extracted cells (0.346 against 0.403 ns after RWL, the mean over the run's six
  reads, from the saved waveforms of the same runs), so the read lines split for 14% less time. Which of the kit cells on the SAE path
  gives most of it was not traced.
- Fix: none. The fast read rule holds 4.4 times over (8.87 against 2), and the figures in the
  datasheet and the README are now taken with the extracted cells.

## Half-count margin lost at TCLK high 0.45 ns

- Seen: `SEQ_HIGH=0.45 make seq-sta` on the netlist of commit 465892d gave -0.010 ns of
  half-count open slack at the slow Liberty corner, against 0.034 ns on commit de2d6cb.
- Cause: the margin at 0.5 ns fell from 0.084 to 0.040 ns as the sequencer changed after
  commit de2d6cb (slow gate, `ready_copy`, buffers), and the notes kept the older table. Which
  change took it was not traced.
- Fix: none yet. The range stays 0.45 to 0.55 ns, the datasheet gives the margin, and the row
  stands in `signoff/pending`.

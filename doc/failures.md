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
  at 0.8 V (crossing notes), so the read rule is not met there and stands in `signoff/pending`.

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

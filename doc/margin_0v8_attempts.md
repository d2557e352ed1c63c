# Read margin at 0.8 V in slow mode

A read counts only if the read bit-line split at SAE is at least twice the sense amplifier's
offset (mean + 3 sigma). In slow mode the sequencer raises RWL_EN at count 0.5 and SAE at
count 2, and SAE lasts two counts. At ss, 0 C and VDD 0.8 V every word reads right, but the
least split at SAE is 123 mV in the read bench and 103 mV in the march (CI run of commit
803b966). The SA offset bench gives 103.0 and 105.6 mV in two mismatch draws there, so the
rule is missed at the 0.8 V stretch point.

## Cause

We followed the worst column of each read in the read bench at ss, 0 C, 0.8 V on the netlist
of commit a0c80cf (`build/base_read08`), and the SA in hand runs of the `sa_offset` deck on the
nominal ss models:

- The bit lines begin to split only about 3.5 ns after the accepting edge, because the address
  path is slow at 0.8 V (design failure notes, "The 0.8 V slow march at ss in five counts").
  SAE reaches the SAs at 3.9 ns, so the lines split for about 0.4 ns before SAE, at about
  0.6 mV/ps. The split keeps growing to 540 mV by 5 ns.
- In the SA, the input pair pulls INTL and INTR down within 0.3 ns of SAE. SETB and RSTB then
  sit near mid-rail with the latch devices in weak inversion. With a 45 mV split the latch took
  1.8 ns to bring SET up, and DOUT rose 0.35 ns after that through DOUTB and the keeper.
- The offset bench reads the decision 1.9 ns after its SAE source rises. At 0.8 V the two kit
  buffers in front of the SA take 0.6 ns of that, so the SA has 1.4 ns, and a split that does
  not set DOUT within that time counts as offset. The nominal ss models give 96 mV, so both
  draws are about +100 mV for this reason and not from mismatch.

The split can therefore be raised by sensing later, and the offset lowered by a latch and an
output stage that decide sooner at 0.8 V.

## Attempts

Each attempt is a commit on this branch. Every figure below comes from `signoff sim` on the
extracted array and the schematic periphery, with these commands (the `--out` folder names
the run):

    signoff sim signoff/sram16x16.toml read --corner ss --samples 0 -j 1 --at temp=0 --at vdd=0.8 --at speed=0 --out build/<run>
    signoff sim signoff/sram16x16.toml read --corner ss --samples 0 -j 1 --at temp=0 --at vdd=0.9 --at speed=0 --out build/<run>
    signoff sim signoff/sram16x16.toml read --corner ss --samples 0 -j 1 --at temp=0 --at vdd=1.08 --at speed=1 --out build/<run>
    signoff sim signoff/sram16x16.toml read --corner tt --samples 0 -j 1 --at temp=27 --at vdd=1.2 --at speed=1 --out build/<run>
    signoff sim signoff/sram16x16.toml sa_offset --corner ss --samples 2 -j 1 --at temp=0 --at vdd=0.8 --out build/<run>

The SA offset was also run with `--at vdd=0.9` and `--at vdd=1.08`. The sequencer was checked
with `make seq-sta` and `make seq-tb`, and attempt C also with `make seq-sweep`. Mean + 3 sigma
is the figure that signoff prints for the two draws. CPU times are the user time of each
`signoff sim`, ngspice included. The slow read samples Q 6.5 ns after the accepting edge.

| | commit | least split, 0.8 V (mV) | read access, 0.8 V (ns) | SA offset, 0.8 V, two draws (mV) | mean + 3 sigma (mV) | split over mean + 3 sigma | rule |
|---|---|---|---|---|---|---|---|
| before | a0c80cf | 122.6 | 5.664 | 103.0, 105.6 | 109.9 | 1.12 | missed |
| A, SAE at 2.5 counts | 7b70aef | 361.6 | 6.093 | no flip within 127 | | | missed |
| B, faster SA | ad41478 | 122.7 | 5.377 | 50.1, 56.7 | 67.3 | 1.82 | missed |
| C, SAE from 2.5 to 4.5 counts | 22567f3 | 358.9 | 6.058 | 103.0, 105.6 | 109.9 | 3.27 | met |

The figures at the other points:

| | read, ss 0.9 V slow (ns, mV) | read, ss 1.08 V fast (ns, mV) | read, tt 1.2 V fast (ns) | SA offset 0.9 V (mV) | SA offset 1.08 V (mV) | setup / hold slack, slow Liberty (ns) |
|---|---|---|---|---|---|---|
| before | 4.609, 607 | 2.954, 466 | 2.199 | 5.7, 21.0 | -4.3, 11.2 | 0.014 / 0.162 |
| A | 5.043, 700 | not run | not run | 27.9, 38.3 (1.5 counts) | not run | 0.014 / 0.162 |
| B | 4.512, 607 | 2.943, 434 | not run | 5.7, 18.5 | -1.8, 13.7 | 0.014 / 0.162 |
| C | 5.012, 700 | 2.945, 556 | 2.196 | 5.7, 21.0 | -4.3, 11.2 | 0.012 / 0.162 |

The runs of the design before are `build/base_read08` (162 s), `build/base_read_0.9` (162 s),
`build/base_read_1.08f` (111 s), `build/base_read_tt` (125 s) and `build/base_sa08`,
`build/base_sa_0.9` and `build/base_sa_1.08` (33, 27 and 21 s). At the fast Liberty every
attempt keeps 0.012 ns setup and 0.065 ns hold slack.

### A: SAE at 2.5 counts

`SAE_SLOW_HALVES` goes from 4 to 5. RWL_EN then lasts to count 2.5 and the precharge stays off
to count 3, but SAE still ends at count 4, so it is 1.5 counts wide. The sequencer keeps its
slack and its logic bench passes.

- The least split at 0.8 V rose to 361.6 mV, with Q 6.093 ns after the edge
  (`build/tryA_read_0.8`, 147 s). At 0.9 V the read gave 5.043 ns and 700 mV
  (`build/tryA_read_0.9`, 157 s).
- For the offset the bench's SAE was narrowed to match, with `--at sae_width=1.425e-9`
  (`build/tryA_sa08`, 23 s). Neither draw flipped within the search range of 127 mV. A hand
  run of the same decks with a first step of 128 mV and eight decisions
  (`build/tryA_sa08_wide`, 31 s) found no flip up to 247 mV, because the bench then reads the
  decision only 0.9 ns after SAE reaches the SA. At 0.9 V the narrower window gave 27.9 and
  38.3 mV, 55.0 mV as mean + 3 sigma (`build/tryA_sa09`, 25 s).

The rule is missed. The split triples, but by the bench the shorter window leaves the SA no
time to decide at 0.8 V.

### B: a faster-deciding SA

The latch PMOS (XP3, XP4) goes from 2 to 1 um, and the output inverters (XP7, XP8 / XN5, XN6)
from 1.2 / 0.6 to 4 / 2 um. We screened sizes with copies of the offset deck on the nominal ss
models at 0.8 V (changed devices without junction areas), where the search gave 96 mV before:

| change | offset (mV) |
|---|---|
| latch NMOS and PMOS 4 um, or latch PMOS alone 4 um | no flip within 127 |
| tail 1 um | no flip within 127 |
| output inverters 0.6 / 0.3 um | no flip within 127 |
| output inverters 2.4 / 1.2 um | 68.6 |
| output inverters 4 / 2 um | 60.9 |
| output inverters 4 / 2 um, set and reset pull-downs 4.8 um | 62.8 |
| output inverters 4 / 2 um, latch PMOS 1 um | 51.4 |
| output inverters 4 / 2 um, latch PMOS 0.5 um | 47.6 |
| a PMOS pull-up on DOUT behind a third inverter | 106.2 |

A weaker latch PMOS lets SETB and RSTB fall further before the PMOS pair takes part, and the
larger inverters turn SET and RST on sooner and drive XN7 and XN9 harder. We kept 1 um rather
than 0.5 um for the PMOS, since a smaller device adds mismatch for 4 mV of gain.

- SA offset at 0.8 V: 50.1 and 56.7 mV, 67.3 mV as mean + 3 sigma (`build/tryB_sa_0.8`,
  28 s). At 0.9 V 5.7 and 18.5 mV (`build/tryB_sa_0.9`, 26 s), at 1.08 V -1.8 and 13.7 mV
  (`build/tryB_sa_1.08`, 21 s).
- The read at 0.8 V gave 5.377 ns, 0.29 ns sooner, with the split unchanged at 122.7 mV
  (`build/tryB_read_0.8`, 152 s). At 0.9 V it gave 4.512 ns and 607 mV (`build/tryB_read_0.9`,
  153 s), and in fast mode at 1.08 V 2.943 ns and 434 mV (`build/tryB_read_1.08f`, 111 s).

The rule is missed, with the split at 1.82 times the offset. Against the larger draw alone it
would be met (2.16 times 56.7 mV), but the march's 103 mV would not.

### C: SAE from 2.5 to 4.5 counts

SAE starts at count 2.5 as in A but stays two counts wide. A new flop `sense_slow` covers count
3 of a slow read that senses at 2.5 or later, and a latch `half_last` on the chain clock
repeats it half a count later, so SAE ends at count 4.5. The logic bench now expects SAE to
end by count 4.5 in slow mode. The attempt took three commits:

| commit | change | read 0.8 V (ns, mV) | read 0.9 V (ns, mV) | read 1.08 V fast (ns, mV) | read tt (ns) | setup slack, slow (ns) |
|---|---|---|---|---|---|---|
| 2ebba20 | latch loaded from `sense_last`, its SAE tap gated by `read_slow` | 6.084, 367 | 5.047, 701 | 2.975, 545 | 2.221 | 0.004 |
| f6b661e | `chain_buffer` as `sg13g2_buf_4` | 6.056, 357 | 5.009, 700 | 2.946, 571 | 2.185 | 0.019 |
| 22567f3 | latch loaded from `sense_slow` | 6.058, 359 | 5.012, 700 | 2.945, 556 | 2.196 | 0.012 |

The extra clock pin of the first commit made the fast read 22 ps slower at tt, past the 2.2 ns
target, which the larger chain buffer recovers. `make seq-sweep` then found a half-count SAE
pulse at the accepting edge with fast sensing at count 2 and slow at 2.5, because a fast read
that senses at count 2 keeps `sense_last` high up to the next accepting edge, where the mode
flags change. Gating the latch input with `read_slow` instead left 0.000 ns of setup slack,
with 55 ps borrowed at the latch, and with `hold_slow` -0.021 ns of half-count open slack
(neither kept as a commit), so `sense_slow` is a flop of its own. The runs of the last
commit are `build/tryC5_read_0.8` (155 s), `build/tryC5_read_0.9` (160 s),
`build/tryC5_read_1.08f` (114 s) and `build/tryC5_read_tt` (126 s).

- The least split at 0.8 V is 358.9 mV, 3.27 times the offset of 109.9 mV. The SA and its
  offset are those of commit a0c80cf, and the SA has the same two counts of SAE.
- The march at ss, 0 C, 0.8 V on the netlist of commit 2ebba20 read all 512 bits with a least
  split of 328.0 mV, 2.98 times the offset (`signoff sim signoff/sram16x16.toml pattern
  --corner ss --samples 0 -j 1 --at temp=0 --at vdd=0.8 --at speed=0 --out
  build/tryC_pattern_0.8`, 1293 s).
- `make seq-sta` gives 0.012 ns setup and 0.162 ns hold slack at the slow Liberty, against
  0.014 ns before, and 0.044 ns half-count open slack against 0.069 ns. Every pair of
  `make seq-sweep` passes the logic bench with non-negative slack, and `make seq-sim` checked
  5216 bits of random traffic on the macro model without a failure.

The rule is met at the 0.8 V read and march. The costs:

- The slow read at 0.9 V, which the sequencer cannot tell from 0.8 V, takes 5.012 ns against
  4.609 ns, inside the 12 ns limit. At 0.8 V Q comes 0.44 ns before the sample at 6.5 ns,
  against 0.84 ns before.
- The sequencer has one flop, one latch and a larger chain buffer more, whose current was not
  measured. The routed sequencer, which had 0.008 ns of setup slack, has not been through the
  flow with them.
- SAE at the SAs now falls 6.9 ns after the accepting edge at 0.8 V, 0.9 ns into the next
  access, against 6.4 ns before. The read bit lines then float about 0.09 V above VDD in the
  next access's first counts, against 0.03 V before. This is common mode on both lines and
  was not traced further.

## Decision window of the offset bench

The `sa_offset` deck reads DOUT at 0.7 ns plus the SAE width, whereas SAE reaches the SA 0.6 ns
after its source at ss, 0 C, 0.8 V (0.4 ns at 0.9 V). In the read bench the SAs keep their
whole SAE pulse, which at 0.8 V lasts from 3.9 to 6.4 ns after the edge before and from 4.3 to
6.4 ns in attempt A. We reran the decks of the offset runs above by hand with the decision
read at 1.2 ns plus the width, at the end of the SA's own SAE:

| SA and width | two draws (mV) | mean + 3 sigma (mV) |
|---|---|---|
| before, 1.9 ns (`build/win_base_sa08`) | 53.8, 60.5 | 71.4 |
| before, 1.425 ns as in A (`build/win_tryA_sa08`) | 99.1, 99.6 | 100.5 |
| B, 1.9 ns (`build/win_tryB_sa08`) | 27.2, 36.2 | 50.8 |

With this window A (361.6 against 201 mV) and B (122.7 against 101.6 mV) would meet the rule
at the read, and the design before would still miss it. The rule figures above use the bench
as it stands. Moving its decision point changes the offset rows, so it is not part of any
attempt.

## Not run

- Only ss at 0 C was simulated at 0.8 V, with two mismatch draws for the offset, so the sigma
  is a rough one. No other corner, temperature or draw of the read was run.
- The march ran for attempt C only, on commit 2ebba20 rather than the last commit of C.
- Attempt A was not run in fast mode, attempt B not at tt, and neither was marched.
- The power, mode and model benches, the sequencer's flow and the SA offset at the other
  corners were not run for any attempt, nor were the Python tests of `make test`, because
  pytest is not installed on this machine.

## Outcome

The three attempts are kept as commits in the history behind this note, and none of them is in
the product. C meets the rule at the 0.8 V read and march, but it changes the sequencer, so the
supply current (18 uA under its limit at tt), the routed sequencer's slack (0.008 ns) and every
slow-mode row would need running again. That did not fit this release, so the 0.8 V read margin
stands in `signoff/pending` with C as the way to close it. With mismatch in the whole macro the
0.8 V read is tighter still: two draws of the read bench at ss, 0 C, 0.8 V, run with the
Sparse solver, gave a least split of 56.9 mV, against 122.6 mV for the nominal run (crossing
notes).

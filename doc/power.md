# Supply current

The supply-current row runs the power bench at tt, 1.2 V, 27 C in fast mode: one access every
10 ns (100 MHz), write and read alternating, every D bit changing before each write, each Q
loaded by 10 fF and a kit inverter. The bench prints the mean current of VDD and of VDDL apart
over the accesses after the first two.

## Measured parts

| part | rail | current | run |
|---|---|---|---|
| whole macro, extracted array | VDD | 0.221 mA | CI run of commit 803b966 |
| whole macro, extracted array | VDDL | 0.260 mA | same run |
| whole macro | both | 0.482 mA | same run |
| sequencer alone, same pattern, outputs loaded by 5 fF | VDDL | 0.235 mA | `make seq-power`, netlist of commit 803b966 |
| sequencer alone, idle between accesses | VDDL | 39 uA | same run |
| SA output stage (2.4 um pull-downs, 1 um keeper) against the earlier 1.2 and 0.7 um | VDD | 4.7 uA | hand run of the power deck on the same netlist with the earlier sizes (0.477 mA) |
| VDDL less the sequencer: the VDDL side of the 25 input level shifters, the 16 DOUT level shifters and the Q buffers | VDDL | 0.026 mA | difference of the two runs |

The sequencer is half of the macro's current. Of its 0.235 mA, 39 uA is TCLK at 1 GHz into
the three clock gates while idle; the rest, about 2.35 pJ an access, is the gated clocks of 32
flops and three latches, the 23 delay cells on the request pins (every D bit changes before
each write in this pattern) and the controls.

VDD carries the array, precharge, write drivers, sense amplifiers, decoder, the VDD side of
the input level shifters and the control buffers. Splitting it by block was tried by giving
each block its own zero-volt source in a copy of the power deck; the operating point then
failed (gmin and source stepping both), with and without `rshunt`, so the VDD figure is not
split by measurement. With the extracted bit-line capacitance (14.6 to 17.2 fF of wire, plus
1.5 fF from the periphery estimate and the device loads), each write recharges one write bit
line of each of the 16 columns and each read one read bit line, which puts the bit lines at
roughly a fifth of the VDD current; this is an estimate, not a measurement.

## Against the budget

The plan of the second cut sets a budget of 0.40 mA at tt on the extracted array. The macro
draws 0.482 mA in the CI run of commit 803b966, under the specification's 0.5 mA but 0.082 mA
over the budget, and the miss stands in `signoff/pending`. That commit keeps attempt 1 below
and adds the stronger SA output stage, which meets the 2.2 ns read-access target at tt
(2.199 ns in the CI run against 2.202 ns in a hand run of the same read deck without it) for
4.7 uA of VDD. The first cut drew 0.493 mA on the schematic with wire estimates, 0.278 mA of
it in its sequencer. The second cut's sequencer has fewer clock edges an access but two more
flops on the chain clock and a strong `count_1` for the read access, and the extracted bit
lines are about three times the first cut's wire estimate. The attempts below
show that trimming flops and buffers moves the macro by a few microamps. The largest saving
found, 18 uA from taking the slow-mode elements off the chain clock, costs slow-mode read
access, and even with it the macro stays about 0.06 mA over the budget.

## Where the sequencer's current goes

We split the sequencer's current by cell group in a copy of `benches/tb/seq_power.sp` in
which each group has its own 1.2 V source, on the netlist of commit 9681d7d (0.2379 mA from
`make seq-power` on the same netlist):

| group | current (uA) | idle (uA) |
|---|---|---|
| chain flops and latches (6 and 3) | 68.0 | 0.0 |
| clock gates (3 `sg13g2_lgcp_1`) | 47.6 | 38.4 |
| data flops (16) | 31.3 | 0.0 |
| clock and reset buffers | 29.4 | 0.0 |
| address flops (12) | 24.2 | 0.0 |
| output, enable and decode gates | 23.0 | 0.1 |
| delay cells (23) | 12.7 | 0.0 |

A kit cell deck at tt, 1.2 V and 1 GHz gave 16 fC a cycle for a `sg13g2_dfrbpq_1` whose D
does not move, 12 fC for a `sg13g2_dllrq_1` and 12 fC for a closed `sg13g2_lgcp_1`. A gate on
TCLK costs at every TCLK cycle about what a flop costs at every edge it receives, so a new
gate on TCLK pays only where it stops several flops at most accesses. Holding every D constant
in the power deck took 28.6 uA off (0.2093 mA). The delay cells carry at most 12.7 uA of
that, and the rest is the data flops and DQ.

The ideas below were screened on the same deck, one ngspice thread each, and were not
carried to the macro:

- D delay cells as `sg13g2_dlygate4sd1_1`: 0.2363 mA. This is the cell that the hold fix in
  the design failure notes ("First write lost again at ss, 0 C, fast mode") replaced, so the
  1.6 uA is not worth the hold margin.
- The chain gate driving the chain without `chain_buffer`: 0.2304 mA, with SAE 2.9 ps later at
  tt, which would lengthen the read access.
- `count_2`, `half_2` and `sense_last` on a fourth gate on TCLK: 0.2308 mA, but 51.9 uA while
  idle, so it loses as soon as accesses are more than about 15 counts apart.
- The data gate clocked by the address gate's output: STA at the slow corner gave -0.015 ns
  setup (`write` into `sense_last`) and 0.001 ns hold on D, so it was not simulated.

## Reduction attempts

Each attempt was checked with `make seq-sta`, `make seq-tb`, `make seq-sweep`, the power
bench and the read bench, run from a copy of the tree holding the change, on the netlist of
commit 9681d7d (slow accesses of five counts, the earlier SA output stage). The commands were:

- `signoff sim signoff/sram16x16.toml power --corner tt --samples 0 -j 1 --out build/p_attemptN`
- `signoff sim signoff/sram16x16.toml read --corner tt --samples 0 --at speed=1 --at temp=27 --at vdd=1.2 -j 1`
- `signoff sim signoff/sram16x16.toml read --corner ss --samples 0 --at speed=1 --at temp=0 --at vdd=1.08 -j 1`
- `signoff sim signoff/sram16x16.toml read --corner ss --samples 0 --at speed=0 --at temp=0 --at vdd=0.9 -j 1`

An attempt is kept only if no read access grows past the figures before it: 2.2018 ns at tt
in fast mode, 2.955 ns at ss, 0 C in fast mode and 4.606 ns at ss, 0 C in slow mode at 0.9 V.
The first row of the table holds those figures and the power of commit 72de2bf.

| attempt | i_supply_ma | i_vdd_ma | i_vddl_ma | read tt (ns) | read ss fast (ns) | read ss slow (ns) | kept |
|---|---|---|---|---|---|---|---|
| before | 0.480 | 0.216 | 0.264 | 2.2018 | 2.955 | 4.606 | |
| 1, `slow` and `write_slow` decoded | 0.47668 | 0.21633 | 0.26035 | 2.1991 | 2.9526 | 4.6060 | yes |
| 2, slow-mode elements on their own gate | 0.45875 | 0.21773 | 0.24102 | not run | not run | 4.667 | no |
| 3, PRE_N and WDEN buffers halved | 0.4731 | 0.21187 | 0.26123 | 2.2017 | 2.9577 | 4.6069 | no |

Every read run read all words back.

### Attempt 1: `slow` and `write_slow` decoded

`slow` and `write_slow` were flops on the address clock. They are now gates on `fast` and
`write`, so 10 flops instead of 12 clock at every accepted request. Both flags meet only taps
that are low at the accepting edge, so a transient on them cannot reach an output, and
neither is on a data check. STA gave setup and hold slacks of 0.014 and 0.162 ns at the slow
corner and 0.012 and 0.065 ns at the fast corner, and `half_count_open_slack_ns` is unchanged.
Both logic runs printed `failures = 0` and `unknown_outputs = 0`, and `make seq-sweep` passed
every pair with a worst setup slack of 0.012 ns and a worst hold slack of 0.057 ns. The
sequencer alone drew 0.2348 mA in `make seq-power` (0.2379 mA before). The macro saves about
3 uA on VDDL, and every read access is equal or shorter. Kept.

### Attempt 2: slow-mode elements on their own gate

On top of attempt 1, `count_2`, `hold_slow`, `half_2` and `sense_last` (the last only while
`SAE_FAST_HALVES` is not 4) were moved to a second `sg13g2_lgcp_1` clocked by the chain gate's
output ahead of `chain_buffer` and opened by `count_0` AND `slow`, `hold_slow` or
`sense_last`. Idle TCLK never reaches it, and `chain_buffer` drives five loads instead of
nine. STA gave 0.018 and 0.162 ns at the slow corner and 0.012 and 0.065 ns at the fast
corner, but `half_count_open_slack_ns` fell to 0.054 ns (0.004 ns with TCLK high for
0.45 ns). The logic runs and `make seq-sweep` passed. In the seq_power deck the sequencer
drew 0.2165 mA with SAE 9 ps earlier in fast mode, and the macro drew 18 uA less than with
attempt 1 alone.

The read bench at ss, 0 C, 0.9 V in slow mode gave 4.667 ns against 4.606 ns. The second gate
drives its loads without a buffer, so at the slow corner its clock reaches `count_2` 0.06 ns
later than the chain clock did before, and `count_2` starts SAE in slow mode. STA put the
slow-mode SAE rise 0.054 ns later than before.
Keeping `count_2` on the chain clock would remove this, but it leaves six loads on
`chain_buffer` beside the second gate's clock pin on the chain gate. A screening netlist with
six loads left (`count_2`, `half_2` and `sense_last` moved, `hold_slow` kept) put SAE 4.6 ps
later in fast mode at tt, so the tt read would likely grow. Reverted.

### Attempt 3: PRE_N and WDEN buffers halved

On top of attempt 1, `cells/gen_top.py` placed `sg13g2_buf_4` in place of `sg13g2_buf_8` for
PRE_N and WDEN. VDD fell by 4.5 uA, but every read grew: 2.2017 ns at tt (2.1991 ns with
attempt 1 alone), 2.9577 ns at ss, 0 C in fast mode and 4.6069 ns in slow mode. The least
split at tt fell from 871 to 794 mV. Reverted.

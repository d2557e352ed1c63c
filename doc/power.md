# Supply current

The supply-current row runs the power bench at tt, 1.2 V, 27 C in fast mode: one access every
10 ns (100 MHz), write and read alternating, every D bit changing before each write, each Q
loaded by 10 fF and a kit inverter. The bench prints the mean current of VDD and of VDDL apart
over the accesses after the first two.

## Measured parts

| part | rail | current | run |
|---|---|---|---|
| whole macro, extracted array | VDD | 0.216 mA | `signoff sim signoff/sram16x16.toml power --corner tt`, netlist of commit 72de2bf |
| whole macro, extracted array | VDDL | 0.264 mA | same run |
| whole macro | both | 0.480 mA | same run |
| sequencer alone, same pattern, outputs loaded by 5 fF | VDDL | 0.238 mA | `make seq-power`, netlist of commit 72de2bf |
| sequencer alone, idle between accesses | VDDL | 39 uA | same run |
| VDDL less the sequencer: the VDDL side of the 25 input level shifters, the 16 DOUT level shifters and the Q buffers | VDDL | 0.026 mA | difference of the two runs |

The sequencer is half of the macro's current. Of its 0.238 mA, 39 uA is TCLK at 1 GHz into
the three clock gates while idle; the rest, about 2.4 pJ an access, is the gated clocks of 34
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
draws 0.480 mA, under the specification's 0.5 mA but 0.08 mA over the budget, and the miss
stands in `signoff/pending`. The first cut drew 0.493 mA on the schematic with wire estimates,
0.278 mA of it in its sequencer. The second cut's sequencer has fewer clock edges an access
but two more flops on the chain clock and a strong `count_1` for the read access, and the
extracted bit lines are about three times the first cut's wire estimate. The next saving
would come from the sequencer: the request delay cells and the data flops switch on every
write in this pattern.

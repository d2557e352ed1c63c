# Supply current

Two rows hold the macro's supply current at tt, 1.2 V, 27 C in fast mode, each the mean of
I(VDD) + I(VDDL) over eight accesses in steady state. Both run the same pattern:

- one access every 10 ns (100 MHz), write and read alternating, TCLK free-running at 1 GHz
  through an `sg13g2_buf_2`;
- every D bit changes before each write, and each read returns the word just written, so every
  Q bit turns at each read;
- each Q and RDY is loaded by an `sg13g2_inv_1` and 10 fF, and the pin drivers (`sg13g2_buf_2`)
  and the load inverters sit on a bench rail of their own;
- the array is its extraction, the periphery its schematics with the wire estimates of
  `sram_periphery_wires`, and every kit cell (the sequencer's, the control buffers and the
  Q drivers) is taken from the kit's own layout, extracted.

| row | bench | sequencer netlist | address |
|---|---|---|---|
| `supply_current` (the specification's) | `power` | synthesised (`build/seq/sram_seq.spice`), no wire load | word 3 throughout |
| `supply_current_routed` (our own) | `power_routed` | routed (`build/flow/sram_seq_routed.spice`), each net's SPEF capacitance | a new word at each write-read pair: 3, 12, 5, 10, 6 |

## Figures

| row | sequencer netlist | address | VDD (mA) | VDDL (mA) | total (mA) | limit |
|---|---|---|---|---|---|---|
| `supply_current` | synthesised, no wire load | word 3 | 0.2020 | 0.2952 | 0.4973 | 0.5 mA, met |
| `supply_current_routed` | routed, SPEF loads | 3, 12, 5, 10, 6 | 0.2114 | 0.3428 | 0.5542 | 0.5 mA, missed |

Both figures are from the CI run of commit d28e24b (`.ci/run` on a clean clone with an empty
HOME, 8 cores). The power benches measure current only and do not check the words read.

The routed run is the one a chip using the macro sees, and it misses the 0.5 mA limit. The
miss stands in `signoff/pending` with three recorded attempts (design failure notes, "Supply
current over the limit on the routed sequencer").

## Where the VDD current goes

We split VDD on the routed power bench (`power_routed`) in a copy of its deck written by
`benches/checks/power_split.py`, in which every block has its own VDD source. Zero-volt
sources in series with VDD fail the operating point on this netlist as before (dynamic and
true gmin stepping), but separate sources at VDD from ground, with `rshunt=1e12`, converge at
once. In that copy only, the precharge has its read and write pairs on sources of their own,
and the SA its output inverters and keeper (XP7, XP8, XP10, XP12). Each charge is taken over
the bench's four write-read pairs (26 to 106 ns) and divided by four. The run was
`signoff sim build/checks/power_split/split.toml power_split --corner tt --samples 0 -j 1`
on commit 4dfebb1, with the scratch configuration that the script writes beside the deck.

| block | charge per pair (pC) | current at a pair per 20 ns (uA) |
|---|---|---|
| read precharge, 16 read pairs | 0.738 | 36.9 |
| SA latch, input pair and reset, 16 | 0.651 | 32.6 |
| SA output inverters and keeper, 16 | 0.437 | 21.9 |
| write precharge, 16 write pairs | 0.403 | 20.2 |
| decoder and word-line drivers | 0.331 | 16.6 |
| SAE buffer (`sg13g2_buf_8`) | 0.292 | 14.6 |
| write drivers, 16 | 0.286 | 14.3 |
| DQ shifters, 16 `sram_ls` | 0.226 | 11.3 |
| WDEN buffer (`sg13g2_buf_4`) | 0.164 | 8.2 |
| WPRE_N buffer (`sg13g2_buf_4`) | 0.124 | 6.2 |
| RPRE_N buffer (`sg13g2_buf_4`) | 0.122 | 6.1 |
| RWL_EN buffer (`sg13g2_buf_4`) | 0.082 | 4.1 |
| WWL_EN buffer (`sg13g2_buf_4`) | 0.077 | 3.9 |
| AQ shifters, 4 `sram_ls` | 0.056 | 2.8 |
| SAE shifter (`sram_ls_control`) | 0.053 | 2.6 |
| WPRE_N shifter | 0.043 | 2.2 |
| DOUT shifters, VDD side of 16 `sram_ls` | 0.041 | 2.0 |
| RPRE_N shifter | 0.040 | 2.0 |
| WWL_EN shifter | 0.040 | 2.0 |
| RWL_EN shifter | 0.038 | 1.9 |
| WDEN shifter | 0.034 | 1.7 |
| array, 256 cells | 0.024 | 1.2 |
| sum | 4.303 | 215.2 |

The blocks sum to 1.8 uA (0.8%) over the 0.2134 mA that `power_routed` gives with one VDD
source, and VDDL agrees within 0.1 uA. Half of VDD is the bit lines and the sense
amplifiers, which is what a read and a write must move. A read returns 46 fC a column to its
read pair, and a write 25 fC a column to its write pair, about one line at full swing.

The control paths draw 55.5 uA, a quarter of VDD. We screened them on their own in
`benches/checks/control_power.sp` (run by `benches/checks/run_control_power.sh`), with the same
shifters, buffers and column loads and one pulse on each control. It agrees with the power
bench within 13% per buffer and shows where the charge goes. The screening runs below were made
on commit 2da34f1 at tt, 1.2 V, with kit buffers from an extraction made outside the project.
The script now takes them from signoff's extraction, and its default run on commit 9f9d0e1
(one pulse from each shifter into the column loads) gives 107.9 fC for the RPRE_N buffer
(`sg13g2_buf_4`), 302.6 fC for the SAE buffer (`sg13g2_buf_8`) and 49.5 fC for a shifter.

- A buffer takes the same charge from the shifter's edge as from a 20 ps edge (100.7 fC for a
  `sg13g2_buf_4` into 60 fF, 299 fC for a `sg13g2_buf_8` into 200 fF), so there is no crowbar
  current worth chasing. Unloaded, they take 26 and 53 fC a pulse. The rest is the column load.
- A shifter takes 46 fC a pulse unloaded, most of it the capacitance of its own nodes rather
  than the fight of its pull-downs, since wider pull-downs (2.4 um in place of 1.6 um) add
  5 fC instead of saving it.

Outside the control paths, the savings we see are in two drawn blocks:

- The SA output stage takes 27 fC a column a read. Its 2.4 um pull-downs fight the keeper
  PMOS, which is also the pull-up of a rising DOUT. In a hand deck of one SA (tt, 1.2 V, commit 2da34f1) the
  stage took 30.5 fC a read with a 1 um keeper, 24.8 fC with a 0.5 um keeper and 27.8 fC with
  1.6 um pull-downs. The keeper is now 0.5 um, which gave the same read access in the macro
  at tt and ss (design failure notes, "Supply current over the limit on the routed
  sequencer").
- The DQ shifters take 14 fC an edge. The 0.3 um load PMOS of `sram_ls` lifts OB slowly, and
  the output inverter conducts through that rise. We did not measure that share.


## Where the sequencer's current goes

The sequencer draws more than half of the macro's current. `benches/checks/seq_power_split.py`
runs it alone on the same pattern with the moving address, its kit cells from their layouts
and 5 fF on each output, with each group of cells on a 1.2 V rail of its own. Its groups, in
uA:

| group | synthesised | routed |
|---|---|---|
| chain flops (7) | 65.1 | 68.4 |
| clock gates (4 `sg13g2_lgcp_1`) | 44.4 | 48.7 |
| clock buffers | 31.4 | 47.0 |
| data flops (16) | 33.4 | 35.8 |
| logic gates | 27.4 | 32.7 |
| latches (5) | 25.0 | 26.2 |
| address and mode flops (8) | 23.9 | 24.5 |
| delay cells (26) | 20.3 | 21.1 |
| repair buffers (6) | | 7.1 |
| sum | 270.9 | 311.5 |

The routed column is the flow of commit e3a56d4, and both runs have the synthesised netlist of
commit 4dfebb1. The routed sequencer's extra clock-buffer current is the chain buffer's copy
(the chain clock has 11 pins against a fanout limit of 8) and its clock wiring. With a rail for
each clocked cell (`--per-instance`) the synthesised netlist gave:

| cell | uA | clocked |
|---|---|---|
| `gate_chain` | 26.4 | every TCLK cycle |
| `chain_buffer` | 20.9 | three counts of each access |
| `count_1_flop`, `ready_flop` (`sg13g2_dfrbpq_2`) | 13.6, 11.7 | same |
| `ready_copy_flop` | 11.8 | same |
| `read_0`, `write_0` flops | 8.7, 8.5 | same |
| `half_1`, `half_write_0`, `half_read_0` latches | 8.8, 6.0, 5.9 | same |
| `slow_0`, `count_2` flops, `half_2` latch, `gate_slow` clock pin | 5.4, 5.4, 4.3, 4.3 | same, though a fast access never uses them |
| `gate_address`, `address_buffer` | 7.7, 5.9 | once an access |
| `gate_data`, `data_buffer` | 6.0, 4.6 | once a write |

A chain flop whose D does not move costs about 5.4 uA in this pattern, 18 fC a chain cycle.
TCLK into `gate_chain` costs 26 uA whatever the access rate, and is saved only by stopping
TCLK while RDY = 1.

## Against the limit and the target

`supply_current` meets the specification's 0.5 mA, `supply_current_routed` misses it, and the
0.45 mA target of the fourth release is missed by both (`signoff/pending`). What is left of the
routed sequencer's overhead, its clocked cells and the work that the bit lines and sense
amplifiers must do are each larger than the gap, so meeting the limit on the routed sequencer
needs a sequencer with less clock load per access. The slow-mode cells that every fast access
clocks (19 uA) and the second chain buffer (15 uA) are the largest parts left.

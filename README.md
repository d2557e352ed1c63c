# sram16x16

A 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built around the
read-decoupled 9T bit cell. A 6T latch is written through its own word line, and a
differential read stack (two pull-downs gated by Q and QB on a footer driven by the read word
line) reads it without disturbing it, so the cell's read margin is its hold margin. One word
sits on each row, so there is no column mux and no half-selected cell. A StrongARM latch per
column senses the read bit lines. A small sequencer on the 1.2 V logic rail counts a 1 GHz
timing clock to place precharge, word lines and sense enable, and the SPEED pin selects fast
mode (VDD 1.08 to 1.32 V) or slow mode (VDD 0.9 to 1.0 V) for the macro rail. A fast access
takes three TCLK counts; in slow mode a write takes four and a read six. Every block is
transistor-level on sg13_lv devices, and the sequencer is synthesised onto the kit's standard
cells and simulated as transistors too. The bit-cell array is drawn (`layout/`) and every
whole-macro bench loads its extraction; the periphery is not drawn yet and keeps estimates
for its routing from the array's edge and for its long nets. The sequencer also goes through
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
   sram_seq (kit cells) --PRE_N WDEN WWL_EN-----> sram_ls x25 --> kit buffers --> sram_precharge x16
        |               --RWL_EN SAE AQ DQ------> |                              sram_wdrv x16
       RDY                                        |                              sram_decoder (WWL, RWL)
                                                  |                              sram_array 16 x 16 9T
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

## Results

The figures below come from the CI run of commit f1fe955 (`.ci/run` on a clean clone with an
empty HOME, 8 cores): its `signoff run signoff/sram16x16.toml` and `signoff run
signoff/sram_array.toml`. Every whole-macro bench loads the extracted array (capacitance only)
with the schematic periphery and its wire estimates; the cell and sense-amplifier benches run
the schematic blocks, the SA on the extracted bit-line capacitance. Each figure is the worst
over the corners tt, ss, ff, sf and fs and the temperatures the row names, with 30 mismatch
samples where the row asks for mean and 3 sigma. The datasheet adds the schematic-array and
model figures.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| read access, fast mode, 1.08 V, ss, 0 and 85 C | 5 ns | 2.954 ns | ss, 0 C | extracted array | met |
| read access, slow mode, 0.9 V, ss, 0 and 85 C | 12 ns | 4.609 ns | ss, 0 C | extracted array | met |
| hold SNM, 0.9 V, mean - 3 sigma | 100 mV | 308 mV | ff, 85 C | schematic cell | met |
| write trip, 0.9 V, mean - 3 sigma | 100 mV | 180 mV | sf, 0 C | schematic cell | met |
| leakage per bit, ff, 1.32 V, 85 C, macro | 10 nA | 3.05 nA | ff, 85 C | extracted array | met |
| leakage per bit, ff, 1.32 V, 85 C, array alone | 10 nA | 3.02 nA | ff, 85 C | extraction | met |
| supply current, tt, 1.2 V, 100 MHz write and read | 0.5 mA | 0.482 mA (VDD 0.221, VDDL 0.260) | tt | extracted array | met (budget 0.40 mA missed) |
| march, fast mode, every corner | 512 bits | 512 bits | every corner | extracted array | met |
| march, slow mode, 0.9 V, every corner | 512 bits | 512 bits | every corner | extracted array | met |
| SA offset, corner supply, mean +- 3 sigma | +-450 mV | +84.1 mV (-78.1 to +84.1) | ff, 0 C | SA on extracted bit-line load | met |
| SA offset, 0.9 V, mean +- 3 sigma | +-450 mV | +89.7 mV (-77.1 to +89.7) | ss, 0 C | SA on extracted bit-line load | met |
| least split at SAE, march, fast mode | 0 mV | 491 mV | ss | extracted array | met |
| least split at SAE, march, slow mode, 0.9 V | 0 mV | 533 mV | fs | extracted array | met |
| least split at SAE, read runs, fast / slow | 0 mV | 466 / 607 mV | ss, 0 C | extracted array | met |
| read margin (least split over SA offset), fast / slow | 2 | 5.54 / 5.94 | | | met |
| read access at tt, fast mode (stretch) | 3 ns | 2.199 ns | tt | extracted array | met (2.2 ns target met) |
| march, slow mode, 0.8 V (stretch) | 512 bits | 512 bits | every corner | extracted array | met |
| decode, every address in turn (own row) | 16 words | 16 words | tt | extracted word-line load | met |
| mode change, ss and sf, 0 C (own row) | 512 bits | 512 bits | ss and sf | extracted array | met |
| DOUT to Q, fast mode, 1.2 V (own row) | 0.4 ns | 0.2455 ns | tt | extracted array | met |
| far cell's read current, 0.9 V (own row) | 10 uA | 48.4 uA | tt | extracted array | met |
| march on the routed sequencer, fast mode (own row) | 512 bits | 512 bits | tt | routed sequencer, extracted array | met |
| model read access against the extracted read, worse mode | 15% (aim 5%) | 0.41% | tt | model and extracted array | met |
| sequencer bench around the model: failed checks, read bits | 0, 512 bits | 0, 5216 bits | | sequencer RTL in the model | met |
| sequencer reset test: unknown outputs | 0 | 0 | | sequencer RTL | met |
| sequencer through OpenROAD: routing violations | 0 | 0 | | routed sequencer | met |
| sequencer setup and hold slack, 5% derate | 0 ns | 0.008 and 0.061 ns | slow and fast Liberty | routed sequencer | met |

The four planted faults were caught: `predecoder_same_bit` fails `decode_tt` (8 words),
`data_gate_without_ready` (the sequencer's data capture opened without RDY) fails `seq_bench`,
`ls_latch_pmos_long` (long PMOS in every level shifter's latch) fails `q_delay_tt`,
and `rbl_contact_missing`, one read bit-line contact missing from the bit cell, fails LVS of
the array. The array configuration passed DRC (the kit's KLayout deck), LVS (2304 devices and
98 ports) and extraction (1580 fF of wiring), and our own rule check gave 2.778 um as the
largest distance from N+ outside a well to a substrate tie (LU.b, 20 um) and no wide-line
spacing violation on Metal1 to TopMetal2. `make seq-sta` on the synthesised sequencer gave
0.014 ns setup and 0.162 ns hold slack at the slow Liberty and 0.012 and 0.065 ns at the fast
one, with the 5% derate. The run took 4903 s and ended SIGNOFF PASS on both sram16x16 and
sram_array. `signoff/pending` holds five rows of our own, each with three recorded attempts:
the 0.40 mA power budget of the second cut, its march CPU and CI wall-time budgets, the read
margin at 0.8 V (the 0.8 V march reads every bit, but its least split, 103 mV at ss, 0 C, is
under twice the SA's offset there), and an operating point that fails in some mismatch draws
of the read bench at ss, 0 C below 1 V, outside CI.

## Use

Two commands do all the set-up. The first runs the march (checkerboard written upward, read
and its inverse written upward, read downward: 64 accesses, 512 bits) at the typical corner in
fast mode, in slow mode at 0.9 V and at the 0.8 V stretch point. The second builds the
sequencer, runs its logic bench in Icarus and passes the Python tests.

    make march
    make test

`make signoff` runs the whole sign-off, as CI does (`.ci/run`). `make layout` draws the array
in Magic (build/layout/sram_array.gds), `make rule-check` runs our own substrate-tie and
wide-line spacing checks on it, `make layout-png` redraws the layout plot, and `make crossings`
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
| `layout/` | the array's Magic script, our own rule checks and their make rules |
| `benches/` | ngspice decks (whole-macro decks written by `gen_decks.py`), and `tb/` for the sequencer's logic bench |
| `sramchar/` | measurement code: SNM, write trip, split, access time, the march |
| `tests/` | pytest, `cases/` for our own inputs, `faults/` for planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet and its plots (`make_plots.py`), design notes, the review table, failure notes, bench times, crossings, power, delay and layout notes |

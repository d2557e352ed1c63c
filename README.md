# sram16x16

A 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built around the
read-decoupled 9T bit cell. A 6T latch is written through its own word line, and a
differential read stack (two pull-downs gated by Q and QB on a footer driven by the read word
line) reads it without disturbing it, so the cell's read margin is its hold margin. One word
sits on each row, so there is no column mux and no half-selected cell. A StrongARM latch per
column senses the read bit lines. A small sequencer on the 1.2 V logic rail counts a 1 GHz
timing clock to place precharge, word lines and sense enable, and the SPEED pin selects fast
mode (VDD 1.08 to 1.32 V) or slow mode (VDD 0.9 to 1.0 V) for the macro rail. Every block is
transistor-level on sg13_lv devices, and the sequencer is synthesised onto the kit's standard
cells and simulated as transistors too.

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

RESULTS

## Use

Two commands do all the set-up. The first runs the march (checkerboard written upward, read
and its inverse written upward, read downward: 64 accesses, 512 bits) at the typical corner in
fast mode, in slow mode at 0.9 V and at the 0.8 V stretch point. The second builds the
sequencer, runs its logic bench in Icarus and passes the Python tests.

    make march
    make test

`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

The project needs the sign-off command `signoff`, which judges every figure against the
specification's limits. Its last line gives the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The project also
needs ngspice, Yosys (with `read_slang`), OpenSTA (`sta`), Icarus Verilog and Python 3 with
NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file; the array, decoder, wire loads and top are written by the `gen_*.py` script beside each |
| `rtl/` | the sequencer, its synthesis and SPICE conversion, STA script and make rules |
| `benches/` | ngspice decks (whole-macro decks written by `gen_decks.py`), and `tb/` for the sequencer's logic bench |
| `sramchar/` | measurement code: SNM, write trip, split, access time, the march |
| `tests/` | pytest, `cases/` for our own inputs, `faults/` for planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, failure notes and bench times |

Design review
=============

Two design reviews worked concrete cases through the specification and the plan before design
work. Nothing was simulated in either of them. The tables keep each failing case that held, its
severity, the fix taken, and the test or run that covers it. "Stands" says whether that test
or run exists in the project now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Stands
   * - R1
     - A free-running 1 GHz TCLK into every sequencer flop, the clock gate and the address and
       data registers puts the macro between 0.47 and 0.61 mA at 100 MHz accesses.
     - serious
     - One kit clock gate in front of every sequencer flop, open from an accepted request until
       RDY returns, with six flops on the chain clock. D is loaded only on writes. The power bench alternates writes and reads on
       their own bench supplies and prints I(VDD) and I(VDDL) apart.
     - power bench, supply_current row
     - yes
   * - R2
     - A binary count to 9 with decoded controls needs two gate levels between flops and misses
       1 ns at the slow Liberty with a 5% derate.
     - serious
     - Johnson chain, one two-input gate in front of each chain flop, controls chosen by
       registered SPEED and WE.
     - ``make seq-sta`` (slow and fast Liberty, 5% derate); later the seq_setup_slack row
     - STA yes, row no
   * - R3
     - Whole-macro transients with the default Sparse solver take hours of CPU, far past the
       30-minute aim.
     - serious
     - KLU with gear in every whole-macro deck, only the needed nodes saved, requests as soon
       as RDY allows, offsets by successive approximation. One pattern run is compared with
       Sparse outside CI. The runs proved four to five times slower per simulated nanosecond
       than the review assumed, so the decks also limit steps to 50 ps with trtol 20.
     - bench times and the solver comparison in the bench-time notes
     - yes
   * - R4
     - A checkerboard alone depends on A0 only, so a predecoder that aliases words 8 to 11
       onto rows 0 to 3 still reads 512 good bits.
     - serious
     - March: checkerboard written upward, then each word read and its inverse written
       upward, then every word read downward.
     - pattern bench, planted fault ``predecoder_same_bit`` on pattern_fast_tt
     - yes
   * - R5
     - With PRE_N low and word lines low every cell is symmetric, so the operating point sits
       at the trip point and leakage reads a thousand times high.
     - serious
     - Every cell set by ``.ic`` in a checkerboard, and the leak run gives no figure unless all
       256 cells still hold with Q and QB 0.9 VDD apart. The cell bench checks its held state
       before the write-trip sweep.
     - leak bench at ff, 85 C, 1.32 V; cell bench
     - yes
   * - R6
     - A model fed from the read bench copies its figure, so the model row reads zero whatever
       the macro does.
     - serious
     - Short block delay benches at tt in both modes feed the model, which is compared with
       the extracted read.
     - model and delay benches
     - no (not built)
   * - R7
     - A write taken in fast mode keeps a one-count write word line while VDD already falls
       toward 0.9 V.
     - serious
     - VDD leaves the fast range only after SPEED = 0 has been taken with RDY = 1; the
       datasheet gives the largest ramp rate.
     - mode bench
     - no (not built)
   * - R8
     - Registers without reset stay unknown, and a reset released mid-cycle can start half a
       sequence.
     - moderate
     - Every flop resets, RST_N is released through a two-flop synchroniser, and VDDL comes up
       before VDD.
     - ``make seq-tb`` (reset with unknown inputs, on RTL and netlist); later the seq_reset row
     - bench yes, row no
   * - R9
     - PRE_N and WDEN switching on the same count let the write drivers fight the precharge.
     - moderate
     - WDEN sits at least half a count inside PRE_N high.
     - ``make seq-tb`` window checks; pattern rows
     - yes
   * - R10
     - The access budget left out clock to Q, the clock gate and the level shifter, and a small
       SA input pair gives about 65 mV of offset.
     - moderate
     - Budget restated. SA input devices of 0.72 um2, their load counted on the read bit line.
     - read rows, sa_offset rows, read-margin goals
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Stands
   * - S1
     - No configuration simulates the extracted array, so once the array is drawn and its wire
       loads are deleted the read rows can pass on a lighter load than the real one, and a
       layout edit that breaks DRC or LVS passes CI.
     - serious
     - Not built yet. When the array is drawn it gets a configuration of kind analog with DRC,
       LVS and extraction, its ``layout`` key in the models configuration so that the
       whole-macro decks load the extracted array, and a run that fails when the extraction is
       missing. ``sram_array_wires`` stays in every run on the schematic array.
     - pending item ``array_extracted``
     - no (not built)
   * - S2
     - Reset shows RDY = 1 while the synchroniser behind the clock gate gets no clock, so the
       first requests after reset are dropped.
     - serious
     - RDY resets to 0. The chain gate stays open while RDY = 0 so the synchroniser is clocked,
       and RDY rises only after the internal reset is released.
     - ``make seq-tb`` (requests at the first edge with RDY = 1, three resets); every
       whole-macro bench issues its first request at that edge
     - yes
   * - S3
     - Clearing the count chain after a short access can pulse SAE or a word line when the taps
       fall in the wrong order.
     - serious
     - Each control is a window between Johnson taps, chosen by mode flops that stay steady
       through an access, and RDY is a flop. The clear after a fast access is the only edge that
       moves more than one tap. By then every control has an input that has been low for at
       least half a count, or is held off by its mode flop, so none can pulse.
     - pattern rows on the synthesised netlist; a pattern run on the routed netlist with its
       wire loads comes with the flow
     - synthesised yes, routed no
   * - S4
     - A, D, WE and SPEED are captured by a gated clock later than TCLK, no pin hold is given,
       and a driver flop on TCLK can make the macro take the next cycle's word.
     - serious
     - Setup and hold at the pins are stated against TCLK and used as STA input delays. The
       data inputs pass through delay cells (the longer kit gate on A and D) and the capture
       clocks are buffered. Every whole-macro bench switches A, D, WE and EN at least the
       stated slow-corner hold after TCLK at the pins (0.16 to 0.22 ns for A and D over the
       five corners).
     - ``make seq-sta``; ``make seq-hold`` at ss; read, pattern and power benches
     - yes

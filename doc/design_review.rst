Design review
=============

Two design reviews worked concrete cases through the specification and the first plan before
design work, and nothing was simulated in either of them (rows R and P). A review of the first
cut's CI figures and of a read run's waveforms gave rows F, and a third review worked cases
through the plan of the second cut, again without simulation (rows S). The tables keep each
failing case that held, the fix taken, and the test or run that covers it. "Stands" says
whether that test or run exists in the project now.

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
     - ``make seq-sta`` (slow and fast Liberty, 5% derate); the ``seq_setup_slack`` and
       ``seq_hold_slack`` rows on the routed sequencer (``seq_flow`` bench)
     - yes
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
     - pattern bench; the planted fault ``predecoder_same_bit`` now aims at the decode bench's
       row ``decode_tt`` (see F1)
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
     - ``model`` bench and its row ``model_access_error``; the delay benches ``control_delay``,
       ``sense_delay`` and ``bitline`` with the rows ``q_delay_tt`` and ``read_current_tt``;
       the planted fault ``ls_latch_pmos_long``, which moves the model's DOUT-to-Q delay
     - yes
   * - R7
     - A write taken in fast mode keeps a one-count write word line while VDD already falls
       toward 0.9 V.
     - serious
     - VDD leaves the fast range only after SPEED = 0 has been taken with RDY = 1; the
       datasheet gives the largest ramp rate.
     - mode bench, row ``mode_change`` at ss and sf, 0 C
     - yes
   * - R8
     - Registers without reset stay unknown, and a reset released mid-cycle can start half a
       sequence.
     - moderate
     - Every flop resets, RST_N is released through a two-flop synchroniser, and VDDL comes up
       before VDD.
     - ``make seq-tb`` (reset with unknown inputs, on RTL and netlist); the ``seq_reset`` row of
       the ``seq_sim`` bench (two resets from unknown inputs around the macro model)
     - yes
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

Second review of the first plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Stands
   * - P1
     - No configuration simulates the extracted array, so once the array is drawn and its wire
       loads are deleted the read rows can pass on a lighter load than the real one, and a
       layout edit that breaks DRC or LVS passes CI.
     - serious
     - Not built yet. When the array is drawn it gets a configuration of kind analog with DRC,
       LVS and extraction, its ``layout`` key in the models configuration so that the
       whole-macro decks load the extracted array, and a run that fails when the extraction is
       missing. ``sram_array_wires`` stays in every run on the schematic array.
     - ``signoff/sram_array.toml`` (DRC, LVS, extraction, leakage on the extraction); the
       array's ``layout`` key in ``signoff/sram16x16.toml``, so every whole-macro deck loads
       the extraction
     - yes
   * - P2
     - Reset shows RDY = 1 while the synchroniser behind the clock gate gets no clock, so the
       first requests after reset are dropped.
     - serious
     - RDY resets to 0. The chain gate stays open while RDY = 0 so the synchroniser is clocked,
       and RDY rises only after the internal reset is released.
     - ``make seq-tb`` (requests at the first edge with RDY = 1, three resets); every
       whole-macro bench issues its first request at that edge
     - yes
   * - P3
     - Clearing the count chain after a short access can pulse SAE or a word line when the taps
       fall in the wrong order.
     - serious
     - Each control is a window between Johnson taps, chosen by mode flops that stay steady
       through an access, and RDY is a flop. The clear after a fast access is the only edge that
       moves more than one tap. By then every control has an input that has been low for at
       least half a count, or is held off by its mode flop, so none can pulse.
     - pattern rows on the synthesised netlist; the row ``pattern_routed_tt``, a march at tt in
       fast mode on the routed sequencer with its extracted wire loads
     - yes
   * - P4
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

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 22 8

   * - Id
     - Case
     - Fix
     - Covered by
     - Stands
   * - F1
     - CI took 94 minutes on 8 cores, and the planted predecoder fault reran a 25-minute march
       alone after the rows.
     - Shorter accesses (S1). The fault ``predecoder_same_bit`` aims at the decode bench's row
       ``decode_tt`` (decoder, its kit input buffers and the extracted array as the word-line
       load, every address in turn), so no planted fault reruns a march.
     - row ``decode_tt``; the fault's entry in ``signoff/sram16x16.toml``; CI wall time in the
       bench-time notes
     - yes
   * - F2
     - At tt in fast mode RWL rose 2.0 ns after the accepting edge and SAE 0.9 ns after RWL, when
       the low read bit line was already at ground; access 3.16 ns against the 3 ns stretch row.
     - The second-cut timeline: PRE_N high at count 0, RWL_EN at 0.5, SAE at count 1 in fast
       mode and 2 in slow mode (see the design failure notes, "Read access long on the
       second-cut timeline").
     - read rows, ``read_access_fast_tt`` (2.199 ns at tt in the CI run of commit 803b966, against
       the 3 ns stretch row and the 2.2 ns target of the second cut)
     - yes
   * - F3
     - Supply current 0.493 mA against 0.5 mA on the schematic before any extracted wire, 0.278 mA
       of it in the sequencer.
     - Fewer clock edges an access; power budgeted again from measured parts (README, supply
       current). The 0.40 mA budget of the second cut is not met and stands in
       ``signoff/pending``.
     - ``supply_current`` on the extracted array; ``make seq-power``
     - yes (budget missed)
   * - F4
     - At 0.9 V the StrongARM's kickback pulls the high read bit line down by about 230 mV, which
       the sa_offset bench hid by holding its inputs through 5 kOhm to ideal sources.
     - The sa_offset bench precharges floating bit lines through ``sram_precharge`` onto the
       extracted bit-line capacitance and 16 cells, couples the split in through 2 fF, and
       reads the decision at the end of the sequencer's SAE pulse.
     - ``sa_offset_fast``, ``sa_offset_slow``, the read-margin goals
     - yes

Review of the second cut
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 22 8

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Stands
   * - S1
     - CI budget: slow marches of 5 counts put two marches on a core, and a mode bench that
       clocks through a slow ramp is the longest job of all.
     - Fast mode takes the next request at count 3. The mode bench writes and reads 16 words a
       mode with TCLK stopped during the ramps. In slow mode a write takes the next request at
       count 4 and a read at count 6: four counts a read failed three times on the read bench
       and five counts twice at 0.8 V (design failure notes, "Slow mode in four counts" and
       "The 0.8 V slow march at ss in five counts"), so each slow march is 328 ns and over its
       1,300 s of CPU, which stands in ``signoff/pending``.
     - march CPU times and CI wall time in the bench-time notes: fast marches 840 to 1179 s,
       slow marches 1281 to 1781 s, CI 4903 s in the run of commit f1fe955
     - yes (budget missed)
   * - S2
     - A bare flop-to-flop path at the slow Liberty needs more than half a count.
     - No flop-to-flop path has half a count. ``half_0`` to ``half_2`` are kit latches open
       while the chain clock is low, each fed straight from a count flop. TCLK must be high for
       0.45 to 0.55 ns (sequencer notes).
     - ``make seq-sta`` at the slow and fast Liberty with the 5% derate, at 0.45, 0.5 and
       0.55 ns high; ``make seq-sweep``
     - yes, with the ``seq_setup_slack`` and ``seq_hold_slack`` rows on the routed sequencer
   * - S3
     - With the array's layout key the cells' Q and QB exist only under the names that Magic
       makes, so the leak bench could set and check missing nodes.
     - Q and QB labelled in the bit cell, instances named as ``cells/gen_array.py`` names them;
       the leak bench gives no figure when a cell does not hold.
     - ``leak`` row on the extracted array in both configurations
     - yes
   * - S4
     - SAE chosen at ss, 0 C alone, while the read rows also run at ss, 85 C and the 0.8 V slow
       march at every corner.
     - SAE on the earliest half count that gives 3 x the offset bound over the corners and
       temperatures CI runs. In fast mode that is count 1, the earliest the sequencer allows.
       In slow mode count 1.5 sensed before the split at 0.8 V, so SAE is at count 2, and a
       slow read takes six counts so that Q is out before the next one at ss, 0 C, 0.8 V. The
       least split there, 103 mV in the march, is under twice the SA's offset at 0.8 V, which
       stands in ``signoff/pending`` after three recorded attempts (notes on the read margin at 0.8 V).
     - ``split_fast``, ``split_slow``, ``access_split_*``, the read-margin goals (5.54 and 5.94
       in the CI run of commit 803b966), ``pattern_slow_0v8`` (512 bits at every corner)
     - yes (read margin at 0.8 V missed)
   * - S5
     - PRE_N and RWL_EN on the same half count race on the PRE_N net.
     - PRE_N high at count 0 for reads and RWL_EN at 0.5.
     - ``make seq-tb`` window checks; march rows
     - yes
   * - S6
     - The budget table kept SAE at count 2, and its power lines did not add up to the measured
       sequencer.
     - Power budgeted again from measured parts: the sequencer alone on the power pattern
       (``make seq-power``), split by cell group, and the macro's I(VDD) and I(VDDL) apart
       (power notes). Three recorded attempts on the sequencer and the control buffers saved
       3.3, 18 and 4.5 uA; only the first kept every read access and stays.
     - ``supply_current`` row on the extracted array
     - yes (0.40 mA budget missed)
   * - S7
     - With ``sram_array_wires`` gone nothing estimates the periphery's long nets.
     - ``sram_periphery_wires`` (generated by ``cells/gen_wires.py``) keeps 1.5 fF on each bit
       line and 1 fF on each word line from the array's edge, 9 fF on PRE_N, WDEN and SAE,
       and ``cells/gen_decoder.py`` 8 fF on each predecode line.
     - march rows, decode row
     - yes

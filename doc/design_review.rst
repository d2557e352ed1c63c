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
       1,300 s of CPU. A march's CPU is now recorded with each run, with no separate budget.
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
     - yes at 0.47 to 0.55 ns, with the ``seq_setup_slack`` and ``seq_hold_slack`` rows on the
       routed sequencer; -0.010 ns at 0.45 ns stands in ``signoff/pending``
   * - S3
     - With the array's layout key the cells' Q and QB exist only under the names that Magic
       makes, so the leak bench could set and check missing nodes.
     - Q and QB labelled in the bit cell, instances named as ``cells/gen_array.py`` names them;
       the leak bench gives no figure when a cell does not hold.
     - ``leak`` row on the extracted array in both configurations
     - yes
   * - S4
     - SAE chosen at ss, 0 C alone, while the read rows also run at ss, 85 C and the 0.8 V slow
       march at tt, ss and ff.
     - SAE on the earliest half count that gives 3 x the offset bound over the corners and
       temperatures CI runs. In fast mode that is count 1, the earliest the sequencer allows.
       In slow mode count 1.5 sensed before the split at 0.8 V, so SAE is at count 2, and a
       slow read takes six counts so that Q is out before the next one at ss, 0 C, 0.8 V. The
       least split there was 103 mV in the march of commit 803b966. With SAE at count 2.5 and
       the read pair held through writes it is 246.9 mV, 5.34 times the SA's offset at 0.8 V
       (CI run of commit d28e24b).
     - ``split_fast``, ``split_slow``, ``access_split_*``, the read-margin goals,
       ``pattern_slow_0v8`` (512 bits at tt, ss and ff in CI, at sf and fs in ``make march``)
     - yes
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

Review of the third release
---------------------------

The third release's CI run, its read waveforms at tt and at ss, 0 C, its drawn array and its
set-up on a clean clone were read and the cases below were found (rows V). A review of the
changed plan for the fourth and fifth releases, by reading alone, gave rows T. The hand runs
named here are `signoff sim signoff/sram16x16.toml read --samples 0` at the corner and point
given, on the commit given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 22 8

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Stands
   * - V1
     - A write held the shared PRE_N high, so both read lines floated through it and the first
       read after a write started up to 174 mV under VDD as RWL rose (hand run of the read deck of commit
       9d995fd at ss, 0 C, 1.08 V with RWL saved).
     - The read and write pairs have their own controls. RPRE_N is high only from a read's
       accepting edge until SAE falls, WPRE_N only from a write's accepting edge to half a
       count after WDEN falls, so the read lines stay at VDD through every write and idle
       count.
     - The read bench prints ``rbl_droop_mv``, the lower read line's distance under VDD as RWL
       rises, over every read (0 and 3.8 mV at ss, 0 and 85 C, 1.08 V, and 3.9 and 9.8 mV at
       0.9 V, in the CI run of commit d28e24b), and reads right after each pair of writes; the
       ``access_split`` rows
     - yes
   * - V2
     - Every bench read a checkerboard, so a falling read line never sat beside one that stays
       high in the next column.
     - The read bench also writes and reads 0x0000 and 0xFFFF at two addresses that differ in
       every bit. The least split at ss, 0 C, 1.08 V then comes from 0xFFFF (421.9 mV against
       502.6 mV on the checkerboard, hand run on commit 4f7973f).
     - ``access_split_fast`` and ``access_split_slow``; the solid-word split at ss, 0 C, 0.8 V
       in ``make read-checks``
     - yes
   * - V3
     - The 0.8 V slow march read every bit with a least split of 1.12 times the SA's offset
       there, and the README called the row met.
     - Slow-mode SAE from count 2.5 to 4.5, the read pair held through writes, the SA resized;
       the stretch rows ``sa_offset_0v8`` and ``split_0v8`` and the recorded
       ``read_margin_0v8``, and the solid words' split over the same offset.
     - ``read_margin_0v8``; the solid words in ``make read-checks``; the README's 0.8 V row
       states both
     - yes, 5.34 on the march in the CI run of commit d28e24b
   * - V4
     - The SA's offset spread was four times its input pair's Pelgrom figure, while the pair's
       size cost 200 to 270 mV of kickback.
     - Offset measured with mismatch on one device group at a time, and the SA resized from the
       shares (sense-amplifier notes). The kickback is printed by the ``sa_kick`` bench.
     - ``sa_offset`` rows, the read-margin goals, ``make sa-share``, ``sa_kick``
     - yes
   * - V5
     - On a fresh machine ``make test`` stopped for want of pytest, and ``make march`` ran for
       half an hour with no word and no verdict.
     - ``make test`` installs what the tests import. ``make march`` runs its nine marches, at
       most one a core, prints their progress every 30 s and ends with a line a march and one overall,
       and exits non-zero on a fail.
     - both commands on a clean clone with an empty HOME (README, "Use")
     - yes
   * - V6
     - Supply current 0.482 mA against 0.5 mA, a 4% margin.
     - One clock gate on TCLK, the slow-mode flops on a gate of their own, halved control and
       chain buffers (power notes, "Fourth release"). The macro draws 0.490 mA in the CI run of
       commit ce4dd09; the 0.45 mA target is missed after three recorded attempts and stands in
       ``signoff/pending``.
     - ``supply_current``
     - yes (0.45 mA target missed)
   * - V7
     - The edge columns' read lines extract 14% apart, with no neighbour on one side.
     - Balanced edges when the column periphery is drawn.
     - none, as no edge column or dummy is drawn yet
     - no, stands in ``signoff/pending`` (``edge_columns``)
   * - V8
     - Nothing told an integrator when Q may be captured.
     - The datasheet states clock to Q and Q's hold against the next read.
     - datasheet
     - yes
   * - V9
     - A control window shorter than its path's rise-to-fall skew is swallowed: PRE_N never fell
       between accesses at ss, 0 C, 0.8 V and reached only 0.38 V at 1.08 V.
     - The read pair's low windows are a count or more. The array's six controls pass
       ``sram_ls_control``, whose load PMOS is four times that of ``sram_ls``, so the path's
       skew falls from 0.65 to 0.24 ns at 0.8 V (hand deck of the path). WPRE_N's half-count
       low window between two writes in a row reaches 0.02 V at ss, 0 C, 1.08 V and 0.2 V at
       0.9 V (CI run of commit ce4dd09) but not 0.8 V, and no write needs it (design failure
       notes, "Precharge windows swallowed on the control path").
     - the read bench prints the level of each precharge control in each of its windows
       (``rpre_n_low_v``, ``wpre_n_low_v`` and a line a window in its log)
     - yes for RPRE_N; WPRE_N between writes at 0.8 V stands in ``signoff/pending``
   * - T1
     - A precharge that returns half a count after SAE rises pulls the SA's inputs up while a
       slow decision is still under way.
     - RPRE_N falls on the same sequencer edge as SAE. At the array the two fall within 50 ps
       of each other at tt and at ss, 0 C (0.8 to 1.08 V, commit 4f7973f), one to two counts
       after SAE rose. The ``sa_offset`` bench's precharge and SAE follow the macro's windows
       through the macro's control path.
     - ``sa_offset`` rows, the read-margin goals, the slow reads at 0.8 V
     - yes
   * - T2
     - The recorded 0.8 V margin took its split from the checkerboard march alone.
     - The read bench's solid words at ss, 0 C, 0.8 V over ``sa_offset_0v8`` is recorded
       beside ``read_margin_0v8`` (README, datasheet).
     - ``make read-checks``, outside CI
     - yes
   * - T3
     - 0.45 mA had no saving behind it.
     - The named savings were built and measured (power notes): the single gate on TCLK saves
       26 uA while idle, but the timing fixes it needed put more clock pins on the chain, so the
       macro first rose to 0.525 mA. The slow-mode flops on a gate of their own and halved
       buffers bring it to 0.490 mA, under the locked 0.5 mA and over 0.45 mA.
     - ``supply_current``
     - yes (0.45 mA target missed)
   * - T4
     - The decoder held eight ideal predecode-wire capacitors, which LVS can't match.
     - The predecode lines are ports of ``sram_decoder`` and their 8 fF estimates sit in
       ``sram_periphery_wires``.
     - ``decode_tt`` and the marches on the same loads; LVS of the drawn decoder in
       ``signoff/sram_decoder.toml``
     - yes
   * - T5
     - CI would reach 98 to 100 minutes with the new rows.
     - The offset search costs about a tenth of its former CPU a sample (sense-amplifier
       notes), and the march, read and mode decks integrate with trap. The locked marches run
       at tt, ss and ff, those at sf and fs in ``make march``, the solid-word read at 0.8 V and
       the SA kickback in ``make read-checks``, and the blocks' configurations beside the flow.
     - CI wall time in the bench-time notes: 91.4 minutes in the CI run of commit d28e24b
     - yes

Layout review of the periphery
------------------------------

Each periphery block was drawn and checked on its own, and the drawn blocks were then placed
around the array as the floorplan stands and checked together with the kit's deck. The cases
below were found in those runs (rows L). Each block's failures on the way to its first clean
check are in the layout notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Stands
   * - L1
     - The SA's input pair drawn as one ABBA row gave INTL two end strips of the shared
       diffusion against INTR's one, and the latch pairs had the same imbalance, so the
       extracted offset had a mean of +58 mV over 30 samples.
     - serious
     - The input pair, the latch NMOS and the latch PMOS are each a cross quad with dummies at
       both ends of every row, RBL and RBLB are mirror images, and SET and RST run over the same
       span. The extracted mean is -4.2 mV and mean - 3 sigma -51.2 mV (CI run of commit
       d28e24b).
     - ``sa_offset_block_tt`` in ``signoff/sram_sa.toml``
     - yes
   * - L2
     - Neither the SA nor the write driver has room in 3.69 um for the other pair of bit lines,
       so no single stack of column blocks can serve both pairs.
     - serious
     - The precharge and the SA stand on the array's top edge, the write drivers on its bottom
       edge, where the write lines also end, and the decoder on the left.
     - ``make stack-drc`` on the placed blocks
     - yes
   * - L3
     - Blocks that pass alone failed where they meet: the write drivers' PMOS implants 0.26 um
       apart across each join (pSD.b), their top Metal1 0.17 um from the array's substrate ties
       (M1.b), and the decoder's rails under row 0 touching the first write driver (M1.b), 66
       reports in all.
     - serious
     - The driver stacks moved in by 0.03 um, the driver grew 0.05 um, and the decoder's foot
       rails stop short of its lane. The placed blocks then gave no violation.
     - ``make stack-drc``, in CI
     - yes
   * - L4
     - Each column block must repeat at exactly the array's pitch, with straps that join when
       16 abut and bit lines on the array's tracks.
     - moderate
     - Every column block is 3.69 um wide with straps from edge to edge, and its bit lines sit
       at 0.335 and 1.355 um from the centre line. Three copies side by side were checked by
       hand with the kit's deck for each block, and 16 of each in the placed floorplan.
     - ``make stack-drc``
     - yes
   * - L5
     - The array's edge columns have other neighbours than the inner ones, so RBLB15 extracts
       14% under RBL15 (review row V7).
     - moderate
     - Not drawn yet: no dummy column or edge fill.
     - none, as nothing is drawn yet
     - no, stands in ``signoff/pending``
   * - L6
     - The drawn blocks are checked alone, but the macro's benches still simulate their
       schematics, so the read rule, read access and supply current have not seen the drawn
       periphery.
     - serious
     - Not done in this release (``signoff/pending``, ``macro_on_drawn_blocks``).
     - none, as the macro does not yet load the extracted blocks
     - no, stands in ``signoff/pending``
   * - L7
     - The write driver's D track runs beside WBLB only, so the extraction gives WBLB 3.40 fF
       of wiring against 3.09 fF on WBL.
     - minor
     - None yet. The write lines swing fully, so the difference shows only in the write time.
     - ``write_fall_slow`` (both lines, worse one reported)
     - yes

Review of the third release's figures
-------------------------------------

A review of the third release's supply-current bench and of its figures at the ends of the
stated TCLK duty cycle gave rows W1 and W2, and a run of ``.ci/run``'s first steps with the
system's own python3 gave W3, and a CI run stopped by a crash of the kit's DRC deck W4. STA of
the present sequencer at the ends of the duty cycle gave W5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Stands
   * - W1
     - The routed sequencer's wire loads, the kit cells' layout parasitics and a moving address
       put the supply current over 0.5 mA.
     - moderate
     - Kit cells extracted in every bench, flow buffers removed, SA keeper halved. Still over.
     - ``supply_current_routed``
     - no, stands in ``signoff/pending``
   * - W2
     - Split and read-margin figures hold only at TCLK high 0.5 ns; a fast read splits over
       the TCLK low time.
     - minor
     - The datasheet and sequencer notes say so, with splits at 0.45 and 0.55 ns.
     - hand runs of the read bench
     - yes
   * - W3
     - With Debian's own python3 first on PATH, ``make python-packages`` refused a virtual
       environment made from it, whose stdlib carries the same EXTERNALLY-MANAGED marker, so
       ``.ci/run`` and the README's remedy both stopped before the tests.
     - moderate
     - The guard looks at the marker only outside a virtual environment, ``.ci/run``
       makes ``build/venv`` itself for such a python3 and puts it first on PATH, and the
       README's remedy activates the venv, as the benches' post scripts run ``python3``.
     - the steps of ``.ci/run`` up to ``make test``, and the README's remedy, each run on a
       copy of the tree with PATH holding only the system's folders, an empty HOME and no
       build folder (179 passed each)
     - yes
   * - W4
     - ``make stack-drc`` ran the kit's DRC deck on eight threads, and KLayout crashed in a
       worker thread of a deep-mode boolean in one CI run (three later runs by hand passed), so
       the step failed CI by chance.
     - moderate
     - The deck runs on one thread, which took 48 s against 39 to 50 s on eight.
     - ``make stack-drc`` in the CI run of commit d28e24b
     - yes
   * - W5
     - At TCLK high 0.45 ns the half-count latches open 10 ps before the slowest count flop
       arrives at the slow Liberty corner.
     - minor
     - None yet; the datasheet and sequencer notes state it.
     - ``SEQ_HIGH=0.45 make seq-sta``
     - no, stands in ``signoff/pending``

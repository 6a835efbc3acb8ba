Design review
=============

We keep every finding against the plan here, one row each, with the case that fails, how serious
it is, what we did about it and the test or run that covers it. A row stays open until that test
or run exists and passes. Where the part is not built yet, its rule is written into the row and
into signoff/pending, so that whoever builds the part meets it.

Findings of the first review
----------------------------

These eleven came from three reviews of the first plan, which used hand calculations and no
simulation. The plan was fixed before any layout existed, so each row names where the fix now
lives.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stress figure over any two probed nodes fails every correct run, because a stored '1' and
       VNEG are 1.55 V apart although no device has both as terminals.
     - serious
     - The figure is taken over the terminals of each lv device. VNEG is VDD minus 1.40 V.
     - Done: benches/stress.py with tests/test_stress.py, the hold_stress row (1.406 V at ff,
       the write wordline at VNEG against a written '1'), park_stress, and pattern_stress (1.482 V
       at ss, Pattern bench). Open: the vmin and sweep stress rows, with their benches.
   * - 2
     - A stored '1' exceeds the 1.5 V rating during a read at ff with a 1 fF storage node.
     - serious
     - C_SN of 2.5 fF or more. The first tile took it from a 4 um RT gate, which read too slowly
       (row 12). The tile now takes it from the wiring capacitor C_X (Gain-cell study, section
       Results on the extracted tile).
     - Done: pattern_stress reads every device while words 0 and 15 are read at both levels. At
       ff the largest is 1.478 V, on a write wordline driver, not on a cell (Pattern bench,
       section Results).
   * - 3
     - The minimum-VDD bound misses the simulated minimum by more than 100 mV when alpha is 0.10
       to 0.16.
     - serious
     - alpha of 0.05 or less. With RT 0.3/0.3 um and C_X, alpha('1') of the extracted tile is
       0.020 to 0.041 over the corners and both estimates of C_X.
     - Sizing done: ``make study`` (cell study). Open: the vmin row.
   * - 4
     - The park-level budget has no margin for the spread of a 30-sample estimate.
     - serious
     - 2 mV mean, 3 mV sigma, 8 um2 pair devices, 5 um2 string units, gain of 80. The park
       generator has 16 um2 pair devices, 20 um2 mirror devices and 10 um2 units. Its gain is 29
       to 40, and three attempts with the 5-transistor follower reached about 50, so that part of
       the budget is not met. The mean stays within 2 mV at every signed-off corner because the
       Vds imbalance is far below the 0.2 V assumed (Park generator, section Open-loop gain). The
       architecture now budgets the mean error itself and no longer asks for the gain.
     - Done: park_error (5.17 mV worst at ff, limit 15 mV) in ``signoff run``, and the study's
       comparison of mean and sigma with their hand values (Park generator, section Hand
       comparison).
   * - 5
     - A wider write transistor can't fail retention through leakage alone.
     - serious
     - The retention fault's width is taken from runs on its patched copy, and a second, narrower
       fault fails the step row. The hold bench gives 0 for a node past the threshold at the start.
     - Done: faults wide_write_transistor (16 um) and wide_write_transistor_step (3.0 um) in
       ``signoff run``, and tests/test_hold_bench.py (Hold bench, section Planted faults).
   * - 6
     - The storage-node short voids the pattern run instead of failing it.
     - serious
     - The pattern bench reads only top-cell pins and the short is drawn on word 0 or 15.
     - Done: the fault sn_rbl_short (r0c0's storage node on RBL0) gives 3 bit errors at each
       corner on its patched copy and is a [[fault]] entry on spec:bit_errors. Only the RBL
       disturbance figure reads inner nets, and the post script prints that it skipped it when
       they are missing (Pattern bench, section Planted fault).
   * - 7
     - A late write wordline writes the park level into the cell.
     - serious
     - The sequencer releases WWL_EN half a cycle before WE falls.
     - The hold bench and the periphery's directed check drive the block this way through its own
       drivers. The sequencer in rtl/ does it, checked by its Icarus tests of the edge order and
       by the array model there, which flags WE or DIN moving while a WWL_EN bit is high. Done:
       the pattern bench's checkerboard write, idle and read of word 0 and of word 15, with no bit
       error at tt, ss, ff and the four crossings.
   * - 8
     - Access has no edge on reads of '1'.
     - moderate
     - Access is measured on reads of '0' only.
     - Done: the pattern bench times reads of '0' only, judges a read of '1' by DOUT at the
       capture, and counts a read of '0' that never trips as a bit error with no access value
       (tests/test_pattern_bench.py). The periphery's directed check does the same.
   * - 9
     - The pattern never builds an all-zero column, so the read clamp seen in CI is too easy.
     - moderate
     - Rows 1 to 14 are written to '0' before the counted cycles.
     - Done: the pattern bench writes rows 1 to 14 to '0' first, so its reads of '0' in words 0 and
       15 see all-zero columns. It does not print the clamp level. The periphery's directed check
       does, 0.733 V at ss (Periphery, section Directed check).
   * - 10
     - Retention as defined overstates how long a word can be read.
     - moderate
     - Read retention is added to the study, and the timer and refresh use the smaller figure.
     - Open: study:read_retention.
   * - 11
     - The run budget undercounted the hold and park runs.
     - moderate
     - Counts corrected, and the hold step follows its window.
     - Done: 46 hold runs (Hold bench, section Run time) and 26 pattern runs of 4.6 to 7.6 minutes
       under a full load (Pattern bench, section Run time).

Cases of the second review
--------------------------

These four were found by reading the plan and the specification. Each holds for the plan as
written, and each part is still to be built, so each rule stands on signoff/pending under the part
that must meet it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The WWL driver's NMOS devices that pull to VNEG sit in the substrate at VSS. Their sources
       are forward biased by 0.20 V at tt and 0.50 V at 0.9 V, which loads the VNEG pump and
       injects electrons beside the array. No row sees it, since ngspice models no substrate
       injection.
     - serious
     - Every NMOS on VNEG goes in an isolated p-well tied to VNEG, on nBuLay, inside an n-well ring
       at VDD. The row-driver floorplan reserves its space, and LVS sees the well.
     - Open: unbuilt:cell:wwl_driver:vneg_pwell.
   * - R2.2
     - A synthesised decoder can glitch while the address changes, and a glitch that passes the
       WWL driver overwrites an unselected row. A false RWL pulse charges a floating RBL. RTL
       simulation has no gate delays, so no row catches it.
     - serious
     - Each WWL_EN and RWL_EN bit comes straight from a flip-flop, and the port table and
       datasheet state that these inputs must be free of glitches.
     - Done for the RTL: ``python -m arnica_cells.rtl_check`` on both decoders and on gc_sequencer,
       with a planted gate between flip-flop and port that it rejects (tests/test_rtl_check.py),
       and the rule in Decoders and sequencer, section Driving the macro without this RTL. Open:
       the datasheet.
   * - R2.3
     - A user write to the row that a refresh has just read is overwritten by the write-back, or
       is dropped if the sequencer blocks it, since the plan has no ready signal or priority.
     - serious
     - The refresh read and write-back are indivisible, a ready signal holds off user accesses,
       and a test writes to the refreshed row at every cycle of a refresh.
     - Done: W_READY and R_READY in gc_sequencer, and the Icarus case that offers such a write in
       the cycle before the refresh, during its read and during its write-back
       (tests/test_rtl.py). Open: the pattern bench's refresh cases.
   * - R2.4
     - The mode table has no read of one row during a write of another, although the array is a
       two-port memory. Opposite WBL edges beside a floating RBL are never simulated.
     - moderate
     - A mode with the WBLs driven while the RBLs float for a read, a rule for same-row access,
       simultaneous accesses with opposite WBL edges in the counted pattern, and RBL shielding if
       the coupling needs it.
     - The mode and the write-through rule are in gc_sequencer and its Icarus cases. Open:
       rtl:sequencer:simultaneous_access, the opposite WBL edges beside a floating RBL in the
       pattern bench.

Findings of the first layout
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The bare tile with no well tie fails the kit's latch-up rule LU.a, which wants an NWell tie
       within 20 um of every P+ diffusion, so it could not be signed off or reused on its own.
     - moderate
     - Each tile carries an NWell tie under a Metal1 VDD rail in the free space beside RT. The
       rails of a row join the VDD tie ring of the matrix.
     - Done: drc of gc_tile and gc_array_16x16 in ``signoff run signoff/gc_array.toml``.
   * - L2
     - C_SN of 2.5 fF with alpha of 0.05 needs RT about 4 um long. With a stored '0', the RWL edge
       turns RT on and its channel lifts SN by 0.27 to 0.38 of VDD, so the read current of a
       floating '0' is 9 to 18 times lower than with the gate held. A read of '0' may then not
       charge RBL past the sense trip point within the 10 ns access row.
     - serious
     - The cell change of row 12: RT 0.3/0.3 um with the wiring capacitor C_X, which brings
       alpha('0') to 0.050 to 0.113.
     - Done for the cell: ``make study`` (read column, 0.632 ns to 0.3 V at ss on the derated
       netlist). Open: gc_array:spec:access, with the sense path.

Findings of the cell change
---------------------------

Rows 12 to 15 came from the review of the cell change, which was made by reading, hand
calculation and a few short runs. Rows C1 to C3 were found while drawing the new tile, from its
extraction, and row C4 by a cross-check of the studies.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The landed cell can't be read in time. RT's channel couples 0.3 to 0.44 of the RWL swing into
       a stored '0', and the extracted array brought RBL0 to 0.29 V only 32 ns after the RWL edge
       at ss.
     - serious
     - RT 0.3/0.3 um and C_X of Metal4, Metal5 and Metal1 fingers to VDD. C_SN is 6.90 fF as
       extracted and 3.43 fF with C_X at its OpenRCX value, worst at ff.
     - Done: ``make study``, cell study and read column (0.493 ns and 0.632 ns to 0.3 V at ss).
       Later the access rows.
   * - 13
     - The planted wider-WT faults no longer fail, because their widths came from a 1 fF node.
     - serious
     - Size both patches by runs on the patched copy. Note that signoff simulates Magic's netlist,
       where C_SN is 6.9 fF and not 3 fF, so the widths must be taken on that netlist.
     - Done: on Magic's netlist the step row fails from between 2.0 um and 3.0 um and retention
       at 27 C from between 8 um and 12 um at ss. The patches draw 3.0 um in two fingers and 16 um
       in sixteen, and ``signoff run`` catches both (Hold bench, section Planted faults).
   * - 14
     - The alpha('1') comparison can't agree on a correct cell, since the extracted netlist holds
       wiring only and RT's overlap lives in the model.
     - moderate
     - The hand value adds RT's and WT's model capacitances at the '1' bias, from one
       operating-point run, to the extracted wiring.
     - Done: cell study, which fails beyond 30 % (6.7 % and 6.3 % at tt).
   * - 15
     - Magic reports about twice the lateral coupling of the kit's OpenRCX tables at minimum
       spacing, so every signoff bench sees a C_X twice as large as it probably is.
     - moderate
     - C_X is sized on the OpenRCX value, with no Metal1 coupling since those tables give none.
       The cell study and the read column also run with every SN-to-VDD capacitor derated to it
       (ratio 0.4218). Both targets are met there, so no 'tool:' row is needed.
     - Done: ``make study`` (capacitor, cell study, read column, hold) and
       tests/test_capacitor.py. The hold bench meets every row on the derated array too, with a
       stress of 1.404 V and a step of 33.7 mV. Open: the pattern bench's stress on a derated
       netlist.
   * - C1
     - The first comb drawn for the new tile put the SN spine and its via stack just above the
       RWL track, in a notch of the Metal3 plate. Extraction gave 0.104 fF from RWL to SN, so by
       the hand formula of row 14, alpha('1') at the OpenRCX C_SN would have been about 0.055.
     - serious
     - The SN spine and its stack moved to the top edge, inside a closed hole of the Metal3
       plate, and the Metal1 SN finger narrows beside RT's source. RWL to SN is now 0.046 fF.
     - Done: cell study (alpha('1') 0.0405 at ff, derated) and
       test_capacitor_fingers_stay_off_the_wordlines_and_the_neighbours.
   * - C2
     - In the first array, neighbouring storage nodes were coupled by up to 0.30 fF, about 7 % of
       C_SN, so writing one cell moved its neighbour.
     - moderate
     - VDD teeth on the tile's left and right edges, a VDD rail and spine on its top edge, and no
       SN shape within 0.3 um of an edge on Metal4 and Metal5. The largest coupling between two
       storage nodes of the new array is 0.048 fF.
     - Done: the same test, and the extracted array of the run of Tue Dec 22 01:04 UTC 2026.
   * - C3
     - WBL and RBL couple 0.166 fF and 0.134 fF into SN, mostly through the SN Metal2 pad, which
       must sit between the two bitlines and keep Metal2's minimum area. A full swing of WBL
       moves a held node by about 58 mV at the OpenRCX C_SN.
     - moderate
     - None: no narrower pad meets rules Mn.b and Mn.d between the bitlines. The margin is taken
       from the benches.
     - Retention part done: the hold bench writes row 15 with the data opposite to row 0 while
       row 0 holds, and retention stays at the 60 us window on both netlists. Open:
       gc_array:spec:bit_errors (writes of opposite data on the same WBLs while a word is held).
   * - C4
     - The cell study held a stored '0' at 0.35 V, a level kept from the first sizing study. The
       '0' that WT writes with its underdriven wordline lies at 20 mV to 61 mV, where RT turns on
       earlier in the RWL edge, so the study understated alpha('0') by about a third (0.035
       against 0.055 at tt). The comparison with the read column found it, at 44 % to 49 %.
     - moderate
     - The cell study writes both levels through WT, releases WWL and parks WBL before the RWL
       edge, and takes its AC and charge-step runs at the written levels.
     - Done: ``make study``, where the read column compares alpha('0') with the cell study and
       fails beyond 30 % (7.4 % and 6.6 % at tt).

Findings of the hold bench
--------------------------

H1 was found by the hold bench, and G1 by a sweep of the tile generator over sizes while it was
given a write transistor of several fingers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A '0' written by a 9 ns write wordline pulse sits at 0.19 V to 0.32 V after release. The
       cell study and the read column write it from an operating point with WWL held at VNEG, where
       it reaches 20 mV to 61 mV, so their alpha('0') and read time of a '0' are optimistic. RT's
       gate drive on a read of '0' at ss falls by about a third.
     - moderate
     - None in the cell. The write level depends on the pulse that the sequencer gives, so the read
       of a written '0' is judged on the whole block.
     - The periphery's directed check writes through the block's own drivers and reads back, and
       reports the read time of a written '0' (Periphery, section Directed check). Open:
       gc_array:spec:access, with the pattern bench.
   * - G1
     - Four sizes that the tile generator accepted gave layouts that fail the kit's decks. The tie
       contacts of some tile widths came within 0.17 um of the mirrored neighbour's (Cnt.b); a WT
       gate of 0.5 um or more left the RWL Metal2 pad short of its Via1 (M2.c1) and Metal1 too
       close to the SN bar (M1.b); RT 0.15 um wide with a gate under 0.3 um broke Gat.d.
     - moderate
     - All four mended; the default tile and the six sizes of the array note are unchanged (XOR
       empty). A sweep of 333 sizes as 4 x 4 matrices, outside CI, was clean in the three decks.
     - Done: tests/test_gain_cell.py, one case for each.

Findings of the periphery
-------------------------

P1 and P2 were found by the first runs of the periphery's directed check, on the extracted matrix
with the drivers and sense path as schematics, and were mended before the cells were signed off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - When WWL_EN rises, XPS1 turns off before XPS2 has pulled XB up, so the latch node X floats
       at VDD. XB's rise then lifts it through the gate of XNL2, and the WWL_EN edge through XPS1,
       to 0.36 V above VDD. XNL1 saw 1.71 V to 1.75 V between drain and source, and a smaller
       shift PMOS or a longer latch NMOS did not bring it under 1.5 V.
     - serious
     - NMOS capacitors of 2 um by 1 um (XC1, XC2) from X and XB to VNEG in the isolated p-well,
       which hold the lift to a few tens of mV.
     - Done: the directed check's stress figure and hold_stress, both through the block's own
       drivers.
   * - P2
     - A read raises RWL beside the WWL of its row, with 7.0 fF between them on the extracted
       matrix, half of WWL's wiring. The 1 um output PMOS of the WWL driver let WWL overshoot VDD
       by up to 0.18 V at ff, so XNO saw 1.52 V to 1.58 V.
     - serious
     - The output PMOS of the WWL driver is 4.5 um in three fingers. A driver-and-coupling bench
       gave 1.45 V at ff; 3 um gave 1.48 V.
     - Done: the directed check's stress figure. The pattern bench's stress row will see the same
       case on every read.
   * - P3
     - Outside CI, a drive-1 kit flip-flop on WWL_EN took XPS2 to 1.508 V at tt, and 0.1 ns
       edges at 0.9 V to 1.509 V.
     - moderate
     - Periphery's port table sets the fastest WWL_EN edge and VNEG.
     - Periphery's edge row.

Findings of the two-port cycle
------------------------------

Rows 16 to 21 came from the review of the two-port cycle, which read the change with the
requirements and the plan and ran nothing. S1 was found by the sequencer's Icarus tests.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - With WWL_EN on for the whole write cycle, the next write's DIN changed while WWL was still
       climbing through the shifter, so back-to-back writes of opposite data corrupted the first
       row.
     - serious
     - A write uses the discharge phase, WWL_EN falls at mid-cycle, and WE and DIN move only at
       the next cycle's start.
     - Done: the Icarus cases of the edge order and of back-to-back opposite writes, and the
       pattern bench's cases a and b. With G = 0 the read of case b runs in the cycle after the
       write, as WE falls.
   * - 17
     - A mid-cycle RWL pulse can't come straight from a flip-flop on one clock edge.
     - serious
     - A phase clock PCLK at twice the cycle rate, and single-edge flip-flops on it.
     - Done: the structural check on gc_sequencer and the Icarus cases of the edge order.
   * - 18
     - After a write-back the next read ran while VPARK and the parked bitlines recovered, and at
       start-up the first read came before VPARK had settled.
     - serious
     - R_READY is low for G cycles after WE falls and for G_START after reset. G was first 8
       cycles, from VPARK settling to 2 mV; it is now sized from the read after a write and is 0
       with the reservoir on VPARK (row 22). G_START is 210 ns, from the start-up at ss and 0.9 V
       (Park generator, section Step response).
     - Done: the Icarus hold-off cases for G = 0 and G > 0, and the pattern bench's case c, a
       refresh read G cycles after the write just before it, read back without error. The park
       bench at the ff, 1.08 V, 125 C crossing settles in 380 ns, longer than G, which stands on
       signoff/pending.
   * - 19
     - A read and a write of the same row in one cycle return the new data, not the old.
     - serious
     - Write-through is the rule (Decoders and sequencer, section Driving the macro without this
       RTL).
     - Done: the Icarus write-through case and the pattern bench's case d (FFFF returned at every
       corner). Open: the behavioural model, the datasheet and Liberty.
   * - 20
     - Reset during a write-back cleared WWL_EN, WE and DIN together, and the bitlines moved while
       WWL was still on.
     - moderate
     - WWL_EN and RWL_EN clear at once, WE and DIN at the second PCLK edge after, and PARK_EN
       resets high.
     - Done: the Icarus reset cases and the pattern bench's case e, RST_N pulled low inside a
       refresh write-back and that row read back without error.
   * - 21
     - At the hot corners refresh can't keep up with read retention under a write stream.
     - moderate
     - The refresh interval is set in time, and the crossing runs include the case.
     - The interval is a parameter in ps. Open: study:read_retention and the crossings.
   * - S1
     - The first sequencer held user reads after a write but not its own refresh read, so a write
       in the cycle before a refresh let the refresh read its row while VPARK recovered, and the
       write-back could store the misread.
     - serious
     - The refresh read obeys the hold-off. A refresh that falls due waits up to G cycles, and
       W_READY and R_READY stay low while it waits. The interval must be G + 3 cycles or more.
     - Done: the Icarus case of a write just before a refresh (tests/test_rtl.py).

Findings of the pattern bench
-----------------------------

These came up while the pattern bench was built and run. None changes the plan, and each is
listed with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The sequencer and the stimulus as two d_cosim models crashed ngspice at its first time
       point, since both Verilator libraries export the same Vlng classes.
     - moderate
     - One model, benches/pattern_top.v, holds both.
     - Every pattern run.
   * - B2
     - ``$fopen`` in the model crashed ngspice, because vlnggen's shim frees the Verilator context
       at set-up.
     - moderate
     - The checker prints prefixed lines to standard output, and the post script takes them from
       run.log, progress text and other lines around them.
     - tests/test_pattern_bench.py. The freed context stays a defect of the shim.
   * - B3
     - d_cosim takes the model's ports in the order of Verilator's header, grouped by width, not
       in the order of the module, so a deck written from the module crossed RST_N with WE.
     - serious
     - The deck follows the generated header.
     - tests/test_pattern_deck.py compares the deck's instance with Verilator's header.
   * - B4
     - An analog PCLK source put four breakpoints into every cycle, and with the sequencer's
       0.3 us refresh the run had 110 costly cycles, over 8 minutes on one core.
     - moderate
     - PCLK inside the model, and the bench refreshes every 1 us (five refreshes in the run).
     - Pattern bench, section Run time. The 0.3 us interval is covered by the Icarus tests only.
   * - B5
     - A read of '1' lifts its floating RBL by 88 mV to 149 mV at the corners and by 168 mV at
       one crossing, not the few mV the plan expects from WWL release and WBL edges.
     - moderate
     - The sense trip point is 0.38 V or more. The peak falls on checkerboard reads, where both
       neighbouring RBLs rise, and the figure is printed by every run. The architecture now budgets
       50 mV, which the layout must meet.
     - rbl_disturbance_mv (Pattern bench, section RBL disturbance). Open: margins:rbl_disturbance.
   * - B6
     - At two crossings a device passes the 1.5 V rating: 1.5007 V in a write wordline level
       shifter at ss, 1.08 V, -55 C, and 1.5095 V in a sense inverter at ff with wcs resistors.
     - serious
     - Not mended yet.
     - crossings:slow_cold and crossings:passives_against_transistors on signoff/pending.
   * - B7
     - At ff, 1.08 V, 125 C VPARK settles in 380 ns after a bitline step, longer than the 160 ns
       hold-off G.
     - moderate
     - G is no longer sized from VPARK settling (row 22). With the reservoir the read of '1' after
       an all-'0' write there rises 0.4 mV above the same read after idle, and the pattern and park
       benches meet every crossing row.
     - ``signoff sim signoff/crossings.toml pattern`` and ``park`` at fast_hot_low_supply (Pattern
       bench, section Crossings).

Findings of the read hold-off review
------------------------------------

Rows 22 to 26 came from the review of the read hold-off, the margins and the run budget, which read
the plan and the landed reports and ran nothing. Rows H2 to H6 came from a fresh review of our rule
for the hold-off (a held cycle after the last write of a stream, and G_START with its own counter),
which worked the cases through by reasoning and on Icarus runs of the new sequencer. Rows H7 to H9
were found while the change was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - G can't be sized on the 50 mV RBL budget, since checkerboard reads after idle cycles already
       reach 88 mV to 149 mV through the neighbouring RBL.
     - serious
     - G is sized on what a write adds: a read of '1' after an all-'0' write at most 20 mV above the
       same read after idle, and the worst access over the corners and 0.9 V up by at most 10 % on a
       read of '0' after an all-'1' write. The RBL budget goes to the layout (margins:rbl_disturbance).
     - The pattern bench's cases g and h, printed as rbl_after_write_mv, rbl_after_idle_mv,
       access_after_write_ns and access_after_idle_ns by every run (Pattern bench, section Read after
       a write), and tests/test_pattern_bench.py.
   * - 23
     - The hold-off reloaded on every write, so a read offered in a stream of writes waited for the
       whole stream, and for ever while WEN stayed high.
     - serious
     - G counts from the cycle in which WE falls. R_READY is high in every write cycle, and a read
       that follows the last write of a stream runs in a held cycle when G is above 0. G_START has a
       counter of its own.
     - tests/test_rtl.py: a read offered in a 20-write stream taken at the next cycle start, a read
       in every cycle of a 10-write stream, the held read after the last write, for G = 0, 2 and 8;
       the pattern bench's case i, ten reads in ten cycles of opposite writes, at every corner.
   * - 24
     - No read of '0' followed an all-'1' write, and case c's write of 5555 nearly cancelled on VPARK.
     - moderate
     - Case h writes W15 FFFF and reads R0 holding 0000 at once and after idle, and case c writes
       FFFF just before the refresh of a row holding a known 0000.
     - tests/test_pattern_stimulus.py (cases c, g, h and i) and every pattern run.
   * - 25
     - The rating went unjudged at 0.9 V and under mismatch.
     - serious
     - Locked rows pattern_stress_mc, pattern_stress_0v9, hold_stress_mc and park_stress_mc.
     - ``signoff run signoff/gc_array.toml``. The 1.45 V design value stays open as margins:stress.
   * - 26
     - G = 0 removes only idle cycles, so the storage-node short's three pattern runs in a row lead
       the fault check once the park runs are short.
     - moderate
     - No split of the program. The step's samples share the retention runs at 27 C, the park bench
       takes its level from an operating point, and the pattern's transient ends with its program.
     - The timed runs of Pattern bench, section Run time.
   * - H2
     - The rule as first written let R_READY rise in a write cycle during the start-up, and with
       G = 0 could be read as dropping G_START, which would bring back the start-up read of row 18.
     - moderate
     - R_READY needs the G_START count to have run out in every case; rtl.rst says so.
     - tests/test_rtl.py, the hold-off case at G_START of 0 to 8 cycles and the reference schedule
       of every testbench.
   * - H3
     - The rule left out that reset drops WE, so a G_START shorter than G would let a read run
       within G cycles of that fall.
     - minor
     - Reset loads the G count as well, so the first read waits the longer of the two.
     - tests/test_rtl.py, the hold-off case with G_START = 0 and G = 3.
   * - H4
     - G_START as a count of cycles covers the park generator's start-up only at the cycle it was
       sized for.
     - minor
     - START_HOLDOFF_PS is a time, rounded up to whole cycles, as the refresh interval is.
     - tests/test_rtl.py (140,000 ps gives 7 cycles, 140,001 ps gives 8), and the park study, which
       fails when a start-up at any corner or at 0.9 V is longer than START_HOLDOFF_PS.
   * - H5
     - A reset restarts the refresh at row 0, so a reset just before row 15's turn leaves row 15
       unrefreshed for up to twice the refresh period (9.6 us at the default 0.3 us interval,
       against the 5 us retention row). The fault predates this change.
     - moderate
     - Not mended here. Keeping the row counter and its timer out of the user reset needs a
       power-on reset apart from RST_N, which is a port change.
     - Open: rtl:sequencer:reset_refresh_order on signoff/pending, and a listed miss in
       tests/test_rtl.py, marked as an expected failure, which sees 9,390 ns between row 15's
       refreshes against a period of 4,800 ns.
   * - H6
     - The architecture's mode table and port table, and rtl.rst, described reads with the bitlines
       always parked and R_READY low in every write cycle.
     - minor
     - rtl.rst describes the held cycle and the new R_READY. The architecture lies outside this
       project's files.
     - Decoders and sequencer, sections The cycle and Handshake.
   * - H7
     - The pattern bench's access figures move by up to 21 % with the placement of its time steps,
       more than the 10 % that sizes G. The ff read of word 0 at cycle 44 that came out 16 % slower
       with G = 0 than any ff read with G = 8 (1.42 ns) takes 1.18 ns with fine steps, within 1 % of
       the same read 110 ns later.
     - moderate
     - G's access bound is judged on fine-step runs of the reads that size it, and the bench's
       settings are kept for the rows (Pattern bench, section Time step).
     - The fine-step runs of Pattern bench, section Time step.
   * - H8
     - The planted OTA fault took the first A finger of every matched pair to the body line, and the
       reservoir's pairs have no dummy row, so the patched build crashed and the fault could not run.
     - moderate
     - The patch takes the finger only in pairs with dummies, which in park_gen is the input pair it
       was written for.
     - The faults ota_finger_lvs and ota_finger_offset in ``signoff run``.
   * - H9
     - With fine time steps the pattern bench at ff puts 1.511 V on the sense inverter's PMOS of
       column 11 (drain S, source VDD) at a cycle start, as the discharge of a read bitline from the
       clamp drives S below ground. With the bench's own steps the same run gives 1.478 V, so
       pattern_stress is met only by 22 mV of resolution. It is the mechanism that gave 1.5095 V at
       the ff crossing with wcs resistors.
     - serious
     - Not mended here. The margins work must size against the fine-step figure, and the edge or
       the node that couples must change (architecture, Supplies and device rating).
     - Open: margins:stress on signoff/pending, with both figures (Pattern bench, section Time
       step).

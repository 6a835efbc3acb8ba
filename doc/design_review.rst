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
     - Open: the stress script and its unit cases come with the hold bench.
   * - 2
     - A stored '1' exceeds the 1.5 V rating during a read at ff with a 1 fF storage node.
     - serious
     - C_SN of 2.5 fF or more from the read transistor's gate. The tile now uses RT 0.4/4.0 um,
       which gives 3.0 fF or more before extraction (Gain-cell read transistor sizing, section
       Results).
     - Sizing done. Open: the pattern bench's stress row.
   * - 3
     - The minimum-VDD bound misses the simulated minimum by more than 100 mV when alpha is 0.10
       to 0.16.
     - serious
     - alpha of 0.05 or less. With RT 4 um long, alpha for a stored '1' is 0.041 to 0.046 before
       extraction.
     - Sizing done. Open: the vmin row and the tile's alpha bench.
   * - 4
     - The park-level budget has no margin for the spread of a 30-sample estimate.
     - serious
     - 2 mV mean, 3 mV sigma, 8 um2 pair devices, 5 um2 string units, gain of 80.
     - Open: the park generator is not built yet.
   * - 5
     - A wider write transistor can't fail retention through leakage alone.
     - serious
     - The fault width is taken from the step, near 2.5 um, and a second fault doubles WT for the
       step row.
     - Open: both faults come with the hold bench.
   * - 6
     - The storage-node short voids the pattern run instead of failing it.
     - serious
     - The pattern bench reads only top-cell pins and the short is drawn on word 0 or 15.
     - Open: the pattern bench is not built yet.
   * - 7
     - A late write wordline writes the park level into the cell.
     - serious
     - The sequencer releases WWL_EN half a cycle before WE falls.
     - Open: the sequencer is not written yet.
   * - 8
     - Access has no edge on reads of '1'.
     - moderate
     - Access is measured on reads of '0' only.
     - Open: the pattern bench is not built yet.
   * - 9
     - The pattern never builds an all-zero column, so the read clamp seen in CI is too easy.
     - moderate
     - Rows 1 to 14 are written to '0' before the counted cycles.
     - Open: the pattern bench is not built yet.
   * - 10
     - Retention as defined overstates how long a word can be read.
     - moderate
     - Read retention is added to the study, and the timer and refresh use the smaller figure.
     - Open: study:read_retention.
   * - 11
     - The run budget undercounted the hold and park runs.
     - moderate
     - Counts corrected, and the hold step follows its window.
     - Open: the first timed runs come with the hold bench.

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
     - Open: rtl:write_decoder:registered_outputs and rtl:read_decoder:registered_outputs.
   * - R2.3
     - A user write to the row that a refresh has just read is overwritten by the write-back, or
       is dropped if the sequencer blocks it, since the plan has no ready signal or priority.
     - serious
     - The refresh read and write-back are indivisible, a ready signal holds off user accesses,
       and a test writes to the refreshed row at every cycle of a refresh.
     - Open: rtl:sequencer:refresh_collision.
   * - R2.4
     - The mode table has no read of one row during a write of another, although the array is a
       two-port memory. Opposite WBL edges beside a floating RBL are never simulated.
     - moderate
     - A mode with the WBLs driven while the RBLs float for a read, a rule for same-row access,
       simultaneous accesses with opposite WBL edges in the counted pattern, and RBL shielding if
       the coupling needs it.
     - Open: rtl:sequencer:simultaneous_access.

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
       floating '0' is 9 to 18 times lower than with the gate held (Gain-cell read transistor
       sizing, section Limits and risk). A read of '0' may then not charge RBL past the sense trip
       point within the 10 ns access row.
     - serious
     - None yet. The sense path and the RWL driver are sized against it, and the read bench
       measures it. A lower stored '0' or a different read scheme are the options if they can't.
     - Open: unbuilt:cell:rbl_sense:floating_zero_read and gc_array:spec:access.

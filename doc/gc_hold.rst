Hold bench
==========

The bench
---------

benches/hold.sp writes the four corner cells of gc_array_16x16 through the block's own write
wordline and write bitline drivers, releases their write wordlines, parks every write bitline and
watches each storage node for 60 us. It drives only the block's pins: WWL_EN, WE and DIN, with
every RWL_EN low and RBL_DIS high, and PARK_EN high from the start, so the block's own park
generator sets VPARK (Park generator). VNEG is VDD - 1.40 V from a source of the bench. The rest
of each row and column is written '0'.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 10 ns
     - WE rises, DIN0 goes high and DIN15 stays low, and WWL_EN0 rises
   * - 10 ns to 20 ns
     - WWL0 at VNEG: r0c0 is written '1' and r0c15 '0'
   * - 20 ns
     - WWL_EN0 falls, and WWL0 returns to VDD
   * - 30 ns
     - DIN0 falls and DIN15 rises while row 0 holds, and WWL_EN15 rises
   * - 30 ns to 40 ns
     - WWL15 at VNEG: r15c0 is written '0' and r15c15 '1'
   * - 40 ns
     - WWL_EN15 falls
   * - 50 ns
     - WE falls, and every write bitline goes to VPARK
   * - 40 ns + 60 us
     - end of the window

Each WWL_EN falls at mid-cycle, and WE and DIN move only at a cycle's start, as the sequencer will
do it, so WE falls half a cycle after the last release. Row 0 therefore sees a full swing of both
corner bitlines to the opposite data while it holds. The other rows idle with WWL at VDD, every
RWL is at 0 and every RBL is held discharged. The edges take 0.2 ns. The largest time step is the
window over 1000, and the sources' corners set breakpoints, so a run has about 1,100 time points.
The bench selects ngspice's KLU solver: with Sparse 1.3, a tt run of the whole block took over 7
minutes, and with KLU 30 s, for the same figures.

The bench prints three figures. ``sn_step_mv`` is the larger change of SN across a release, from
0.1 ns before the wordline rises to 5 ns after it, of the four cells. ``retention_us`` is the
shortest time, from its release, that a cell takes to reach VDD - |Vth(RT)|. A '0' is lost once it
rises past that level, and a '1' once it falls below it. A cell already past it 5 ns after release
gives 0, and a cell that has not crossed by the end gives its whole window (60 us for row 15, 60.02
us for row 0), which the datasheet must call a lower bound. A cell whose probe or measure fails
leaves -1 us and 1000 V in the worst-of, so both rows fail as well as the run. ``stress_v`` comes
from benches/stress.py, the post script, which reads the deck that was simulated and every node
voltage in its raw file and takes the largest voltage between two terminals of one lv device
over every time point. It names that device on the next line.

The threshold comes from a replica of RT in the bench, diode connected and fed 100 nA (W/L = 1).
It sits at the run's corner, temperature and mismatch sample, and its gate is the level that the
storage nodes are compared with. It gives |Vth(RT)| of 0.38 V at tt, 0.44 V at ss and 0.32 V at
ff, all at 27 C.

The tests of the measures run the bench itself on a stand-in array whose storage nodes follow set
waveforms (tests/test_hold_bench.py): a node past the threshold at the start gives 0, a node that
never crosses gives the window, crossings just inside and just past the window give their time and
the window, the least retention and the largest step are found in either order, and a missing
node fails both rows.

Results
-------

``signoff run signoff/gc_array.toml`` on a clean clone of 514d42a (Wed Dec 23 06:45 UTC 2026) met
every hold row on Magic's netlist of the whole block, with the park generator and its reservoir
inside. Retention is taken at 27 C at each corner, and the step and stress at each corner's own
temperature. The mismatch samples of the step and the stress are the retention samples, at 27 C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - retention
     - at least 5 us
     - 60 us (no crossing)
     - every corner
   * - retention_mc
     - at least 5 us
     - 60 us (no crossing)
     - all 20 samples
   * - retention_50us (stretch)
     - at least 50 us
     - 60 us (no crossing)
     - every corner
   * - sn_step
     - at most 150 mV
     - 17.5 mV
     - ff
   * - sn_step_mc
     - at most 150 mV
     - 18.4 mV
     - tt at 27 C, sample 19
   * - hold_stress
     - at most 1.5 V
     - 1.482 V
     - tt
   * - hold_stress_mc
     - at most 1.5 V
     - 1.486 V
     - tt at 27 C, sample 3

No stored level came near its threshold within the window at any corner, so each retention figure is
a lower bound. The stress is now in the write wordline driver of row 15: the gate of its latch
capacitor XC1, on the latch node X, against VNEG as WWL_EN15 rises (Periphery, section Write
wordline driver). With the wordlines driven by ideal sources it was WT of r0c0 at 1.406 V.

``make study`` runs the same bench through ``python -m arnica_cells.study.hold`` on the extracted
block and on the block with every SN-to-VDD capacitor scaled to its OpenRCX value (ratio 0.4218,
Gain-cell study, section The capacitor). The figures below are from its run of Tue Dec 22 18:38
UTC 2026, with the park generator in the block.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Temp (C)
     - Threshold (V)
     - '1' after release (V)
     - '0' after release (V)
     - Step (mV)
     - Retention (us)
     - Stress (V)
   * - extracted
     - tt
     - 27
     - 0.818
     - 1.217
     - 0.282
     - 16.9
     - 60
     - 1.482
   * - extracted
     - ss
     - 27
     - 0.642
     - 1.095
     - 0.256
     - 15.1
     - 60
     - 1.477
   * - extracted
     - ss
     - 125
     - 0.722
     - 1.098
     - 0.196
     - 17.5
     - 60
     - 1.481
   * - extracted
     - ff
     - -55
     - 0.946
     - 1.337
     - 0.333
     - 17.5
     - 60
     - 1.479
   * - extracted
     - ff
     - 27
     - 1.001
     - 1.335
     - 0.308
     - 15.5
     - 60
     - 1.479
   * - openrcx
     - tt
     - 27
     - 0.818
     - 1.230
     - 0.274
     - 31.9
     - 60
     - 1.482
   * - openrcx
     - ss
     - 27
     - 0.642
     - 1.105
     - 0.251
     - 31.4
     - 60
     - 1.477
   * - openrcx
     - ss
     - 125
     - 0.722
     - 1.112
     - 0.184
     - 31.5
     - 60
     - 1.481
   * - openrcx
     - ff
     - -55
     - 0.946
     - 1.351
     - 0.319
     - 33.8
     - 60
     - 1.479
   * - openrcx
     - ff
     - 27
     - 1.001
     - 1.341
     - 0.299
     - 32.6
     - 60
     - 1.479

The derated netlist halves C_SN, so the step doubles, but every row is still met with a wide
margin there, and no 'tool:' row is needed for the hold bench.

Note that a '0' written by a 10 ns WWL_EN pulse sits at 0.18 V to 0.33 V, well above the 20 mV to
61 mV that the cell study and the read column start from (design review, row H1).

The step against a hand value
-----------------------------

The release step of a held '0' is charge sharing between the rising wordline and SN:

    step = (C_ov + C_WWL,SN) x (VDD - VNEG) / C_SN

C_ov is WT's overlap on the SN side from the model, and C_WWL,SN is the extracted wiring between
WWL0 and SN. C_SN is the extracted wiring on SN plus RT's whole gate and WT's SN-side junction and
overlap, all from one operating-point run of the cell's two transistors at the hold bias after
release. At that bias a '0' lies below the park level, so SN is WT's drain in the model's terms. The
study compares r0c15, a held '0', at tt, and fails beyond 30 %.

.. list-table::
   :header-rows: 1

   * - Netlist
     - C_ov (fF)
     - C_WWL,SN (fF)
     - C_SN (fF)
     - Hand (mV)
     - Measured (mV)
     - Deviation
   * - extracted
     - 0.0435
     - 0.0330
     - 6.94
     - 15.4
     - 15.0
     - -2.6 %
   * - openrcx
     - 0.0434
     - 0.0330
     - 3.45
     - 31.0
     - 31.9
     - +2.9 %

The wordline's wiring is 43 % of the coupling. The model's overlap alone gives 8.8 mV, 41 % below
the measured step. Through the block's own driver a '1' now steps a little more than a '0' at tt
(16.9 mV against 15.0 mV), where with an ideal wordline source it stepped less. The comparison
stays on the '0', for which the charge-sharing formula above was set up.

Planted faults
--------------

Both faults widen WT in cells/gain_cell.toml, which the layout generator and the schematic
writer both read, so the patched copy passes LVS and is extracted as drawn. The tile stacks WT's
fingers up the column under the WBL line and grows taller when they need it (Gain-cell tile and
cell matrix, section The tile). Signoff simulates Magic's netlist, where C_SN is about 6.9 fF and
not the 3 fF that the design review sized its widths on, so each width was found by runs of the
hold bench on a patched copy (``signoff sim signoff/gc_array.toml hold --samples 0``, runs of Tue
Dec 22 02:25 to 02:31 UTC 2026).

.. list-table::
   :header-rows: 1

   * - WT (um)
     - Fingers
     - Tile (um)
     - Step (mV)
     - Retention at 27 C (us)
   * - 0.15
     - 1
     - 1.825 x 3.600
     - 15.7 to 16.7
     - 60 at every corner
   * - 2.0
     - 2
     - 2.695 x 3.600
     - 128.8 to 137.4
     - 60 at every corner
   * - 3.0
     - 2
     - 3.255 x 3.600
     - 175.1 to 187.4
     - 60 at every corner
   * - 8.0
     - 8
     - 2.695 x 4.710
     - 341 to 368
     - 60 at every corner
   * - 12.0
     - 12
     - 2.695 x 6.750
     - 404 to 437
     - 0.01 at ss, 60 at tt and ff
   * - 16.0
     - 16
     - 2.695 x 8.790
     - 445 to 482
     - 0.01 at tt and ss, 60 at ff

tests/faults/wide_write_transistor_step.patch draws WT 3.0 um wide in two fingers and fails
sn_step at every corner, while retention keeps the whole window. tests/faults/wide_write_transistor.patch
draws it 16 um wide in sixteen fingers. The release step then lifts a written '0' by 0.46 V at tt,
and the fingers' wiring couples 3.0 fF from WBL into SN, 17 % of a bitline swing. The '0' of r0c15
crosses the threshold when WBL15 swings to row 15's data, 10 ns after release, at tt and at ss.
ff keeps its '0' because its threshold sits at 1.00 V. ``signoff run signoff/gc_array.toml
--only faults`` of Tue Dec 22 02:34 UTC 2026 caught both, the first by sn_step (187.4 mV at ff) and
the second by retention (0.010 us at ss), in 131 s on 8 cores. The whole signoff run of Tue Dec 22
05:41 UTC 2026, with the drivers in the block, caught both again, with the periphery's
isolated_well_removed, in 203 s.

A wider WT adds junction and wiring capacitance to SN along with its overlap, so the step grows
more slowly than the width. At tt it is 16 mV at 0.15 um, 133 mV at 2 um, 354 mV at 8 um and
463 mV at 16 um, and a '0' is lost only at about 100 times the width.

Run time
--------

The spec check of the whole run now makes 26 hold runs: the three corners once at 27 C for the
retention rows and once at the corner's temperature for the step and stress rows, and the 20
mismatch samples at 27 C, which the retention, step and stress rows share. It made 46 before the
step's samples moved to 27 C. With the whole
block each run took 28 s to 47 s on one core (``make study`` of Tue Dec 22 05:31 UTC 2026), and the
spec check 216 s on 8 cores (the signoff run of Tue Dec 22 05:41 UTC 2026). Each raw file is 37 MB.

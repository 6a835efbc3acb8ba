Gain-cell study
===============

The cell
--------

The gain cell keeps its bit as charge on the storage node SN, the gate of the read transistor RT.
WT (sg13_lv_pmos, 0.15/0.13 um) writes SN from WBL while WWL is low. RT (sg13_lv_pmos,
0.3/0.3 um) has its gate on SN, its source on RWL and its drain on RBL. Both sit in the n-well
at VDD, and a wiring capacitor C_X joins SN to VDD.

C_SN is the capacitance at SN while the cell holds its bit. alpha is dV(SN)/VDD, the part of the
RWL swing that appears on SN when RWL rises with SN floating. For a stored '1', RT is off and
alpha('1') comes from RT's overlap at RWL and the wiring between RWL and SN. A '1' lifted by
alpha('1') puts SN above VDD, which stresses WT and RT. For a stored '0', RT turns on and its
channel lifts SN by alpha('0'), which cuts RT's gate drive and slows the read.

The first cell had RT 0.4/4.0 um and no C_X. Its long gate gave C_SN of 3 fF, but its channel took
0.27 to 0.38 of the RWL swing for a stored '0', so it read a '0' 9 to 18 times below its held-gate
current and its extracted array took over 30 ns to bring RBL to 0.3 V. A short RT with a large
wiring capacitor keeps both ratios small and the read current high. RT's gate is then a small part
of C_SN, and C_X must bring the rest.

The capacitor
-------------

C_X is interdigitated fingers at minimum pitch. On Metal4 and Metal5 an SN comb (a spine and two
teeth, 0.26 um wide) sits between VDD teeth, and on Metal1 an SN finger 0.30 um wide sits between
VDD fingers. The layout is described in Gain-cell tile and cell matrix, section The tile.

Two estimates of the lateral coupling disagree by a factor of two. Magic's deck, which every
sign-off bench simulates, prices a Metal4 or Metal5 edge at 0.23 fF/um at 0.21 um and a Metal1
edge at 0.234 fF/um at 0.18 um. The kit's OpenRCX pattern rules give 0.114 fF/um (Metal 4 OVER 3
UNDER 5) and 0.120 fF/um (Metal 5 OVER 4 UNDER 6), and zero coupling for every Metal1 table at every
spacing, where the field goes into the fringe to ground instead. We take the lower estimate for
sizing, with nothing from Metal1.

``python -m arnica_cells.study.capacitor`` finds every facing SN and VDD edge of the drawn tile
with KLayout's separation check and prices it both ways. It then replaces Magic's lateral part of
the extracted SN-to-VDD capacitance with the OpenRCX value, and keeps the rest (plates, vias and
the device band) as extracted. The figures below come from its run of Tue Dec 22 01:35 UTC 2026 on
the tile built at 01:04.

.. list-table::
   :header-rows: 1

   * - Layer
     - Facing length um
     - Magic fF
     - OpenRCX fF
   * - Metal1
     - 5.26
     - 1.214
     - 0
   * - Metal4
     - 10.15
     - 2.231
     - 1.072
   * - Metal5
     - 10.15
     - 2.223
     - 1.129
   * - Lateral, in all
     - 25.56
     - 5.668
     - 2.200

SN to VDD is 5.997 fF as extracted and 2.530 fF with the fingers priced by OpenRCX, a ratio of
0.4218. The "openrcx" variant of each study below multiplies every SN-to-VDD capacitor of the
extracted netlist by that ratio.

Results on the extracted tile
-----------------------------

The figures below come from the run of Tue Dec 22 01:35 UTC 2026 (``make study``), made from the
repository root on the netlist of ``signoff extract signoff/gc_array.toml gc_tile`` with ::

    python -m arnica_cells.study.cell --openrcx-ratio 0.4218

The corners are tt (mos_tt, 1.2 V, 27 C), ss (mos_ss, 1.08 V, 125 C) and ff (mos_ff, 1.32 V,
-55 C). Each level is first written through WT, with WWL at VNEG = VDD - 1.40 V from the operating
point, WWL released at 2 ns and WBL parked at VDD/2 1 ns later. The written '1' lies within 8 mV
of VDD, and the written '0' at 20 mV to 61 mV, since the release step lifts it. C_SN is found by
an AC analysis at 1 MHz with SN held at its written level, WWL at VDD, WBL at VDD/2, and RWL and
RBL at 0 V. C_SN('0') is measured again from the charge of a 10 mV step, and the study stops if the
two differ by more than 5 % (they agree within 0.05 % here). alpha is read 100 ps after a 50 ps
RWL edge from 0 V to VDD, with SN floating at its written level and RBL at 0 V.

=======  =========  ===========  ===========  ==========  ==========  ==================
Corner   Variant    C_SN('1')    C_SN('0')    alpha('1')  alpha('0')  alpha('1') by hand
                    fF           fF
=======  =========  ===========  ===========  ==========  ==========  ==================
tt       extracted  6.946        6.898        0.0201      0.0550      0.0188
ss       extracted  6.970        6.904        0.0198      0.0505      0.0188
ff       extracted  6.933        6.897        0.0203      0.0611      0.0188
tt       openrcx    3.479        3.431        0.0400      0.1015      0.0376
ss       openrcx    3.502        3.437        0.0394      0.0932      0.0375
ff       openrcx    3.465        3.429        0.0405      0.1127      0.0376
=======  =========  ===========  ===========  ==========  ==========  ==================

Both targets are met at every corner on both estimates. The worst C_SN is the stored '0' at ff,
6.897 fF as extracted and 3.429 fF with C_X at its OpenRCX value, against 2.5 fF. The worst
alpha('1') is at ff, 0.0203 and 0.0405, against 0.05. alpha('0') is 0.050 to 0.113, against
0.27 to 0.38 for the first cell.

alpha('1') is compared with a hand value at tt. The hand value is the RWL-to-SN capacitance over
C_SN. The numerator is the extracted wiring between RWL and SN (0.046 fF) plus RT's gate-to-source
capacitance from the model at the '1' bias (0.085 fF, PSP's cgs plus cgsol). The denominator is all
extracted wiring on SN plus RT's whole gate (cgg, both overlaps and the gate-to-bulk overlap,
0.313 fF) plus WT's junction and overlap on SN (0.183 fF). The model capacitances come from one
operating-point run. The measured value lies 6.7 % (extracted) and 6.3 % (openrcx) above the hand
value, and the study fails if they differ by more than 30 %. alpha('0') is compared with the read
column below.

An earlier version of the study held a stored '0' at a fixed 0.35 V, and its alpha('0') was 0.035
to 0.086. The comparison with the read column, where the '0' is written, failed by 44 % to 49 %.
The '0' that WT writes with its underdriven wordline lies near ground, where RT turns on earlier in
the RWL edge, so the study now writes both levels.

Limits
------

The study simulates one tile with its own wiring and no mismatch. Only the read-column check sees
the bitline wiring of a whole column, the RBL rising during a read and the clamp of unselected
cells. The OpenRCX variant derates the SN-to-VDD capacitors only. The RWL, RBL and WBL wiring
stays as Magic extracts it, which keeps the coupling from those lines at its higher estimate and
so errs towards a larger alpha('1').

Read column
-----------

``python -m arnica_cells.study.read_column`` reads column 0 of the extracted gc_matrix_16x16, the
matrix without its periphery, so RBL carries its own extracted wiring, the 16 cells on it and its
coupling to the other columns. Every port is driven by an ideal source, and each RBL has an
sg13_lv_nmos (1/0.13 um) to discharge it. The periphery's directed check reads the whole block
through its own drivers and sense path (Periphery, section Directed check). The other 14 rows of column 0 hold '0', so RBL sees the
clamp of an all-zero column. Each job writes word 0 or word 15 with WWL at VNEG, releases WWL,
parks the WBLs at VDD/2 1 ns later, discharges RBL and releases it, then raises the selected RWL
with a 50 ps edge for 20 ns. The read time runs from RWL at 50 % to RBL at 0.3 V on a read of '0'.
The clamp is RBL 10 ps before RWL falls. SN - RBL is the largest gate-to-drain voltage of the
selected RT while a '1' is read.

The figures below come from the run of Tue Dec 22 01:36 UTC 2026 (``make study``) on the netlist
of ``signoff extract signoff/gc_array.toml gc_array_16x16``, then the matrix alone. The run of
``make study`` of Tue Dec 22 05:27 UTC 2026, on gc_matrix_16x16, gave the same figures to the digits
shown. Both ran ::

    python -m arnica_cells.study.read_column --openrcx-ratio 0.4218 --cell-results build/study/cell/results.csv

Word 0 and word 15 gave the same figures to the last digit shown, since the extraction carries
capacitance only.

=========  =======  ==============  ===========  ==================  ==========
Variant    Corner   RBL to 0.3 V    RBL clamp    SN - RBL, read '1'  alpha('0')
                    ns              V            V
=========  =======  ==============  ===========  ==================  ==========
extracted  tt       0.283           0.688        1.262               0.0591
extracted  ss       0.493           0.631        1.139               0.0531
extracted  ff       0.163           0.714        1.385               0.0679
openrcx    tt       0.358           0.718        1.286               0.1082
openrcx    ss       0.632           0.655        1.162               0.0977
openrcx    ff       0.200           0.749        1.408               0.1235
=========  =======  ==============  ===========  ==================  ==========

Two second simulations check these figures, and the check fails if either differs by more than
30 %. alpha('0') of the column, the lift of the selected '0' 100 ps after the RWL edge, lies 7.4 %
(extracted) and 6.6 % (openrcx) above the cell study's at tt. The column lets RBL float up from
ground, where the cell study holds it. A lumped column, built from the extracted tile's devices
with all of its SN wiring on one capacitor to VDD and each line's extracted wiring on one capacitor
to ground (15.2 fF on RBL0), gives a read time of 0.496 ns and a clamp of 0.612 V at ss and
1.394 V of SN - RBL at ff. The extracted array differs from it by -0.5 %, +3.0 % and -0.6 %.

The target of 2 ns at ss is met on both netlists, by 0.493 ns as extracted and 0.632 ns with C_X
at its OpenRCX value. That leaves 7.4 ns of the 10 ns access for the RWL driver and the sense
inverter. The clamp of the all-zero column is 0.63 V at ss, so the sense inverter must trip below
that. The largest SN - RBL at ff is 1.408 V on the derated netlist, including RBL's dip of 38 mV
below ground, which leaves 92 mV to the 1.5 V rating. The first cell, read the same way on its
extracted array, never brought RBL to 0.3 V within the 20 ns pulse at ss.

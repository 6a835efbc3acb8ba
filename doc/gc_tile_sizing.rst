Gain-cell read transistor sizing
================================

Design
------

The gain cell keeps its bit as charge on the storage node SN, which is the gate of the read
transistor RT. WT is an sg13_lv_pmos of W = 0.15 um and L = 0.13 um that writes SN from WBL while
WWL is low. RT is an sg13_lv_pmos with its gate on SN, its source on RWL and its drain on RBL.
Both devices sit in the n-well at VDD.

C_SN is the capacitance at SN while the cell holds its bit. It sets how much charge a stored level
is worth, and so how long the bit survives leakage. alpha is dV(SN)/VDD, the part of the RWL swing
that appears on SN when RWL rises with SN floating. A stored '1' lifted by alpha('1') puts SN
above VDD, which stresses WT and RT. The design review requires C_SN of at least 2.5 fF and alpha
of at most 0.05 at every corner. The sizes below are judged on alpha('1'). For a stored '0' alpha
lies between 0.274 and 0.381 at every size in the sweep, so no size in it meets 0.05 for a stored
'0'.

Most of C_SN is the RT gate, so it grows with W times L. The coupling onto SN comes through the RT
gate overlap at the source, which grows with W alone. A wider RT therefore raises C_SN but leaves
alpha('1') where it is, while a longer RT raises C_SN and lowers alpha('1') together. This is why
RT is long. At L = 1.0 um, W = 1.0 um meets the C_SN requirement with alpha('1') still near 0.14.
Of the lengths in the sweep, only L = 4.0 um brings alpha('1') below 0.05. The tile uses
RT W = 0.4 um and L = 4.0 um. Its worst C_SN is 0.52 fF above the requirement, against 0.14 fF
for W = 0.35 um.

Results
-------

The figures below come from the run of Mon Dec 21 23:21:15 UTC 2026, made from the repository
root with ::

    python -m arnica_cells.study.rt_sizing --jobs 6

The corners are tt (mos_tt, 1.2 V, 27 C), ss (mos_ss, 1.08 V, 125 C) and ff (mos_ff, 1.32 V,
-55 C). C_SN is found by an AC analysis at 1 MHz with SN held at VDD for a stored '1' or at
0.35 V for a stored '0', WWL at VDD, WBL at 0.6 V, and RWL and RBL at 0 V. alpha is read 100 ps
after a 50 ps RWL edge from 0 V to VDD with SN floating and RBL at 0 V. The read current with the
gate held is the RT drain current with SN at 0.35 V, RWL at VDD and RBL at 0 V. The read current
with SN floating is taken 2 ns after the same RWL edge, with a stored '0' and RBL held at 0 V.

=======  ========  ========  ============  ============  ==========  ==========  ===============  ===============
Corner   RT W um   RT L um   C_SN('1')     C_SN('0')     alpha('1')  alpha('0')  Read current uA  Read current uA
                             fF            fF                                    gate at 0.35 V   SN floating
=======  ========  ========  ============  ============  ==========  ==========  ===============  ===============
tt       0.30      1.0       0.985         0.858         0.1226      0.316       3.808            0.2825
ss       0.30      1.0       1.022         0.877         0.1167      0.277       1.646            0.1588
ff       0.30      1.0       0.964         0.848         0.1262      0.370       8.543            0.5666
tt       1.00      1.0       3.046         2.667         0.1340      0.329       11.241           0.7059
ss       1.00      1.0       3.155         2.718         0.1280      0.293       5.175            0.4287
ff       1.00      1.0       2.981         2.645         0.1379      0.378       23.493           1.3242
tt       0.35      4.0       3.356         2.709         0.0436      0.320       1.153            0.0889
ss       0.35      4.0       3.512         2.816         0.0411      0.274       0.501            0.0541
ff       0.35      4.0       3.260         2.640         0.0454      0.381       2.503            0.1590
tt       0.40      4.0       3.841         3.099         0.0437      0.320       1.297            0.0996
ss       0.40      4.0       4.019         3.221         0.0412      0.276       0.569            0.0612
ff       0.40      4.0       3.732         3.020         0.0455      0.380       2.772            0.1763
tt       0.50      2.0       2.653         2.210         0.0780      0.322       3.121            0.2302
ss       0.50      2.0       2.766         2.280         0.0739      0.280       1.394            0.1404
ff       0.50      2.0       2.585         2.168         0.0809      0.378       6.629            0.4161
=======  ========  ========  ============  ============  ==========  ==========  ===============  ===============

The worst C_SN is the lower of the two stored levels over the three corners, and the worst
alpha('1') is the highest over the three corners.

========  ========  =============  ================  ================  ==================
RT W um   RT L um   Worst C_SN fF  Worst alpha('1')  C_SN >= 2.5 fF    alpha('1') <= 0.05
========  ========  =============  ================  ================  ==================
0.30      1.0       0.848          0.1262            no                no
1.00      1.0       2.645          0.1379            yes               no
0.35      4.0       2.640          0.0454            yes               yes
0.40      4.0       3.020          0.0455            yes               yes
0.50      2.0       2.168          0.0809            no                no
========  ========  =============  ================  ================  ==================

In every size the worst C_SN is the stored '0' at ff.

C_SN('0') is also measured a second way in every run, from the charge that a 10 mV step of SN
draws in 1 ns. The two agree within 0.1 % at every size and corner of this run (3.020 fF by AC
against 3.022 fF from the step for the chosen size at ff), and the runner stops with an error if
they ever differ by more than 5 %.

Limits and risk
---------------

The sweep simulates the two devices alone. It has no layout parasitics, so the SN wiring
capacitance, which would add to C_SN and lower alpha, is left out. It has no mismatch, and RBL is
held at 0 V rather than left floating on its bitline capacitance, so the coupling of a rising RBL
onto SN is not seen either. The sweep does show a risk for read speed. With a stored '0' the RWL
edge lifts SN by 0.274 to 0.381 of VDD, which cuts the gate drive of RT. With SN floating, RT then
reads 9 to 18 times less current than with its gate held at 0.35 V. For the chosen RT W = 0.4 um
and L = 4.0 um at ss this is 0.061 uA against 0.569 uA.

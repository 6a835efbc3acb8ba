* two SN-to-VDD capacitors in either order, and others that must not count
.subckt gc_tile WBL RBL WWL RWL VDD
X0 sn WWL WBL VDD sg13_lv_pmos w=0.15u l=0.13u
X1 RWL sn RBL VDD sg13_lv_pmos w=0.3u l=0.3u
Cw3 RBL sn 1.3e-16
Cw4 VDD WBL 2.7e-16
.ends gc_tile

* gc_tile with round values for the cell study tests
.subckt gc_tile WBL RBL WWL RWL VDD
X0 RWL sn RBL VDD sg13_lv_pmos ad=0.06p pd=1.0u as=0.06p ps=1.0u w=0.3u l=0.3u pre_layout=0
X1 sn WWL WBL VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 RBL RWL 1.4e-16
Cw1 RWL sn 3e-17
Cw2 VDD sn 1.5e-15
Cw3 sn VDD 1e-15
Cw4 WBL sn 5e-17
Cw5 WWL sn 4e-17
Cw6 sn untied_substrate 2.6e-16
Cw7 VDD untied_substrate 3e-18
Rsubstrate untied_substrate 0 1m
.ends gc_tile

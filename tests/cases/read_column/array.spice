* gc_matrix_16x16, extracted by Magic, cut down to column 0
.subckt gc_matrix_16x16 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VSS VDD
X0 WBL0 WWL0 xr0c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X1 RWL0 xr0c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X2 WBL0 WWL1 xr1c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X3 RWL1 xr1c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X4 WBL0 WWL2 xr2c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X5 RWL2 xr2c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X6 WBL0 WWL3 xr3c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X7 RWL3 xr3c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X8 WBL0 WWL4 xr4c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X9 RWL4 xr4c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X10 WBL0 WWL5 xr5c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X11 RWL5 xr5c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X12 WBL0 WWL6 xr6c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X13 RWL6 xr6c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X14 WBL0 WWL7 xr7c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X15 RWL7 xr7c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X16 WBL0 WWL8 xr8c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X17 RWL8 xr8c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X18 WBL0 WWL9 xr9c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X19 RWL9 xr9c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X20 WBL0 WWL10 xr10c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X21 RWL10 xr10c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X22 WBL0 WWL11 xr11c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X23 RWL11 xr11c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X24 WBL0 WWL12 xr12c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X25 RWL12 xr12c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X26 WBL0 WWL13 xr13c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X27 RWL13 xr13c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X28 WBL0 WWL14 xr14c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X29 RWL14 xr14c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
X30 WBL0 WWL15 xr15c0_sn VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X31 RWL15 xr15c0_sn RBL0 VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=4u pre_layout=0
Cw0 VDD xr0c0_sn 6.8e-16
Cw1 RBL0 xr0c0_sn 5e-17
Cw2 xr0c0_sn VSS 2e-17
Cw3 VDD xr1c0_sn 6.8e-16
Cw4 RBL0 xr1c0_sn 5e-17
Cw5 xr1c0_sn VSS 2e-17
Cw6 VDD xr2c0_sn 6.8e-16
Cw7 RBL0 xr2c0_sn 5e-17
Cw8 xr2c0_sn VSS 2e-17
Cw9 VDD xr3c0_sn 6.8e-16
Cw10 RBL0 xr3c0_sn 5e-17
Cw11 xr3c0_sn VSS 2e-17
Cw12 VDD xr4c0_sn 6.8e-16
Cw13 RBL0 xr4c0_sn 5e-17
Cw14 xr4c0_sn VSS 2e-17
Cw15 VDD xr5c0_sn 6.8e-16
Cw16 RBL0 xr5c0_sn 5e-17
Cw17 xr5c0_sn VSS 2e-17
Cw18 VDD xr6c0_sn 6.8e-16
Cw19 RBL0 xr6c0_sn 5e-17
Cw20 xr6c0_sn VSS 2e-17
Cw21 VDD xr7c0_sn 6.8e-16
Cw22 RBL0 xr7c0_sn 5e-17
Cw23 xr7c0_sn VSS 2e-17
Cw24 VDD xr8c0_sn 6.8e-16
Cw25 RBL0 xr8c0_sn 5e-17
Cw26 xr8c0_sn VSS 2e-17
Cw27 VDD xr9c0_sn 6.8e-16
Cw28 RBL0 xr9c0_sn 5e-17
Cw29 xr9c0_sn VSS 2e-17
Cw30 VDD xr10c0_sn 6.8e-16
Cw31 RBL0 xr10c0_sn 5e-17
Cw32 xr10c0_sn VSS 2e-17
Cw33 VDD xr11c0_sn 6.8e-16
Cw34 RBL0 xr11c0_sn 5e-17
Cw35 xr11c0_sn VSS 2e-17
Cw36 VDD xr12c0_sn 6.8e-16
Cw37 RBL0 xr12c0_sn 5e-17
Cw38 xr12c0_sn VSS 2e-17
Cw39 VDD xr13c0_sn 6.8e-16
Cw40 RBL0 xr13c0_sn 5e-17
Cw41 xr13c0_sn VSS 2e-17
Cw42 VDD xr14c0_sn 6.8e-16
Cw43 RBL0 xr14c0_sn 5e-17
Cw44 xr14c0_sn VSS 2e-17
Cw45 VDD xr15c0_sn 6.8e-16
Cw46 RBL0 xr15c0_sn 5e-17
Cw47 xr15c0_sn VSS 2e-17
Cw48 RBL0 VDD 9.2085e-16
.ends gc_matrix_16x16

* gc_matrix_16x16 wiring on every line, no devices, for the lumped column tests
.subckt gc_matrix_16x16 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VSS VDD
Cw0 RBL0 VSS 1e-14
Cw1 RBL1 VSS 1e-14
Cw2 RBL2 VSS 1e-14
Cw3 RBL3 VSS 1e-14
Cw4 RBL4 VSS 1e-14
Cw5 RBL5 VSS 1e-14
Cw6 RBL6 VSS 1e-14
Cw7 RBL7 VSS 1e-14
Cw8 RBL8 VSS 1e-14
Cw9 RBL9 VSS 1e-14
Cw10 RBL10 VSS 1e-14
Cw11 RBL11 VSS 1e-14
Cw12 RBL12 VSS 1e-14
Cw13 RBL13 VSS 1e-14
Cw14 RBL14 VSS 1e-14
Cw15 RBL15 VSS 1e-14
Cw16 WBL0 VSS 1e-14
Cw17 WBL1 VSS 1e-14
Cw18 WBL2 VSS 1e-14
Cw19 WBL3 VSS 1e-14
Cw20 WBL4 VSS 1e-14
Cw21 WBL5 VSS 1e-14
Cw22 WBL6 VSS 1e-14
Cw23 WBL7 VSS 1e-14
Cw24 WBL8 VSS 1e-14
Cw25 WBL9 VSS 1e-14
Cw26 WBL10 VSS 1e-14
Cw27 WBL11 VSS 1e-14
Cw28 WBL12 VSS 1e-14
Cw29 WBL13 VSS 1e-14
Cw30 WBL14 VSS 1e-14
Cw31 WBL15 VSS 1e-14
Cw32 RWL0 VSS 1e-14
Cw33 RWL1 VSS 1e-14
Cw34 RWL2 VSS 1e-14
Cw35 RWL3 VSS 1e-14
Cw36 RWL4 VSS 1e-14
Cw37 RWL5 VSS 1e-14
Cw38 RWL6 VSS 1e-14
Cw39 RWL7 VSS 1e-14
Cw40 RWL8 VSS 1e-14
Cw41 RWL9 VSS 1e-14
Cw42 RWL10 VSS 1e-14
Cw43 RWL11 VSS 1e-14
Cw44 RWL12 VSS 1e-14
Cw45 RWL13 VSS 1e-14
Cw46 RWL14 VSS 1e-14
Cw47 RWL15 VSS 1e-14
Cw48 WWL0 VSS 1e-14
Cw49 WWL1 VSS 1e-14
Cw50 WWL2 VSS 1e-14
Cw51 WWL3 VSS 1e-14
Cw52 WWL4 VSS 1e-14
Cw53 WWL5 VSS 1e-14
Cw54 WWL6 VSS 1e-14
Cw55 WWL7 VSS 1e-14
Cw56 WWL8 VSS 1e-14
Cw57 WWL9 VSS 1e-14
Cw58 WWL10 VSS 1e-14
Cw59 WWL11 VSS 1e-14
Cw60 WWL12 VSS 1e-14
Cw61 WWL13 VSS 1e-14
Cw62 WWL14 VSS 1e-14
Cw63 WWL15 VSS 1e-14
Cw64 RBL0 RBL1 1e-15
Cw65 RBL0 VDD 2e-15
Cw66 WBL0 RBL0 5e-16
Cw67 RWL3 xr3c0_sn 3e-17
.ends gc_matrix_16x16

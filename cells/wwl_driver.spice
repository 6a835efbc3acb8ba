* Write wordline driver: WWL idles at VDD and goes to VNEG while WWL_EN is high. The input inverter
* works between VDD and VSS; the shifter and the output inverter between VDD and VNEG, with their
* NMOS in an isolated p-well tied to VNEG. Sizes come from cells/periphery.toml.
* XC1 and XC2 load the latch nodes: without them the node whose PMOS turns off floats, is lifted
* through the other latch NMOS and takes XNL1 past the 1.5 V rating.
.subckt wwl_driver WWL_EN WWL VDD VSS VNEG
XPI ENB WWL_EN VDD VDD sg13_lv_pmos w={input_p_w} l={input_p_l} ng={input_p_ng}
XNI ENB WWL_EN VSS VSS sg13_lv_nmos w={input_n_w} l={input_n_l} ng={input_n_ng}
XPS1 X WWL_EN VDD VDD sg13_lv_pmos w={shift_p_w} l={shift_p_l} ng={shift_p_ng}
XPS2 XB ENB VDD VDD sg13_lv_pmos w={shift_p_w} l={shift_p_l} ng={shift_p_ng}
XNL1 X XB VNEG VNEG sg13_lv_nmos w={latch_n_w} l={latch_n_l} ng={latch_n_ng}
XNL2 XB X VNEG VNEG sg13_lv_nmos w={latch_n_w} l={latch_n_l} ng={latch_n_ng}
XPO WWL XB VDD VDD sg13_lv_pmos w={out_p_w} l={out_p_l} ng={out_p_ng}
XNO WWL XB VNEG VNEG sg13_lv_nmos w={out_n_w} l={out_n_l} ng={out_n_ng}
XC1 VNEG X VNEG VNEG sg13_lv_nmos w={cap_n_w} l={cap_n_l} ng={cap_n_ng}
XC2 VNEG XB VNEG VNEG sg13_lv_nmos w={cap_n_w} l={cap_n_l} ng={cap_n_ng}
.ends wwl_driver

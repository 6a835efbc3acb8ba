* Read bitline sense path: RBL is discharged while RBL_DIS is high; the sense inverter, with a weak
* long PMOS, trips below the clamp of an all-zero column; two inverters buffer it to DOUT, which
* equals the stored bit. Sizes come from cells/periphery.toml.
.subckt rbl_sense RBL RBL_DIS DOUT VDD VSS
XND RBL RBL_DIS VSS VSS sg13_lv_nmos w={discharge_n_w} l={discharge_n_l} ng={discharge_n_ng}
XPS S RBL VDD VDD sg13_lv_pmos w={sense_p_w} l={sense_p_l} ng={sense_p_ng}
XNS S RBL VSS VSS sg13_lv_nmos w={sense_n_w} l={sense_n_l} ng={sense_n_ng}
XPB SB S VDD VDD sg13_lv_pmos w={buffer_p_w} l={buffer_p_l} ng={buffer_p_ng}
XNB SB S VSS VSS sg13_lv_nmos w={buffer_n_w} l={buffer_n_l} ng={buffer_n_ng}
XPO DOUT SB VDD VDD sg13_lv_pmos w={out_p_w} l={out_p_l} ng={out_p_ng}
XNO DOUT SB VSS VSS sg13_lv_nmos w={out_n_w} l={out_n_l} ng={out_n_ng}
.ends rbl_sense

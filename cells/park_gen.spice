* Write-bitline park generator: an rppd string tapped at k VDD drives a 5-transistor OTA wired as a
* follower onto VPARK, which a MOS reservoir holds while parked bitlines dump their charge. PARK_EN
* switches the OTA's bias. Sizes and the string come from cells/park_gen.toml.
.subckt park_gen PARK_EN VPARK VDD VSS
{resistors}
XPI ENB PARK_EN VDD VDD sg13_lv_pmos w={enable_p_w} l={enable_p_l} ng={enable_p_ng}
XNI ENB PARK_EN VSS VSS sg13_lv_nmos w={enable_n_w} l={enable_n_l} ng={enable_n_ng}
XPS RTOP ENB VDD VDD sg13_lv_pmos w={switch_p_w} l={switch_p_l} ng={switch_p_ng}
XNS BIAS ENB VSS VSS sg13_lv_nmos w={clamp_n_w} l={clamp_n_l} ng={clamp_n_ng}
XMB BIAS BIAS VSS VSS sg13_lv_nmos w={tail_n_w} l={tail_n_l} ng={tail_n_ng}
XMT TAIL BIAS VSS VSS sg13_lv_nmos w={tail_n_w} l={tail_n_l} ng={tail_n_ng}
XM1 D1 TAP TAIL VSS sg13_lv_nmos w={input_n_w} l={input_n_l} ng={input_n_ng}
XM2 VPARK VPARK TAIL VSS sg13_lv_nmos w={input_n_w} l={input_n_l} ng={input_n_ng}
XM3 D1 D1 VDD VDD sg13_lv_pmos w={mirror_p_w} l={mirror_p_l} ng={mirror_p_ng}
XM4 VPARK D1 VDD VDD sg13_lv_pmos w={mirror_p_w} l={mirror_p_l} ng={mirror_p_ng}
* Reservoir on VPARK
XCN VSS VPARK VSS VSS sg13_lv_nmos w={reservoir_n_w} l={reservoir_n_l} ng={reservoir_n_ng}
XCP VDD VPARK VDD VDD sg13_lv_pmos w={reservoir_p_w} l={reservoir_p_l} ng={reservoir_p_ng}
* Dummy fingers at the ends of each matched strip, their diffusions on the end net and gates on the body
XDI D1 VSS D1 VSS sg13_lv_nmos w={input_n_w} l={input_n_l} ng={input_n_ng}
XDL D1 VDD D1 VDD sg13_lv_pmos w={mirror_p_w} l={mirror_p_l} ng={mirror_p_ng}
XDB BIAS VSS BIAS VSS sg13_lv_nmos w={tail_n_w} l={tail_n_l} ng={tail_n_ng}
XDT TAIL VSS TAIL VSS sg13_lv_nmos w={tail_n_w} l={tail_n_l} ng={tail_n_ng}
.ends park_gen

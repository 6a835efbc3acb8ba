* Write bitline driver: a tristate inverter drives DIN onto WBL while WE is high, and a transmission
* gate parks WBL at VPARK while WE is low. Sizes come from cells/periphery.toml.
.subckt wbl_driver DIN WE VPARK WBL VDD VSS
XPE WEB WE VDD VDD sg13_lv_pmos w={enable_p_w} l={enable_p_l} ng={enable_p_ng}
XNE WEB WE VSS VSS sg13_lv_nmos w={enable_n_w} l={enable_n_l} ng={enable_n_ng}
XPD DB DIN VDD VDD sg13_lv_pmos w={data_p_w} l={data_p_l} ng={data_p_ng}
XND DB DIN VSS VSS sg13_lv_nmos w={data_n_w} l={data_n_l} ng={data_n_ng}
XPT1 PT WEB VDD VDD sg13_lv_pmos w={drive_p_w} l={drive_p_l} ng={drive_p_ng}
XPT2 WBL DB PT VDD sg13_lv_pmos w={drive_p_w} l={drive_p_l} ng={drive_p_ng}
XNT2 WBL DB NT VSS sg13_lv_nmos w={drive_n_w} l={drive_n_l} ng={drive_n_ng}
XNT1 NT WE VSS VSS sg13_lv_nmos w={drive_n_w} l={drive_n_l} ng={drive_n_ng}
XPP WBL WE VPARK VDD sg13_lv_pmos w={park_p_w} l={park_p_l} ng={park_p_ng}
XNP WBL WEB VPARK VSS sg13_lv_nmos w={park_n_w} l={park_n_l} ng={park_n_ng}
.ends wbl_driver

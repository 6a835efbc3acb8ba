* Read wordline driver: a two-stage buffer that raises RWL to VDD while RWL_EN is high and sources
* the read current of a row. Sizes come from cells/periphery.toml.
.subckt rwl_driver RWL_EN RWL VDD VSS
XP1 RWLB RWL_EN VDD VDD sg13_lv_pmos w={first_p_w} l={first_p_l} ng={first_p_ng}
XN1 RWLB RWL_EN VSS VSS sg13_lv_nmos w={first_n_w} l={first_n_l} ng={first_n_ng}
XP2 RWL RWLB VDD VDD sg13_lv_pmos w={second_p_w} l={second_p_l} ng={second_p_ng}
XN2 RWL RWLB VSS VSS sg13_lv_nmos w={second_n_w} l={second_n_l} ng={second_n_ng}
.ends rwl_driver

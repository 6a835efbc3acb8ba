* Two-PMOS gain cell: WT writes the storage node SN from WBL while WWL is low, and RT reads it
* onto RBL when RWL rises. Both sit in the n-well at VDD. Sizes come from cells/gain_cell.toml.
* The storage-node capacitor C_X is wiring (SN combs between VDD combs), so only extraction sees it.
.subckt gc_tile WBL RBL WWL RWL VDD
XWT SN WWL WBL VDD sg13_lv_pmos w={wt_w} l={wt_l} ng={wt_fingers}
XRT RBL SN RWL VDD sg13_lv_pmos w={rt_w} l={rt_l} ng=1
.ends gc_tile

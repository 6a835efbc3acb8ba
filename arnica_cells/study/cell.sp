* Gain-cell study on the extracted tile: C_SN, RWL coupling and device capacitances at the written levels
.param vdd=1.2
.param vneg={vdd - 1.40}
.lib cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-15
.include gc_tile.spice

* extracted tile with SN as a port
.subckt cell wbl rbl wwl rwl vdd sn
xtile <ports> gc_tile
.ends cell

* hold levels
vdd vdd 0 {vdd}
vwwl wwl 0 {vdd}
vwbl wbl 0 {vdd / 2}
vzero zero 0 0

* write '1' and '0' through WT, release WWL at 2 ns, park WBL at 3 ns
* then RWL rises 0 to VDD in 50 ps at 4 ns with SN floating and RBL at 0
vwrite wwl_write 0 pwl(0 {vneg} 2n {vneg} 2.05n {vdd})
vdata1 wbl1 0 pwl(0 {vdd} 3n {vdd} 3.05n {vdd / 2})
vdata0 wbl0 0 pwl(0 0 3n 0 3.05n {vdd / 2})
vrwl rwl 0 pwl(0 0 4n 0 4.05n {vdd})
xf1 wbl1 zero wwl_write rwl vdd snf1 cell
xf0 wbl0 zero wwl_write rwl vdd snf0 cell

* C_SN by .ac with SN held at its written level, RWL and RBL at 0
* C = -Im(I)/(2 pi f)
vsn1 sn1 0 dc {vdd} ac 1
xc1 wbl zero wwl zero vdd sn1 cell
vsn0 sn0 0 dc 0 ac 1
xc0 wbl zero wwl zero vdd sn0 cell

* C_SN('0') again, from the charge of a 10 mV step on the written level in 1 ns
vsnq snq step dc 0
vstep step 0 pwl(0 0 5n 0 6n 0.01)
xq wbl zero wwl zero vdd snq cell

.control
set num_threads=1

* written levels and the read edge
tran 1p 4.3n 0 1p
meas tran supply find v(vdd) at=3.99n
meas tran level1 find v(snf1) at=3.99n
meas tran level0 find v(snf0) at=3.99n
meas tran after1 find v(snf1) at=4.15n
meas tran after0 find v(snf0) at=4.15n
let alpha1 = (after1 - level1) / supply
let alpha0 = (after0 - level0) / supply
echo "sn1_v = $&level1"
echo "sn0_v = $&level0"
echo "alpha1 = $&alpha1"
echo "alpha0 = $&alpha0"
alter vsn1 dc = $&level1
alter vsn0 dc = $&level0
alter vsnq dc = $&level0

* model capacitances at the written '1', read from xc1
op
let rt_cgg_ff = @n.xc1.xtile.<rt>.nsg13_lv_pmos[cgg] * 1e15
let rt_cgs_ff = @n.xc1.xtile.<rt>.nsg13_lv_pmos[cgs] * 1e15
let rt_cgd_ff = @n.xc1.xtile.<rt>.nsg13_lv_pmos[cgd] * 1e15
let rt_cgsol_ff = @n.xc1.xtile.<rt>.nsg13_lv_pmos[cgsol] * 1e15
let rt_cgdol_ff = @n.xc1.xtile.<rt>.nsg13_lv_pmos[cgdol] * 1e15
let rt_cgbov_ff = @n.xc1.xtile.<rt>.nsg13_lv_pmos[lp_cgbov] * 1e15
let wt_cjs_ff = @n.xc1.xtile.<wt>.nsg13_lv_pmos[cjs] * 1e15
let wt_cjd_ff = @n.xc1.xtile.<wt>.nsg13_lv_pmos[cjd] * 1e15
let wt_cgsol_ff = @n.xc1.xtile.<wt>.nsg13_lv_pmos[cgsol] * 1e15
let wt_cgdol_ff = @n.xc1.xtile.<wt>.nsg13_lv_pmos[cgdol] * 1e15
echo "rt_cgg_ff = $&rt_cgg_ff"
echo "rt_cgs_ff = $&rt_cgs_ff"
echo "rt_cgd_ff = $&rt_cgd_ff"
echo "rt_cgsol_ff = $&rt_cgsol_ff"
echo "rt_cgdol_ff = $&rt_cgdol_ff"
echo "rt_cgbov_ff = $&rt_cgbov_ff"
echo "wt_cjs_ff = $&wt_cjs_ff"
echo "wt_cjd_ff = $&wt_cjd_ff"
echo "wt_cgsol_ff = $&wt_cgsol_ff"
echo "wt_cgdol_ff = $&wt_cgdol_ff"

ac lin 1 1e6 1e6
let c_sn1_ff = -imag(i(vsn1)) / (2 * pi * frequency) * 1e15
let c_sn0_ff = -imag(i(vsn0)) / (2 * pi * frequency) * 1e15
echo "c_sn1_ff = $&c_sn1_ff"
echo "c_sn0_ff = $&c_sn0_ff"

tran 1p 6.5n 0 1p
meas tran charge integ i(vsnq) from=4.99n to=6.5n
let c_sn0_step_ff = -charge / 0.01 * 1e15
echo "c_sn0_step_ff = $&c_sn0_step_ff"
.endc
.end

* Gain-cell study on the extracted tile: C_SN, RWL coupling and device capacitances at a stored '1'
.param vdd=1.2
.param stored_zero=0.35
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

* C_SN by .ac with SN driven at the stored level
* C = -Im(I)/(2 pi f), RWL and RBL at 0
vsn1 sn1 0 dc {vdd} ac 1
xc1 wbl zero wwl zero vdd sn1 cell
vsn0 sn0 0 dc {stored_zero} ac 1
xc0 wbl zero wwl zero vdd sn0 cell

* C_SN('0') again, from the charge of a 10 mV step of SN in 1 ns
vsnq snq 0 pwl(0 {stored_zero} 1n {stored_zero} 2n {stored_zero + 0.01})
xq wbl zero wwl zero vdd snq cell

* coupling with SN floating
* RWL rises 0 to VDD in 50 ps at 1 ns, RBL at 0
vrwl rwl 0 pwl(0 0 1n 0 1.05n {vdd})
xf1 wbl zero wwl rwl vdd snf1 cell
xf0 wbl zero wwl rwl vdd snf0 cell
.ic v(snf1)={vdd} v(snf0)={stored_zero}

.control
set num_threads=1

* model capacitances at the '1' bias, read from xc1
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

tran 1p 3.1n 0 1p
meas tran supply find v(vdd) at=0.99n
meas tran before1 find v(snf1) at=0.99n
meas tran after1 find v(snf1) at=1.15n
meas tran before0 find v(snf0) at=0.99n
meas tran after0 find v(snf0) at=1.15n
meas tran charge integ i(vsnq) from=0.99n to=2.5n
let alpha1 = (after1 - before1) / supply
let alpha0 = (after0 - before0) / supply
let c_sn0_step_ff = -charge / 0.01 * 1e15
echo "alpha1 = $&alpha1"
echo "alpha0 = $&alpha0"
echo "c_sn0_step_ff = $&c_sn0_step_ff"
.endc
.end

* Gain-cell read transistor sizing: C_SN, RWL coupling and RT read current
.param vdd=1.2 rt_w=0.4u rt_l=4.0u
.param wt_w=0.15u wt_l=0.13u stored_zero=0.35 wbl_park=0.6
.lib cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-15

* hold levels
vdd vdd 0 {vdd}
vwwl wwl 0 {vdd}
vwbl wbl 0 {wbl_park}
vzero zero 0 0

* C_SN by .ac with SN driven at the stored level
* C = -Im(I)/(2 pi f), RWL and RBL at 0
vsn1 sn1 0 dc {vdd} ac 1
xwt1 sn1 wwl wbl vdd sg13_lv_pmos w={wt_w} l={wt_l} ng=1
xrt1 zero sn1 zero vdd sg13_lv_pmos w={rt_w} l={rt_l} ng=1
vsn0 sn0 0 dc {stored_zero} ac 1
xwt0 sn0 wwl wbl vdd sg13_lv_pmos w={wt_w} l={wt_l} ng=1
xrt0 zero sn0 zero vdd sg13_lv_pmos w={rt_w} l={rt_l} ng=1

* C_SN('0') again, from the charge of a 10 mV step of SN in 1 ns
vsnq snq 0 pwl(0 {stored_zero} 1n {stored_zero} 2n {stored_zero + 0.01})
xwtq snq wwl wbl vdd sg13_lv_pmos w={wt_w} l={wt_l} ng=1
xrtq zero snq zero vdd sg13_lv_pmos w={rt_w} l={rt_l} ng=1

* coupling with SN floating
* RWL rises 0 to VDD in 50 ps at 1 ns, RBL at 0
vrwl rwl 0 pwl(0 0 1n 0 1.05n {vdd})
xwtf1 snf1 wwl wbl vdd sg13_lv_pmos w={wt_w} l={wt_l} ng=1
xrtf1 zero snf1 rwl vdd sg13_lv_pmos w={rt_w} l={rt_l} ng=1
xwtf0 snf0 wwl wbl vdd sg13_lv_pmos w={wt_w} l={wt_l} ng=1
xrtf0 rblf0 snf0 rwl vdd sg13_lv_pmos w={rt_w} l={rt_l} ng=1
* RBL of the stored '0' copy, to read RT current with SN floating
vrblf0 rblf0 0 0
.ic v(snf1)={vdd} v(snf0)={stored_zero}

* read current with the gate held at the stored '0'
vrbl rbl 0 0
vgate gate 0 {stored_zero}
xrt rbl gate vdd vdd sg13_lv_pmos w={rt_w} l={rt_l} ng=1

.control
set num_threads=1
op
let i_read_ua = abs(vrbl#branch) * 1e6
echo "i_read_ua = $&i_read_ua"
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
meas tran floating find i(vrblf0) at=3.05n
let alpha1 = (after1 - before1) / supply
let alpha0 = (after0 - before0) / supply
meas tran charge integ i(vsnq) from=0.99n to=2.5n
let i_read_floating_ua = abs(floating) * 1e6
let c_sn0_step_ff = -charge / 0.01 * 1e15
echo "alpha1 = $&alpha1"
echo "alpha0 = $&alpha0"
echo "i_read_floating_ua = $&i_read_floating_ua"
echo "c_sn0_step_ff = $&c_sn0_step_ff"
.endc
.end

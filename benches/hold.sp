* hold: retention and storage-node step of the corner cells of gc_array_16x16, write bitlines parked

.param vneg={vdd - 1.40} vpark={0.5 * vdd}
.param tedge=0.2n window=60u

* Row 0 is written in the cycle from 10 ns and row 15 in the cycle from 30 ns. Each write wordline
* is released at mid-cycle, and the write bitlines move only at the next cycle's start, so row 0
* holds while the bitlines swing to row 15's opposite data. The window runs from row 15's release.
.param t0=20n t15=40n settle=5n
.csparam t0={t0} t15={t15} t0_before={t0 - 0.1n} t15_before={t15 - 0.1n}
.csparam t0_after={t0 + settle} t15_after={t15 + settle} tstop={t15 + window} tmax={window / 1000}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvpark vpark 0 {vpark}

* written rows: r0c0 '1', r0c15 '0', r15c0 '0', r15c15 '1'
vwwl0 wwl0 0 pwl(0 {vdd} {t0 - 9n} {vdd} {t0 - 9n + tedge} {vneg} {t0} {vneg} {t0 + tedge} {vdd})
vwwl15 wwl15 0 pwl(0 {vdd} {t15 - 9n} {vdd} {t15 - 9n + tedge} {vneg} {t15} {vneg} {t15 + tedge} {vdd})
vwbl0 wbl0 0 pwl(0 {vpark} 10n {vpark} {10n + tedge} {vdd} 30n {vdd} {30n + tedge} 0 50n 0 {50n + tedge} {vpark})
vwbl15 wbl15 0 pwl(0 {vpark} 10n {vpark} {10n + tedge} 0 30n 0 {30n + tedge} {vdd} 50n {vdd} {50n + tedge} {vpark})

* other rows idle, other write bitlines parked, read wordlines low, read bitlines discharged
vwwl1 wwl1 0 {vdd}
vwwl2 wwl2 0 {vdd}
vwwl3 wwl3 0 {vdd}
vwwl4 wwl4 0 {vdd}
vwwl5 wwl5 0 {vdd}
vwwl6 wwl6 0 {vdd}
vwwl7 wwl7 0 {vdd}
vwwl8 wwl8 0 {vdd}
vwwl9 wwl9 0 {vdd}
vwwl10 wwl10 0 {vdd}
vwwl11 wwl11 0 {vdd}
vwwl12 wwl12 0 {vdd}
vwwl13 wwl13 0 {vdd}
vwwl14 wwl14 0 {vdd}
vwbl1 wbl1 vpark 0
vwbl2 wbl2 vpark 0
vwbl3 wbl3 vpark 0
vwbl4 wbl4 vpark 0
vwbl5 wbl5 vpark 0
vwbl6 wbl6 vpark 0
vwbl7 wbl7 vpark 0
vwbl8 wbl8 vpark 0
vwbl9 wbl9 vpark 0
vwbl10 wbl10 vpark 0
vwbl11 wbl11 vpark 0
vwbl12 wbl12 vpark 0
vwbl13 wbl13 vpark 0
vwbl14 wbl14 vpark 0
vrwl0 rwl0 0 0
vrwl1 rwl1 0 0
vrwl2 rwl2 0 0
vrwl3 rwl3 0 0
vrwl4 rwl4 0 0
vrwl5 rwl5 0 0
vrwl6 rwl6 0 0
vrwl7 rwl7 0 0
vrwl8 rwl8 0 0
vrwl9 rwl9 0 0
vrwl10 rwl10 0 0
vrwl11 rwl11 0 0
vrwl12 rwl12 0 0
vrwl13 rwl13 0 0
vrwl14 rwl14 0 0
vrwl15 rwl15 0 0
vrbl0 rbl0 0 0
vrbl1 rbl1 0 0
vrbl2 rbl2 0 0
vrbl3 rbl3 0 0
vrbl4 rbl4 0 0
vrbl5 rbl5 0 0
vrbl6 rbl6 0 0
vrbl7 rbl7 0 0
vrbl8 rbl8 0 0
vrbl9 rbl9 0 0
vrbl10 rbl10 0 0
vrbl11 rbl11 0 0
vrbl12 rbl12 0 0
vrbl13 rbl13 0 0
vrbl14 rbl14 0 0
vrbl15 rbl15 0 0

xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1
+ rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3
+ wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5
+ rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd vss gc_array_16x16

* replica RT, diode connected at 100 nA (W/L = 1): v(threshold) is VDD - |Vth(RT)|
xreplica threshold threshold vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
ireplica threshold 0 100n

.control
set num_threads=1
tran 0.1n $&tstop 0 $&tmax
write hold.raw
meas tran threshold_v find v(threshold) at=5n

* A cell whose measures fail keeps these values, which fail both rows.
let steps = unitvec(4) * 1e6
let holds = unitvec(4) * -1

* r0c0 holds '1'
meas tran r0c0_before find v(xdut.xr0c0.sn) at=$&t0_before
meas tran r0c0_after find v(xdut.xr0c0.sn) at=$&t0_after
let r0c0_step_mv = 1000 * abs(r0c0_after - r0c0_before)
let r0c0_lost = (v(xdut.xr0c0.sn) lt v(threshold)) * (time ge t0_after)
let r0c0_end = vecmin(time + (1 - r0c0_lost))
if r0c0_end gt tstop
  let r0c0_end = tstop
end
let r0c0_us = 1e6 * (r0c0_end - t0) * (r0c0_after ge threshold_v)
print r0c0_step_mv r0c0_us
let steps[0] = r0c0_step_mv
let holds[0] = r0c0_us

* r0c15 holds '0'
meas tran r0c15_before find v(xdut.xr0c15.sn) at=$&t0_before
meas tran r0c15_after find v(xdut.xr0c15.sn) at=$&t0_after
let r0c15_step_mv = 1000 * abs(r0c15_after - r0c15_before)
let r0c15_lost = (v(xdut.xr0c15.sn) gt v(threshold)) * (time ge t0_after)
let r0c15_end = vecmin(time + (1 - r0c15_lost))
if r0c15_end gt tstop
  let r0c15_end = tstop
end
let r0c15_us = 1e6 * (r0c15_end - t0) * (r0c15_after le threshold_v)
print r0c15_step_mv r0c15_us
let steps[1] = r0c15_step_mv
let holds[1] = r0c15_us

* r15c0 holds '0'
meas tran r15c0_before find v(xdut.xr15c0.sn) at=$&t15_before
meas tran r15c0_after find v(xdut.xr15c0.sn) at=$&t15_after
let r15c0_step_mv = 1000 * abs(r15c0_after - r15c0_before)
let r15c0_lost = (v(xdut.xr15c0.sn) gt v(threshold)) * (time ge t15_after)
let r15c0_end = vecmin(time + (1 - r15c0_lost))
if r15c0_end gt tstop
  let r15c0_end = tstop
end
let r15c0_us = 1e6 * (r15c0_end - t15) * (r15c0_after le threshold_v)
print r15c0_step_mv r15c0_us
let steps[2] = r15c0_step_mv
let holds[2] = r15c0_us

* r15c15 holds '1'
meas tran r15c15_before find v(xdut.xr15c15.sn) at=$&t15_before
meas tran r15c15_after find v(xdut.xr15c15.sn) at=$&t15_after
let r15c15_step_mv = 1000 * abs(r15c15_after - r15c15_before)
let r15c15_lost = (v(xdut.xr15c15.sn) lt v(threshold)) * (time ge t15_after)
let r15c15_end = vecmin(time + (1 - r15c15_lost))
if r15c15_end gt tstop
  let r15c15_end = tstop
end
let r15c15_us = 1e6 * (r15c15_end - t15) * (r15c15_after ge threshold_v)
print r15c15_step_mv r15c15_us
let steps[3] = r15c15_step_mv
let holds[3] = r15c15_us

let sn_step_mv = vecmax(steps)
let retention_us = vecmin(holds)
print sn_step_mv retention_us
.endc
.end

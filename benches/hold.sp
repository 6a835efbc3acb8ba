* hold: retention and storage-node step of the corner cells of gc_array_16x16, write bitlines parked

.param vneg={vdd - 1.40}
.param tedge=0.2n window=60u

* Row 0 is written in the cycle from 10 ns and row 15 in the cycle from 30 ns, through the block's
* own drivers. Each WWL_EN falls at mid-cycle and WE and DIN move only at a cycle's start, so WE
* falls half a cycle after the last release, and row 0 holds while the bitlines swing to row 15's
* opposite data. The window runs from row 15's release.
.param t0=20n t15=40n settle=5n
.csparam t0={t0} t15={t15} t0_before={t0 - 0.1n} t15_before={t15 - 0.1n}
.csparam t0_after={t0 + settle} t15_after={t15 + settle} tstop={t15 + window} tmax={window / 1000}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvneg vneg 0 {vneg}

* the block's own park generator, on from the start
vpark_en park_en 0 {vdd}

* written rows: r0c0 '1', r0c15 '0', r15c0 '0', r15c15 '1'; the other bits of both rows '0'
vwwl_en0 wwl_en0 0 pwl(0 0 10n 0 {10n + tedge} {vdd} {t0} {vdd} {t0 + tedge} 0)
vwwl_en15 wwl_en15 0 pwl(0 0 30n 0 {30n + tedge} {vdd} {t15} {vdd} {t15 + tedge} 0)
vwe we 0 pwl(0 0 10n 0 {10n + tedge} {vdd} 50n {vdd} {50n + tedge} 0)
vdin0 din0 0 pwl(0 0 10n 0 {10n + tedge} {vdd} 30n {vdd} {30n + tedge} 0)
vdin15 din15 0 pwl(0 0 30n 0 {30n + tedge} {vdd})

* other rows idle, read wordlines low, read bitlines held discharged
vwwl_en1 wwl_en1 0 0
vwwl_en2 wwl_en2 0 0
vwwl_en3 wwl_en3 0 0
vwwl_en4 wwl_en4 0 0
vwwl_en5 wwl_en5 0 0
vwwl_en6 wwl_en6 0 0
vwwl_en7 wwl_en7 0 0
vwwl_en8 wwl_en8 0 0
vwwl_en9 wwl_en9 0 0
vwwl_en10 wwl_en10 0 0
vwwl_en11 wwl_en11 0 0
vwwl_en12 wwl_en12 0 0
vwwl_en13 wwl_en13 0 0
vwwl_en14 wwl_en14 0 0
vrwl_en0 rwl_en0 0 0
vrwl_en1 rwl_en1 0 0
vrwl_en2 rwl_en2 0 0
vrwl_en3 rwl_en3 0 0
vrwl_en4 rwl_en4 0 0
vrwl_en5 rwl_en5 0 0
vrwl_en6 rwl_en6 0 0
vrwl_en7 rwl_en7 0 0
vrwl_en8 rwl_en8 0 0
vrwl_en9 rwl_en9 0 0
vrwl_en10 rwl_en10 0 0
vrwl_en11 rwl_en11 0 0
vrwl_en12 rwl_en12 0 0
vrwl_en13 rwl_en13 0 0
vrwl_en14 rwl_en14 0 0
vrwl_en15 rwl_en15 0 0
vdin1 din1 0 0
vdin2 din2 0 0
vdin3 din3 0 0
vdin4 din4 0 0
vdin5 din5 0 0
vdin6 din6 0 0
vdin7 din7 0 0
vdin8 din8 0 0
vdin9 din9 0 0
vdin10 din10 0 0
vdin11 din11 0 0
vdin12 din12 0 0
vdin13 din13 0 0
vdin14 din14 0 0
vrbl_dis rbl_dis 0 {vdd}

xdut vdd vss vneg wwl_en0 wwl_en1 wwl_en2 wwl_en3 wwl_en4 wwl_en5 wwl_en6 wwl_en7 wwl_en8 wwl_en9
+ wwl_en10 wwl_en11 wwl_en12 wwl_en13 wwl_en14 wwl_en15 rwl_en0 rwl_en1 rwl_en2 rwl_en3 rwl_en4
+ rwl_en5 rwl_en6 rwl_en7 rwl_en8 rwl_en9 rwl_en10 rwl_en11 rwl_en12 rwl_en13 rwl_en14 rwl_en15 din0
+ din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 we rbl_dis park_en dout0
+ dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vpark gc_array_16x16

* replica RT, diode connected at 100 nA (W/L = 1): v(threshold) is VDD - |Vth(RT)|
xreplica threshold threshold vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
ireplica threshold 0 100n

* KLU, since Sparse 1.3 orders the block's matrix with far more fill-in at tt and ff
.options klu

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

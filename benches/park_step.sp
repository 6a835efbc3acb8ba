* park step: start-up of park_gen, its settled level, its step response to 16 written bitlines and
* its offset in a stream of writes

* k is the tap ratio of cells/park_gen.toml (tap / units)
.param k=0.5 tedge=0.2n
.param cwbl=10f

* PARK_EN rises at 20 ns and the level is read at 1.5 us. Two writes follow, all '1' then all '0',
* each parking 16 bitlines onto VPARK when WE falls. Then a stream of all-'1' writes, one every
* other 20 ns cycle, parks the bitlines 16 times, and the follower sinks their average current.
.param ton=20n tlevel=1.5u
.param tw1=1.6u tp1=1.62u tw2=2.0u tp2=2.02u tstream=2.4u period=40n writes=16
.param tdin={tstream - period} tstop={tstream + (writes + 1) * period}
.csparam target={k * vdd} ton={ton} tedge={tedge} tlevel={tlevel} tp1={tp1} tw2={tw2} tp2={tp2} tstop={tstop}
.csparam tdin={tdin} tstream={tstream} tsettled={tstream + writes / 2 * period} tlast={tstream + writes * period}

vvdd vdd 0 {vdd}
vvss vss 0 0
vpark_en park_en 0 pwl(0 0 {ton} 0 {ton + tedge} {vdd})
vwe we stream pwl(0 0 {tw1} 0 {tw1 + tedge} {vdd} {tp1} {vdd} {tp1 + tedge} 0 {tw2} 0 {tw2 + tedge} {vdd} {tp2} {vdd} {tp2 + tedge} 0)
vstream stream 0 pulse(0 {vdd} {tstream} {tedge} {tedge} {period / 2 - tedge} {period} {writes})
vdin din 0 pwl(0 {vdd} {tw2} {vdd} {tw2 + tedge} 0 {tdin} 0 {tdin + tedge} {vdd})

xdut park_en vpark vdd vss park_gen

* sixteen write bitline drivers with their park switches, each loaded by one bitline
xwbl0 din we vpark wbl0 vdd vss wbl_driver
xwbl1 din we vpark wbl1 vdd vss wbl_driver
xwbl2 din we vpark wbl2 vdd vss wbl_driver
xwbl3 din we vpark wbl3 vdd vss wbl_driver
xwbl4 din we vpark wbl4 vdd vss wbl_driver
xwbl5 din we vpark wbl5 vdd vss wbl_driver
xwbl6 din we vpark wbl6 vdd vss wbl_driver
xwbl7 din we vpark wbl7 vdd vss wbl_driver
xwbl8 din we vpark wbl8 vdd vss wbl_driver
xwbl9 din we vpark wbl9 vdd vss wbl_driver
xwbl10 din we vpark wbl10 vdd vss wbl_driver
xwbl11 din we vpark wbl11 vdd vss wbl_driver
xwbl12 din we vpark wbl12 vdd vss wbl_driver
xwbl13 din we vpark wbl13 vdd vss wbl_driver
xwbl14 din we vpark wbl14 vdd vss wbl_driver
xwbl15 din we vpark wbl15 vdd vss wbl_driver
cwbl0 wbl0 0 {cwbl}
cwbl1 wbl1 0 {cwbl}
cwbl2 wbl2 0 {cwbl}
cwbl3 wbl3 0 {cwbl}
cwbl4 wbl4 0 {cwbl}
cwbl5 wbl5 0 {cwbl}
cwbl6 wbl6 0 {cwbl}
cwbl7 wbl7 0 {cwbl}
cwbl8 wbl8 0 {cwbl}
cwbl9 wbl9 0 {cwbl}
cwbl10 wbl10 0 {cwbl}
cwbl11 wbl11 0 {cwbl}
cwbl12 wbl12 0 {cwbl}
cwbl13 wbl13 0 {cwbl}
cwbl14 wbl14 0 {cwbl}
cwbl15 wbl15 0 {cwbl}

.control
set num_threads=1
tran 0.1n $&tstop 0 1n
write park.raw

meas tran level find v(vpark) at=$&tlevel
let error_mv = 1000 * (level - target)
print error_mv

* start-up: PARK_EN at 50 % to the last time VPARK is more than 2 mV from its level
let off = abs(v(vpark) - level) gt 2m
let early = off * (time lt tlevel)
let startup_ns = 1e9 * (vecmax(time * early) - ton - tedge / 2)
print startup_ns

* step response: WE at 50 % to the last time VPARK is more than 2 mV from its level, for each write,
* the second one before DIN turns to '1' for the stream
let late1 = off * (time gt tp1) * (time lt tw2)
let late2 = off * (time gt tp2) * (time lt tdin)
let settle1_ns = 1e9 * (vecmax(time * late1) - tp1 - tedge / 2)
let settle2_ns = 1e9 * (vecmax(time * late2) - tp2 - tedge / 2)
let step1_mv = 1000 * vecmax(abs(v(vpark) - level) * (time gt tp1) * (time lt tw2))
let step2_mv = 1000 * vecmax(abs(v(vpark) - level) * (time gt tp2) * (time lt tdin))
print settle1_ns settle2_ns step1_mv step2_mv

* stream: VPARK's mean offset from its level over the second half of the stream, and its largest
meas tran stream_mean avg v(vpark) from=$&tsettled to=$&tlast
let stream_mv = 1000 * (stream_mean - level)
let stream_peak_mv = 1000 * vecmax(abs(v(vpark) - level) * (time gt tstream))
print stream_mv stream_peak_mv
.endc
.end

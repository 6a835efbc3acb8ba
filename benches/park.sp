* park: level of park_gen against k VDD at its operating point, and its stress under two bitline steps

* k is the tap ratio of cells/park_gen.toml (tap / units)
.param k=0.5 tedge=0.2n
.param cwbl=10f

* PARK_EN is high throughout, so the operating point is the settled level. Two writes follow, all
* '1' then all '0', each parking 16 bitlines onto VPARK when WE falls, for the stress of the drivers
* and the follower. The start-up and the settling are measured by benches/park_step.sp.
.param tw1=20n tp1=40n tw2=120n tp2=140n tstop=220n
.csparam target={k * vdd} tstop={tstop}

vvdd vdd 0 {vdd}
vvss vss 0 0
vpark_en park_en 0 {vdd}
vwe we 0 pwl(0 0 {tw1} 0 {tw1 + tedge} {vdd} {tp1} {vdd} {tp1 + tedge} 0 {tw2} 0 {tw2 + tedge} {vdd} {tp2} {vdd} {tp2 + tedge} 0)
vdin din 0 pwl(0 {vdd} {tw2} {vdd} {tw2 + tedge} 0)

xdut park_en vpark vdd vss park_gen

* A start near the level spares the operating point its gmin stepping, nine tenths of its iterations
.nodeset v(vpark)={k * vdd}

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
op
let error_mv = 1000 * (v(vpark) - target)
print error_mv

tran 0.1n $&tstop 0 2n
write park.raw
.endc
.end

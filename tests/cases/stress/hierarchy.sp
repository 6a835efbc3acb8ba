* a row of two cells, the worst device inside the second cell

.SUBCKT sg13_lv_pmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ENDS
.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends

* cell with its storage node held by a source
.subckt cell wl bl vdd level=0.6
vsn sn 0 {level}
Xw sn wl bl vdd sg13_lv_pmos
+ w=0.15u l=0.13u ; write device
Xr bl sn 0 0 SG13_LV_NMOS w=0.3u l=0.3u $ read device
.ends cell

.subckt row wl0 wl1 bl vdd
xc0 wl0 bl vdd cell level=0.6
XC1 wl1
+ bl vdd cell level=1.25
.ends

vvdd vdd 0 1.2
vwwl0 wwl0 0 0.6
vwwl1 wwl1 0 pwl(0 0.6 2n 0.6 2.5n -0.2 4n -0.2)
vwbl wbl 0 0.6

xrow wwl0 wwl1 wbl vdd row
xtop vdd wwl0 0 0 sg13_lv_nmos w=0.3u l=0.3u

.control
tran 0.1n 4n
write hold.raw
.endc
.end

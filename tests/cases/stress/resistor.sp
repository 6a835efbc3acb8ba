* a kit resistor with 2.4 V across it beside a device at 1.2 V; only the device counts

.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends
.subckt rppd 1 2 bn w=0.5u l=1u
r12 1 2 10k
rb 2 bn 1g
.ends

va a 0 pwl(0 0 1n 1.2)
vb b 0 -1.2

xn a 0 0 0 sg13_lv_nmos w=0.3u l=0.3u
xr a b 0 rppd w=0.5u l=20u

.control
tran 0.1n 3n
write hold.raw
.endc
.end

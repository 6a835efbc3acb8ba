* one device sees 1.51 V from 5.1 ns to 6 ns

.subckt sg13_lv_pmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends

vvdd vdd 0 1.2
vwl wl 0 pwl(0 -0.2 5n -0.2 5.1n -0.31 6n -0.31 6.1n -0.2)
vbl bl 0 0.6
vsn sn 0 1.2

xwrite sn wl bl vdd sg13_lv_pmos w=0.15u l=0.13u
xread bl sn 0 0 sg13_lv_nmos w=0.3u l=0.3u
xother vdd wl 0 vdd sg13_lv_pmos w=0.3u l=0.3u

.control
tran 0.1n 8n
write hold.raw
.endc
.end

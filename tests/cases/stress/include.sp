* the worst device comes from an included file
.include "include_cells.spice"

.subckt sg13_lv_pmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends

vvdd vdd 0 1.2
vwl wl 0 -0.1
vbl bl 0 0.3

xtop vdd bl 0 0 sg13_lv_pmos w=0.3u l=0.3u
xcell wl bl vdd included

.control
tran 0.1n 2n
write hold.raw
.endc
.end

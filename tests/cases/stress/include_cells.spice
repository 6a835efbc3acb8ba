* cell for include.sp
.subckt included wl bl vdd
xm vdd wl bl vdd sg13_lv_pmos w=0.15u l=0.13u
.ends

* two devices with unequal peaks, set by the test
.param peak_a=1.3 peak_b=1.45

.subckt sg13_lv_pmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends

va a 0 pwl(0 0 2n {peak_a} 3n 0)
vb b 0 pwl(0 0 4n 0 5n {peak_b} 6n 0)

xa a 0 0 0 sg13_lv_nmos w=0.3u l=0.3u
xb 0 b 0 0 sg13_lv_nmos w=0.3u l=0.3u

.control
tran 0.1n 7n
write hold.raw
.endc
.end

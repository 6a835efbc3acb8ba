* two devices, 1.55 V between them but at most 1.40 V on either

.subckt sg13_lv_pmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends

va a 0 pwl(0 0 1n 1.2)
vb b 0 -0.2
vc c 0 0.6
ve e 0 pwl(0 0 1n -0.35)
vf f 0 0.3

xp a b c c sg13_lv_pmos w=0.3u l=0.3u
xn e f 0 0 sg13_lv_nmos w=0.3u l=0.3u

.control
tran 0.1n 3n
write hold.raw
.endc
.end

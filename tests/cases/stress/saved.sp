* only some nodes saved
.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends

va a 0 1.2
vb b 0 0.6

xn a b 0 0 sg13_lv_nmos w=0.3u l=0.3u

.control
save v(a)
tran 0.1n 1n
write hold.raw
.endc
.end

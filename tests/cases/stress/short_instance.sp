* an lv device with three nodes
va a 0 1.2
xn a 0 0 sg13_lv_nmos w=0.3u l=0.3u
.end

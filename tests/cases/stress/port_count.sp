* a subcircuit instance with one node too many
.subckt pair a b
xn a b 0 0 sg13_lv_nmos w=0.3u l=0.3u
.ends
va a 0 1.2
xp a 0 0 pair
.end

* pattern post: word 0x0002 read on row 0 (user) and row 15 (refresh), bits 0 and 1 known
.param vdd=1.2
+ fall_a=13n low_a=0.1 high_a=0.9 peak_a=0.2
+ fall_b=34n low_b=0.1 high_b=0.9 peak_b=0.1

.subckt sg13_lv_pmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 1g
rgb g b 1g
.ends

* read bitlines inside the block
* rbl1 carries a '1': peaks inside each read, and higher bumps before RWL_EN rises and after the capture
.subckt block
vrbl0 rbl0 0 pwl(0 0 12n 0 12.5n {vdd} 15n {vdd} 15.5n 0 32n 0 32.5n {vdd} 35n {vdd} 35.5n 0)
vrbl1 rbl1 0 pwl(0 0 8n 0 9n 0.8 10n 0 12n 0 13n {peak_a} 14n 0 16n 0 17n 0.9 18n 0
+ 32n 0 33n {peak_b} 34n 0 36n 0 37n 0.9 38n 0)
vrbl2 rbl2 0 0
vrbl3 rbl3 0 0
vrbl4 rbl4 0 0
vrbl5 rbl5 0 0
vrbl6 rbl6 0 0
vrbl7 rbl7 0 0
vrbl8 rbl8 0 0
vrbl9 rbl9 0 0
vrbl10 rbl10 0 0
vrbl11 rbl11 0 0
vrbl12 rbl12 0 0
vrbl13 rbl13 0 0
vrbl14 rbl14 0 0
vrbl15 rbl15 0 0
vspare spare 0 0
.ends
xdut block

* an XSPICE instance, as the sequencer's d_cosim is in the bench
aprobe dout2 dout2_copy copy
.model copy gain(gain=1)

* read A on row 0 and read B on row 15, each falling through VDD/2 0.15 ns after its capture
* at 15 ns and 35 ns, as RWL_EN does after the PCLK edge
vrwl_en0 rwl_en0 0 pwl(0 0 11n 0 11.1n {vdd} 15.1n {vdd} 15.2n 0)
vrwl_en1 rwl_en1 0 0
vrwl_en2 rwl_en2 0 0
vrwl_en3 rwl_en3 0 0
vrwl_en4 rwl_en4 0 0
vrwl_en5 rwl_en5 0 0
vrwl_en6 rwl_en6 0 0
vrwl_en7 rwl_en7 0 0
vrwl_en8 rwl_en8 0 0
vrwl_en9 rwl_en9 0 0
vrwl_en10 rwl_en10 0 0
vrwl_en11 rwl_en11 0 0
vrwl_en12 rwl_en12 0 0
vrwl_en13 rwl_en13 0 0
vrwl_en14 rwl_en14 0 0
vrwl_en15 rwl_en15 0 pwl(0 0 31n 0 31.1n {vdd} 35.1n {vdd} 35.2n 0)

* dout0 reads '0' and falls through VDD/2 at fall_a and fall_b, dout1 reads '1'
vdout0 dout0 0 pwl(0 {vdd} {fall_a-10p} {vdd} {fall_a+10p} 0 {fall_a+20p} {low_a*vdd} 16n {low_a*vdd} 16.1n {vdd}
+ {fall_b-10p} {vdd} {fall_b+10p} 0 {fall_b+20p} {low_b*vdd} 36n {low_b*vdd} 36.1n {vdd})
vdout1 dout1 0 pwl(0 {vdd} 12n {vdd} 12.1n {high_a*vdd} 16n {high_a*vdd} 16.1n {vdd}
+ 32n {vdd} 32.1n {high_b*vdd} 36n {high_b*vdd} 36.1n {vdd})
* bits not in the mask sit at mid-rail
vdout2 dout2 0 {vdd/2}
vdout3 dout3 0 {vdd/2}
vdout4 dout4 0 {vdd/2}
vdout5 dout5 0 {vdd/2}
vdout6 dout6 0 {vdd/2}
vdout7 dout7 0 {vdd/2}
vdout8 dout8 0 {vdd/2}
vdout9 dout9 0 {vdd/2}
vdout10 dout10 0 {vdd/2}
vdout11 dout11 0 {vdd/2}
vdout12 dout12 0 {vdd/2}
vdout13 dout13 0 {vdd/2}
vdout14 dout14 0 {vdd/2}
vdout15 dout15 0 {vdd/2}

* one lv device for the stress figure, 1.4 V from g to d at 20 ns
vsa sa 0 pwl(0 0 20n 1.3 21n 0)
vsb sb 0 -0.1
xs sa sb 0 0 sg13_lv_nmos w=0.3u l=0.3u

.control
set num_threads=1
tran 10p 40n
write pattern.raw
.endc
.end

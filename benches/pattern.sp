* pattern: write and read gc_array_16x16 through gc_sequencer, driven by the stimulus and checker

.param vneg={vdd - 1.40}
.csparam tstop=4.32u

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvneg vneg 0 {vneg}

* sequencer, decoders, stimulus and checker, with PCLK inside, rising first at 5 ns
actl [ d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6
+ d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [ d_rst_n d_we d_rbl_dis d_park_en d_done d_wwl_en15 d_wwl_en14 d_wwl_en13 d_wwl_en12 d_wwl_en11
+ d_wwl_en10 d_wwl_en9 d_wwl_en8 d_wwl_en7 d_wwl_en6 d_wwl_en5 d_wwl_en4 d_wwl_en3 d_wwl_en2
+ d_wwl_en1 d_wwl_en0 d_rwl_en15 d_rwl_en14 d_rwl_en13 d_rwl_en12 d_rwl_en11 d_rwl_en10 d_rwl_en9
+ d_rwl_en8 d_rwl_en7 d_rwl_en6 d_rwl_en5 d_rwl_en4 d_rwl_en3 d_rwl_en2 d_rwl_en1 d_rwl_en0 d_din15
+ d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2
+ d_din1 d_din0] control
.model control d_cosim simulation="$ROOT/build/rtl/pattern_top.so" delay=0.1n

* The bridges stand in for the flip-flops' output stages and the capture flip-flops' inputs.
* One DAC a net, so that the raw file gets one current vector each.
adac_we [d_we] [we] to_block
adac_rbl_dis [d_rbl_dis] [rbl_dis] to_block
adac_park_en [d_park_en] [park_en] to_block
adac_rst_n [d_rst_n] [rst_n] to_block
adac_done [d_done] [done] to_block
adac_wwl_en0 [d_wwl_en0] [wwl_en0] to_block
adac_wwl_en1 [d_wwl_en1] [wwl_en1] to_block
adac_wwl_en2 [d_wwl_en2] [wwl_en2] to_block
adac_wwl_en3 [d_wwl_en3] [wwl_en3] to_block
adac_wwl_en4 [d_wwl_en4] [wwl_en4] to_block
adac_wwl_en5 [d_wwl_en5] [wwl_en5] to_block
adac_wwl_en6 [d_wwl_en6] [wwl_en6] to_block
adac_wwl_en7 [d_wwl_en7] [wwl_en7] to_block
adac_wwl_en8 [d_wwl_en8] [wwl_en8] to_block
adac_wwl_en9 [d_wwl_en9] [wwl_en9] to_block
adac_wwl_en10 [d_wwl_en10] [wwl_en10] to_block
adac_wwl_en11 [d_wwl_en11] [wwl_en11] to_block
adac_wwl_en12 [d_wwl_en12] [wwl_en12] to_block
adac_wwl_en13 [d_wwl_en13] [wwl_en13] to_block
adac_wwl_en14 [d_wwl_en14] [wwl_en14] to_block
adac_wwl_en15 [d_wwl_en15] [wwl_en15] to_block
adac_rwl_en0 [d_rwl_en0] [rwl_en0] to_block
adac_rwl_en1 [d_rwl_en1] [rwl_en1] to_block
adac_rwl_en2 [d_rwl_en2] [rwl_en2] to_block
adac_rwl_en3 [d_rwl_en3] [rwl_en3] to_block
adac_rwl_en4 [d_rwl_en4] [rwl_en4] to_block
adac_rwl_en5 [d_rwl_en5] [rwl_en5] to_block
adac_rwl_en6 [d_rwl_en6] [rwl_en6] to_block
adac_rwl_en7 [d_rwl_en7] [rwl_en7] to_block
adac_rwl_en8 [d_rwl_en8] [rwl_en8] to_block
adac_rwl_en9 [d_rwl_en9] [rwl_en9] to_block
adac_rwl_en10 [d_rwl_en10] [rwl_en10] to_block
adac_rwl_en11 [d_rwl_en11] [rwl_en11] to_block
adac_rwl_en12 [d_rwl_en12] [rwl_en12] to_block
adac_rwl_en13 [d_rwl_en13] [rwl_en13] to_block
adac_rwl_en14 [d_rwl_en14] [rwl_en14] to_block
adac_rwl_en15 [d_rwl_en15] [rwl_en15] to_block
adac_din0 [d_din0] [din0] to_block
adac_din1 [d_din1] [din1] to_block
adac_din2 [d_din2] [din2] to_block
adac_din3 [d_din3] [din3] to_block
adac_din4 [d_din4] [din4] to_block
adac_din5 [d_din5] [din5] to_block
adac_din6 [d_din6] [din6] to_block
adac_din7 [d_din7] [din7] to_block
adac_din8 [d_din8] [din8] to_block
adac_din9 [d_din9] [din9] to_block
adac_din10 [d_din10] [din10] to_block
adac_din11 [d_din11] [din11] to_block
adac_din12 [d_din12] [din12] to_block
adac_din13 [d_din13] [din13] to_block
adac_din14 [d_din14] [din14] to_block
adac_din15 [d_din15] [din15] to_block
.model to_block dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
aread [ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15]
+ [ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_dout10
+ d_dout11 d_dout12 d_dout13 d_dout14 d_dout15] from_block
.model from_block adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p)

xdut vdd vss vneg wwl_en0 wwl_en1 wwl_en2 wwl_en3 wwl_en4 wwl_en5 wwl_en6 wwl_en7 wwl_en8 wwl_en9
+ wwl_en10 wwl_en11 wwl_en12 wwl_en13 wwl_en14 wwl_en15 rwl_en0 rwl_en1 rwl_en2 rwl_en3 rwl_en4
+ rwl_en5 rwl_en6 rwl_en7 rwl_en8 rwl_en9 rwl_en10 rwl_en11 rwl_en12 rwl_en13 rwl_en14 rwl_en15 din0
+ din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 we rbl_dis
+ park_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 vpark gc_array_16x16

* KLU, since Sparse 1.3 orders the block's matrix with far more fill-in
.options klu xtrtol=7

.control
set num_threads=1
tran 10p $&tstop 0 5n
write pattern.raw
.endc
.end

* Stand-in for the hold bench's tests: storage nodes that follow set waveforms, and a replica
* whose threshold is a fixed drop below VDD. Each test sets the .param values below.

* replica: v(threshold) = VDD - drop
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
vdrop s d {drop}
.ends sg13_lv_pmos

* a storage node: before until trel, after 1 ns later, then a straight line to final at tfinal
.subckt node vss before=0 after=0 final=0 trel=1n tfinal=1
vsn sn vss pwl(0 {before} {trel} {before} {trel + 1n} {after} {tfinal} {final})
.ends node

.subckt gc_array_16x16 VDD VSS VNEG WWL_EN0 WWL_EN1 WWL_EN2 WWL_EN3 WWL_EN4 WWL_EN5 WWL_EN6 WWL_EN7
+ WWL_EN8 WWL_EN9 WWL_EN10 WWL_EN11 WWL_EN12 WWL_EN13 WWL_EN14 WWL_EN15 RWL_EN0 RWL_EN1 RWL_EN2
+ RWL_EN3 RWL_EN4 RWL_EN5 RWL_EN6 RWL_EN7 RWL_EN8 RWL_EN9 RWL_EN10 RWL_EN11 RWL_EN12 RWL_EN13
+ RWL_EN14 RWL_EN15 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14
+ DIN15 WE RBL_DIS PARK_EN DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12
+ DOUT13 DOUT14 DOUT15 VPARK
xr0c0 VSS node before={r0c0_before} after={r0c0_after} final={r0c0_final} trel={t0} tfinal={r0c0_tfinal}
xr0c15 VSS node before={r0c15_before} after={r0c15_after} final={r0c15_final} trel={t0} tfinal={r0c15_tfinal}
xr15c0 VSS node before={r15c0_before} after={r15c0_after} final={r15c0_final} trel={t15} tfinal={r15c0_tfinal}
xr15c15 VSS node before={r15c15_before} after={r15c15_after} final={r15c15_final} trel={t15} tfinal={r15c15_tfinal}
* park level at half of VDD
epark VPARK VSS VDD VSS 0.5
.ends gc_array_16x16

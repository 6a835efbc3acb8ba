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

.subckt gc_array_16x16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 RBL0 RBL1
+ RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS
xr0c0 VSS node before={r0c0_before} after={r0c0_after} final={r0c0_final} trel={t0} tfinal={r0c0_tfinal}
xr0c15 VSS node before={r0c15_before} after={r0c15_after} final={r0c15_final} trel={t0} tfinal={r0c15_tfinal}
xr15c0 VSS node before={r15c0_before} after={r15c0_after} final={r15c0_final} trel={t15} tfinal={r15c0_tfinal}
xr15c15 VSS node before={r15c15_before} after={r15c15_after} final={r15c15_final} trel={t15} tfinal={r15c15_tfinal}
.ends gc_array_16x16

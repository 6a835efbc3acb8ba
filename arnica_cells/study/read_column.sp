* Read column 0 of the extracted gc_matrix_16x16: write, park, discharge, then one RWL pulse
.param vdd=1.2 stored=0
.param vneg={vdd-1.40} edge=50p
.param t_data=3.05n t_write=3.5n t_release=5.5n t_park=6.55n t_sense=7.5n t_read=8n pulse=20n
.csparam stored={stored}
.csparam lift_from={t_read-10p}
.csparam lift_to={t_read+edge+100p}
.lib cornerMOSlv.lib mos_tt
.temp 27
.include gc_matrix_16x16.spice

vdd vdd 0 {vdd}

* write '0' into every row of column 0 and '1' into the other columns, from the operating point
* then write the stored level into words 0 and 15
vwwl_rest wwl_rest 0 pwl(0 {vneg} 2n {vneg} {2n+edge} {vdd})
vwwl_word wwl_word 0 pwl(0 {vneg} 2n {vneg} {2n+edge} {vdd} {t_write} {vdd} {t_write+edge} {vneg}
+ {t_release} {vneg} {t_release+edge} {vdd})
vwbl0 wbl0 0 pwl(0 0 {t_data} 0 {t_data+edge} {stored*vdd} {t_park} {stored*vdd} {t_park+edge} {vdd/2})
vwbl_rest wbl_rest 0 pwl(0 {vdd} {t_park} {vdd} {t_park+edge} {vdd/2})

* discharge
vdis rbl_dis 0 pwl(0 {vdd} {t_sense} {vdd} {t_sense+edge} 0)
xdis0 rbl0 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis1 rbl1 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis2 rbl2 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis3 rbl3 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis4 rbl4 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis5 rbl5 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis6 rbl6 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis7 rbl7 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis8 rbl8 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis9 rbl9 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis10 rbl10 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis11 rbl11 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis12 rbl12 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis13 rbl13 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis14 rbl14 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdis15 rbl15 rbl_dis 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* read
vrwl rwl_read 0 pwl(0 0 {t_read} 0 {t_read+edge} {vdd} {t_read+pulse} {vdd} {t_read+pulse+edge} 0)

* array with the selected word's RWL on rwl_read and its storage node on sn_read
xarray <ports> gc_matrix_16x16

.control
set num_threads=1
save vdd rbl_dis rwl_read rbl0 sn_read
tran 10p 29n 0 10p

* read window
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran dis_off when v(rbl_dis)=$&half fall=1
meas tran rwl_up when v(rwl_read)=$&half rise=1
let top = supply * 0.999
meas tran rwl_fall when v(rwl_read)=$&top fall=1
let rwl_end = rwl_fall - 10p
let window_ns = (rwl_end - rwl_up) * 1e9
echo "window_ns = $&window_ns"

* RBL until just before the RWL falls
* The falling RWL pushes RT's channel charge into RBL, so the clamp is taken 10 ps ahead of it.
meas tran rbl_at_edge find v(rbl0) at=$&rwl_up
meas tran rbl_max max v(rbl0) from=$&rwl_up to=$&rwl_end
meas tran rbl_end find v(rbl0) at=$&rwl_end
let t_before = rwl_end - 1n
meas tran rbl_before find v(rbl0) at=$&t_before
let rbl_start_v = rbl_at_edge
let rbl_peak_v = rbl_max
let rbl_clamp_v = rbl_end
let rbl_drift_mv = (rbl_end - rbl_before) * 1e3
echo "rbl_start_v = $&rbl_start_v"
echo "rbl_peak_v = $&rbl_peak_v"
echo "rbl_clamp_v = $&rbl_clamp_v"
echo "rbl_drift_mv = $&rbl_drift_mv"

* RBL to 0.3 V
if rbl_max < 0.3
  echo "t_rbl_ns = miss"
else
  meas tran rbl_cross when v(rbl0)=0.3 rise=1 from=$&rwl_up to=$&rwl_end
  let t_rbl_ns = (rbl_cross - rwl_up) * 1e9
  echo "t_rbl_ns = $&t_rbl_ns"
end

* lift of the selected SN by the RWL edge on a read of '0', taken as in the cell study
if stored = 0
  meas tran sn_from find v(sn_read) at=$&lift_from
  meas tran sn_to find v(sn_read) at=$&lift_to
  let alpha0 = (sn_to - sn_from) / supply
  echo "alpha0 = $&alpha0"
end

* gate to drain of the selected RT
let gap = v(sn_read) - v(rbl0)
meas tran gap_max max gap from=$&dis_off
let sn_rbl_v = gap_max
echo "sn_rbl_v = $&sn_rbl_v"
.endc
.end

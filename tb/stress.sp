* sbpa stress: stepped compression, then power-down, wake, run and enable falling
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include drive.spice
.include stepped.spice
.include iref.spice

* every slice with bias_on, as the sequencer drives them at pwr = 3
xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on bias_on bias_on bias_on op on op on dp dn dp dn vb1 vb1
+ iref_core iref_core vdd 0 sbpa_rf
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
rload rfout 0 50
* logic as the sequencer drives it
* search in run, 30 ns of power-down with rf on, wake with two cycles of charge, 40 ns of run, 20 ns of ring-down
.param t_a={t_first+8*t_level+1n} t_w={t_a+30n} t_r={t_w+31.25n} t_o={t_r+40n} t_end={t_o+20n}
vbias_on bias_on_s 0 pwl(0 {vdig} {t_a} {vdig} {t_a+0.2n} 0 {t_w} 0 {t_w+0.2n} {vdig} {t_o} {vdig} {t_o+0.2n} 0)
rbias_on bias_on_s bias_on 50
vfc fc_s 0 pwl(0 0 {t_w} 0 {t_w+0.2n} {vdig} {t_r} {vdig} {t_r+0.2n} 0)
rfc fc_s fc 50
vdrv_on drv_on_s 0 pwl(0 {vdig} {t_a} {vdig} {t_a+0.2n} 0 {t_r} 0 {t_r+0.2n} {vdig} {t_o} {vdig} {t_o+0.2n} 0)
rdrv_on drv_on_s drv_on 50

.save v(rfout) i(vvdd) i(vvdig) v(dp) v(dn) v(op) v(on) v(xdut.inp) v(xdut.inn) v(xdut.vcasd)
+ v(xdut.xcore.g1p0) v(xdut.xcore.g1n0) v(xdut.xcore.g1p1) v(xdut.xcore.g1n1) v(xdut.xcore.g1p2) v(xdut.xcore.g1n2)
+ v(xdut.xcore.g1p3) v(xdut.xcore.g1n3) v(xdut.xcore.g2p) v(xdut.xcore.g2n) v(xdut.xcore.xp) v(xdut.xcore.xn)
+ v(xdut.xdrv.xp) v(xdut.xdrv.xn) v(xdut.xdrv.sp) v(xdut.xdrv.sn) v(xdut.xdrv.ntail) v(xdut.xdrv.nt)
.tran 2p {t_end} 0 13.6p
.control
run
* stress ratios
let s_cas_p = (v(dp) - v(xdut.xcore.g2p)) / 5.0
let s_cas_n = (v(dn) - v(xdut.xcore.g2n)) / 5.0
let s_m1ds_p = v(xdut.xcore.xp) / 1.95
let s_m1ds_n = v(xdut.xcore.xn) / 1.95
let s_m1dg_p0 = (v(xdut.xcore.xp) - v(xdut.xcore.g1p0)) / 1.95
let s_m1dg_n0 = (v(xdut.xcore.xn) - v(xdut.xcore.g1n0)) / 1.95
let s_m1dg_p1 = (v(xdut.xcore.xp) - v(xdut.xcore.g1p1)) / 1.95
let s_m1dg_n1 = (v(xdut.xcore.xn) - v(xdut.xcore.g1n1)) / 1.95
let s_m1dg_p2 = (v(xdut.xcore.xp) - v(xdut.xcore.g1p2)) / 1.95
let s_m1dg_n2 = (v(xdut.xcore.xn) - v(xdut.xcore.g1n2)) / 1.95
let s_m1dg_p3 = (v(xdut.xcore.xp) - v(xdut.xcore.g1p3)) / 1.95
let s_m1dg_n3 = (v(xdut.xcore.xn) - v(xdut.xcore.g1n3)) / 1.95
let s_dcas_p = (v(op) - v(xdut.vcasd)) / 5.0
let s_dcas_n = (v(on) - v(xdut.vcasd)) / 5.0
let s_dcsds_p = (v(xdut.xdrv.xp) - v(xdut.xdrv.sp)) / 1.95
let s_dcsds_n = (v(xdut.xdrv.xn) - v(xdut.xdrv.sn)) / 1.95
let s_dcsdg_p = (v(xdut.xdrv.xp) - v(xdut.inp)) / 1.95
let s_dcsdg_n = (v(xdut.xdrv.xn) - v(xdut.inn)) / 1.95
* driver tail
let s_dtail = v(xdut.xdrv.ntail) / 1.95
let s_dtaildg = (v(xdut.xdrv.ntail) - v(xdut.xdrv.nt)) / 1.95
let o_dtail = abs(v(xdut.xdrv.nt)) / 1.95
* oxide ratios
let o_m1_p0 = abs(v(xdut.xcore.g1p0)) / 1.95
let o_m1_n0 = abs(v(xdut.xcore.g1n0)) / 1.95
let o_m1_p1 = abs(v(xdut.xcore.g1p1)) / 1.95
let o_m1_n1 = abs(v(xdut.xcore.g1n1)) / 1.95
let o_m1_p2 = abs(v(xdut.xcore.g1p2)) / 1.95
let o_m1_n2 = abs(v(xdut.xcore.g1n2)) / 1.95
let o_m1_p3 = abs(v(xdut.xcore.g1p3)) / 1.95
let o_m1_n3 = abs(v(xdut.xcore.g1n3)) / 1.95
let o_dcs_p = abs(v(xdut.inp) - v(xdut.xdrv.sp)) / 1.95
let o_dcs_n = abs(v(xdut.inn) - v(xdut.xdrv.sn)) / 1.95
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) i(vvdd) i(vvdig) s_cas_p s_cas_n s_m1ds_p s_m1ds_n s_m1dg_p0 s_m1dg_n0 s_m1dg_p1 s_m1dg_n1
+ s_m1dg_p2 s_m1dg_n2 s_m1dg_p3 s_m1dg_n3 s_dcas_p s_dcas_n s_dcsds_p s_dcsds_n s_dcsdg_p s_dcsdg_n s_dtail s_dtaildg
+ o_m1_p0 o_m1_n0 o_m1_p1 o_m1_n1 o_m1_p2 o_m1_n2 o_m1_p3 o_m1_n3 o_dcs_p o_dcs_n o_dtail
.endc
.end

* sbpa compression: the RF path in run at the deck's output-power setting, one stepped-drive transient
.param vdd=3.3 vdig=1.8
* output-power setting, pwr = 3 full
.param setting=3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include drive.spice
.include stepped.spice
.include iref.spice

xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sl1 sl2 sl3 op on op on dp dn dp dn vb1 vb1 iref_core iref_core
+ vdd 0 sbpa_rf
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
.include run_state.spice
rload rfout 0 50

* 30 points a period
.save v(rfout) i(vvdd) i(vvdig) v(op) v(on) v(dp) v(dn)
+ v(xdut.xcore.g1p0) v(xdut.xcore.g1n0) v(xdut.xcore.g1p1) v(xdut.xcore.g1n1) v(xdut.xcore.g1p2)
+ v(xdut.xcore.g1n2) v(xdut.xcore.g1p3) v(xdut.xcore.g1n3) v(xdut.xcore.g2p) v(xdut.xcore.g2n) v(xdut.xcore.xp) v(xdut.xcore.xn)
+ v(xdut.inp) v(xdut.inn) v(xdut.vcasd) v(xdut.xdrv.xp) v(xdut.xdrv.xn) v(xdut.xdrv.sp) v(xdut.xdrv.sn) v(xdut.xdrv.ntail)
+ v(xdut.xdrv.nt)
.tran 2p {t_first+n_levels*t_level+0.1n} 0 13.6p
.control
run

* output stage stress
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

* output stage oxide
let o_m1_p0 = abs(v(xdut.xcore.g1p0)) / 1.95
let o_m1_n0 = abs(v(xdut.xcore.g1n0)) / 1.95
let o_m1_p1 = abs(v(xdut.xcore.g1p1)) / 1.95
let o_m1_n1 = abs(v(xdut.xcore.g1n1)) / 1.95
let o_m1_p2 = abs(v(xdut.xcore.g1p2)) / 1.95
let o_m1_n2 = abs(v(xdut.xcore.g1n2)) / 1.95
let o_m1_p3 = abs(v(xdut.xcore.g1p3)) / 1.95
let o_m1_n3 = abs(v(xdut.xcore.g1n3)) / 1.95

* driver stress and oxide
let d_cas_p = (v(op) - v(xdut.vcasd)) / 5.0
let d_cas_n = (v(on) - v(xdut.vcasd)) / 5.0
let d_csds_p = (v(xdut.xdrv.xp) - v(xdut.xdrv.sp)) / 1.95
let d_csds_n = (v(xdut.xdrv.xn) - v(xdut.xdrv.sn)) / 1.95
let d_csdg_p = (v(xdut.xdrv.xp) - v(xdut.inp)) / 1.95
let d_csdg_n = (v(xdut.xdrv.xn) - v(xdut.inn)) / 1.95
let d_tail = v(xdut.xdrv.ntail) / 1.95
let d_taildg = (v(xdut.xdrv.ntail) - v(xdut.xdrv.nt)) / 1.95
let o_dcs_p = abs(v(xdut.inp) - v(xdut.xdrv.sp)) / 1.95
let o_dcs_n = abs(v(xdut.inn) - v(xdut.xdrv.sn)) / 1.95
let o_dtail = abs(v(xdut.xdrv.nt)) / 1.95

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) i(vvdd) i(vvdig) v(op) v(on) v(xdut.xcore.g1p0)
+ s_cas_p s_cas_n s_m1ds_p s_m1ds_n s_m1dg_p0 s_m1dg_n0 s_m1dg_p1 s_m1dg_n1 s_m1dg_p2 s_m1dg_n2 s_m1dg_p3
+ s_m1dg_n3 o_m1_p0 o_m1_n0 o_m1_p1 o_m1_n1 o_m1_p2 o_m1_n2 o_m1_p3 o_m1_n3 d_cas_p d_cas_n d_csds_p d_csds_n
+ d_csdg_p d_csdg_n d_tail d_taildg o_dcs_p o_dcs_n o_dtail
.endc
.end

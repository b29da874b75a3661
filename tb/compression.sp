* sbpa compression: the RF path in run, one stepped-drive transient
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include drive.spice
.include stepped.spice
.include iref.spice

xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sbpa_rf
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
.include run_state.spice
rload rfout 0 50

* 40 points a period
.save v(rfout) i(vvdd) i(vvdig) v(xdut.op) v(xdut.on) v(xdut.dp) v(xdut.dn)
+ v(xdut.xcore.g1p) v(xdut.xcore.g1n) v(xdut.xcore.g2p) v(xdut.xcore.g2n) v(xdut.xcore.xp) v(xdut.xcore.xn)
.tran 2p {t_first+8*t_level+0.1n} 0 10.2p
.control
run

* output stage stress
let s_cas_p = (v(xdut.dp) - v(xdut.xcore.g2p)) / 5.0
let s_cas_n = (v(xdut.dn) - v(xdut.xcore.g2n)) / 5.0
let s_m1ds_p = v(xdut.xcore.xp) / 1.95
let s_m1ds_n = v(xdut.xcore.xn) / 1.95
let s_m1dg_p = (v(xdut.xcore.xp) - v(xdut.xcore.g1p)) / 1.95
let s_m1dg_n = (v(xdut.xcore.xn) - v(xdut.xcore.g1n)) / 1.95

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) i(vvdd) i(vvdig) v(xdut.op) v(xdut.on) v(xdut.xcore.g1p)
+ s_cas_p s_cas_n s_m1ds_p s_m1ds_n s_m1dg_p s_m1dg_n
.endc
.end

* sbpa wake: the whole circuit woken by its sequencer, at the rated +3 dBm drive unless a row sets pin
.param vdd=3.3 vdig=1.8
* output-power setting, pwr = 3 full
.param setting=3
* available drive, dBm
.param pin=3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include ../build/rtl/sbpa_seq.spice
.include drive.spice
.include logic.spice

xdut rfin rfout vdd vdig 0 iref en clk rst_n fccnt2 fccnt1 fccnt0 pwr1 pwr0 sbpa
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
rload rfout 0 50

* en 1 ns after the second clk edge
.param t_en={5n+tclk+1n}
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdig})
ren en_s en 50

* reference started at en
viref_ret iref_ret 0 3.3
iiref iref_ret iref pwl(0 0 {t_en} 0 {t_en+0.2n} 10u)
riref iref_ret iref 10meg
ciref iref 0 1p

* drive from the start
vrf rfs 0 sin(0 {sqrt(0.4*pwr(10,pin/10))} {f0})
rsrc rfs rfin 50

* 40 points a period, and long enough that the output's last two final windows agree in linear operation
.save v(rfout) v(en) v(xdut.xrf.fc_hv) v(xdut.xrf.xcore.g2p) v(xdut.xrf.xcore.g2n) v(xdut.xrf.xcore.g1p0)
+ v(xdut.xrf.xcore.g1n0) v(xdut.xrf.xcore.g1p1) v(xdut.xrf.xcore.g1p2) v(xdut.xrf.xcore.g1p3) v(xdut.xrf.xcore.vgr)
+ v(xdut.xrf.xcore.vg2c) v(xdut.vb1) v(xdut.iref_core) v(xdut.xrf.vcm) v(xdut.xrf.vcasd) v(iref)
+ v(xdut.xrf.sl1_hv) v(xdut.xrf.sl2_hv) v(xdut.xrf.sl3_hv)
.tran 2p {t_en+170n} 0 10.2p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) v(en) v(xdut.xrf.fc_hv) v(xdut.xrf.xcore.g2p) v(xdut.xrf.xcore.g2n) v(xdut.xrf.xcore.g1p0)
+ v(xdut.xrf.xcore.g1n0) v(xdut.xrf.xcore.g1p1) v(xdut.xrf.xcore.g1p2) v(xdut.xrf.xcore.g1p3) v(xdut.xrf.xcore.vgr)
+ v(xdut.xrf.xcore.vg2c) v(xdut.vb1) v(xdut.iref_core) v(xdut.xrf.vcm) v(xdut.xrf.vcasd) v(iref)
+ v(xdut.xrf.sl1_hv) v(xdut.xrf.sl2_hv) v(xdut.xrf.sl3_hv)
.endc
.end

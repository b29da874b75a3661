* sbpa wake: the whole circuit with its sequencer (kit cells), CLK 64 MHz, FCCNT = 2, the rated +3 dBm
* drive on throughout. Reset, power-down, then EN rises 1 ns after a CLK edge (EN is launched by the
* radio's TX controller from CLK). The post prints on_ns (EN to output power within 0.5 dB of its
* final value), pout_dbm (the final output power) and bias_settle_ns (EN to every cascode gate and
* bias node within 2 % of its final value, on one-period running means), and g2 at the fast charge's
* release and in run against its target vg2c.
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include ../build/rtl/sbpa_seq.spice
.include drive.spice
.include logic.spice

xdut rfin rfout vdd vdig 0 iref en clk rst_n fccnt2 fccnt1 fccnt0 sbpa
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
rload rfout 0 50
.include iref.spice
* the rated drive, +3 dBm available: Vs = sqrt(0.4 * 10^0.3) V
vrf rfs 0 sin(0 {sqrt(0.4*pwr(10,0.3))} {f0})
rsrc rfs rfin 50
* EN rises 1 ns after the CLK edge at 5 ns + 4 periods
.param t_en={5n+4*tclk+1n}
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdig})
ren en_s en 50

* written: the load, EN, the fast-charge release (fc_hv), and every cascode gate and bias node
.save v(rfout) v(en) v(xdut.xrf.fc_hv) v(xdut.xrf.xcore.g2p) v(xdut.xrf.xcore.g2n) v(xdut.xrf.xcore.g1p)
+ v(xdut.xrf.xcore.g1n) v(xdut.xrf.xcore.vgr) v(xdut.xrf.xcore.vg2c) v(xdut.xrf.xcore.vb1) v(xdut.xrf.iref_core)
+ v(xdut.xrf.vcm) v(xdut.xrf.vcasd)
.tran 2p {t_en+340n} 0 5.1p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) v(en) v(xdut.xrf.fc_hv) v(xdut.xrf.xcore.g2p) v(xdut.xrf.xcore.g2n) v(xdut.xrf.xcore.g1p)
+ v(xdut.xrf.xcore.g1n) v(xdut.xrf.xcore.vgr) v(xdut.xrf.xcore.vg2c) v(xdut.xrf.xcore.vb1) v(xdut.xrf.iref_core)
+ v(xdut.xrf.vcm) v(xdut.xrf.vcasd)
.endc
.end

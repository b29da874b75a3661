* sbpa model: the driver as a block, drv_on rising in its first level, then a stepped drive
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include model_driver_drive.spice
.include stepped.spice
.include iref.spice

* the core's drains held at vdd, its input current sensed; slices with bias_on, as at pwr = 3
xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on bias_on bias_on bias_on op on opc onc dp dn drains drains vb1 vb1
+ iref_core iref_core vdd 0 sbpa_rf
vdrain drains 0 {vdd}
vcop op opc 0
vcon on onc 0
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}

* bias on and fast charge released from the start, drv_on rises at t_on
vbias_on bias_on_s 0 {vdig}
rbias_on bias_on_s bias_on 50
vfc fc_s 0 0
rfc fc_s fc 50
vdrv_on drv_on_s 0 pwl(0 0 {t_on} 0 {t_on+0.2n} {vdig})
rdrv_on drv_on_s drv_on 50

.save v(op) v(on) i(vcop) i(vcon) i(vvdd) i(vdrain) i(vvdig)
.tran 2p {t_first+8*t_level+0.1n} 0 13.6p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(op) v(on) i(vcop) i(vcon) i(vvdd) i(vdrain) i(vvdig)
.endc
.end

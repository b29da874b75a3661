* sbpa model: the driver as a block, drv_on rising in its first level, then a stepped drive
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include model_driver_drive.spice
.include stepped.spice
.include iref.spice

xls_bias bias_on en_hv en_hv_b vdig vdd 0 sbpa_lvlshift
xls_fc fc fc_hv fc_hv_b vdig vdd 0 sbpa_lvlshift
xls_drv drv_on drv_hv drv_hv_b vdig vdd 0 sbpa_lvlshift
xinbal rfin inp inn vcm 0 sbpa_inbal
xbias iref vcm vcasd iref_core en_hv en_hv_b drv_hv drv_hv_b vdd 0 sbpa_bias
xdrv inp inn op on vcasd vdd 0 sbpa_driver
xlop vdd op sbpa_ind l={l_drv}
xlon vdd on sbpa_ind l={l_drv}
xcore opc onc drains drains iref_core vb1 vb1 en_hv en_hv_b fc_hv fc_hv_b vdd 0 sbpa_core
vdrain drains 0 {vdd}
* the core's input current
vcop op opc 0
vcon on onc 0
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}

* wire loads as in sbpa_rf
cwop op 0 20f
cwon on 0 20f
cwinp inp 0 15f
cwinn inn 0 15f
cwvcm vcm 0 30f
cwvcasd vcasd 0 30f
cwiref iref_core 0 30f
cwen en_hv 0 30f
cwenb en_hv_b 0 30f
cwfc fc_hv 0 30f
cwfcb fc_hv_b 0 30f
cwdrv drv_hv 0 30f
cwdrvb drv_hv_b 0 30f

* bias on and fast charge released from the start, drv_on rises at t_on
vbias_on bias_on_s 0 {vdig}
rbias_on bias_on_s bias_on 50
vfc fc_s 0 0
rfc fc_s fc 50
vdrv_on drv_on_s 0 pwl(0 0 {t_on} 0 {t_on+0.2n} {vdig})
rdrv_on drv_on_s drv_on 50

.save v(op) v(on) i(vcop) i(vcon) i(vvdd) i(vdrain) i(vvdig)
.tran 2p {t_first+8*t_level+0.1n} 0 10.2p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(op) v(on) i(vcop) i(vcon) i(vvdd) i(vdrain) i(vvdig)
.endc
.end

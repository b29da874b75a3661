* sbpa model: the output stage as a block, a stepped drive injected at op/on
* A level is the injected current's available power with the driver's 900 ohm load across it,
* I^2 r_avail / 8, so the envelope over r_avail is the current's amplitude.
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include model_stage_drive.spice
.include envelope.spice
.include iref.spice

rsrc rfin 0 50
xinbal rfin inp inn vcm 0 sbpa_inbal
xbias iref vcm vcasd iref_core en_hv en_hv_b drv_hv drv_hv_b vdd 0 sbpa_bias
xdrv inp inn op on vcasd vdd 0 sbpa_driver
xlop vdd op sbpa_ind l={l_drv}
xlon vdd on sbpa_ind l={l_drv}
xcore opc onc dp dn iref_core vb1 vb1 en_hv en_hv_b fc_hv fc_hv_b vdd 0 sbpa_core
xbal dp dn rfout vdd 0 sbpa_outbal
* the core's input current
vcop op opc 0
vcon on onc 0
rload rfout 0 50
vvdd vdd 0 {vdd}

* wire loads as in sbpa_rf
cwop op 0 20f
cwon on 0 20f
cwdp dp 0 40f
cwdn dn 0 40f
cwinp inp 0 15f
cwinn inn 0 15f
cwvcm vcm 0 30f
cwvcasd vcasd 0 30f
cwiref iref_core 0 30f

* run state from VDD-level sources
ven en_s 0 {vdd}
ren en_s en_hv 50
venb enb_s 0 0
renb enb_s en_hv_b 50
vfc fc_s 0 0
rfc fc_s fc_hv 50
vfcb fcb_s 0 {vdd}
rfcb fcb_s fc_hv_b 50
vdrv drv_s 0 {vdd}
rdrv drv_s drv_hv 50
vdrvb drvb_s 0 0
rdrvb drvb_s drv_hv_b 50

* the cascodes' signal current, drawn from op and returned into on
binj op on i = v(env)/r_avail*sin(2*3.141592653589793*f0*time)

.save v(rfout) v(op) v(on) i(vcop) i(vcon) i(vvdd)
.tran 2p {t_first+8*t_level+0.1n} 0 10.2p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) v(op) v(on) i(vcop) i(vcon) i(vvdd)
.endc
.end

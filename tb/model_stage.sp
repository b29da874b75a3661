* sbpa model: the output stage as a block, a stepped drive injected at op/on
* A level is the injected current's available power with r_avail (900 ohm) across it, I^2 r_avail / 8, so the
* envelope over r_avail is the current's amplitude.
.param vdd=3.3 vdig=1.8
* output-power setting, pwr = 3 full
.param setting=3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include model_stage_drive.spice
.include envelope.spice
.include iref.spice

rsrc rfin 0 50
* the core's input current sensed
xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sl1 sl2 sl3 op on opc onc dp dn dp dn vb1 vb1 iref_core iref_core
+ vdd 0 sbpa_rf
vcop op opc 0
vcon on onc 0
rload rfout 0 50
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
.include run_state.spice

* the cascodes' signal current, drawn from op and returned into on
binj op on i = v(env)/r_avail*sin(2*3.141592653589793*f0*time)

.save v(rfout) v(op) v(on) i(vcop) i(vcon) i(vvdd)
.tran 2p {t_first+n_levels*t_level+0.1n} 0 13.6p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) v(op) v(on) i(vcop) i(vcon) i(vvdd)
.endc
.end

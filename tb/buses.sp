* sbpa buses: the drawn core's drain and supply currents at the deck's drive, for the buses' current densities
.param vdd=3.3 vdig=1.8
* output-power setting, pwr = 3 full
.param setting=3
* available drive, dBm: the corner's P1dB drive (make buses)
.param pin=3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include drive.spice

* the core's drains and supplies opened for the sense sources
xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sl1 sl2 sl3 op on op on dp dn dpc dnc vb1 vb1 iref_core iref_core
+ vddc vssc sbpa_rf
vsdp dp dpc 0
vsdn dn dnc 0
vsvdd vdd vddc 0
vsvss vssc 0 0

vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
rload rfout 0 50
.include iref.spice
.include run_state.spice
vrf rfs 0 sin(0 {sqrt(0.4*pwr(10,pin/10))} {f0})
rsrc rfs rfin 50

.save i(vsdp) i(vsdn) i(vsvdd) i(vsvss)
.tran 2p 40n 0 13.6p
.control
run
* last 16 periods, currents into the core
let t_start = 40e-9 - 16/2.45e9
meas tran dp_avg_a avg i(vsdp) from=$&t_start to=40e-9
meas tran dp_rms_a rms i(vsdp) from=$&t_start to=40e-9
meas tran dn_avg_a avg i(vsdn) from=$&t_start to=40e-9
meas tran dn_rms_a rms i(vsdn) from=$&t_start to=40e-9
meas tran vdd_avg_a avg i(vsvdd) from=$&t_start to=40e-9
meas tran vdd_rms_a rms i(vsvdd) from=$&t_start to=40e-9
meas tran vss_avg_a avg i(vsvss) from=$&t_start to=40e-9
meas tran vss_rms_a rms i(vsvss) from=$&t_start to=40e-9
let dp_avg_ma = 1e3*dp_avg_a
let dp_rms_ma = 1e3*dp_rms_a
let dn_avg_ma = 1e3*dn_avg_a
let dn_rms_ma = 1e3*dn_rms_a
let vdd_avg_ma = 1e3*vdd_avg_a
let vdd_rms_ma = 1e3*vdd_rms_a
let vss_avg_ma = 1e3*vss_avg_a
let vss_rms_ma = 1e3*vss_rms_a
print dp_avg_ma dp_rms_ma dn_avg_ma dn_rms_ma vdd_avg_ma vdd_rms_ma vss_avg_ma vss_rms_ma
.endc
.end

* sbpa iq: each output side's quiescent current against the replica's, at the deck's output-power setting
.param vdd=3.3 vdig=1.8
* output-power setting, pwr = 3 full
.param setting=3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice

* drain feeds and the core's reference opened for the sense sources
xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sl1 sl2 sl3 op on op on dp dn dpc dnc vb1 vb1 iref_core irefc
+ vdd 0 sbpa_rf

* sense sources
* Each drain feed also carries Rb's 60 uA, which reads as +0.9 % on that side at full power.
vsp dp dpc 0
vsn dn dnc 0
vsref iref_core irefc 0

vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
.include iref.spice
.include run_state.spice
rsrc rfin 0 50
rload rfout 0 50
* the slices' share of m1, replica units on
.param units={(nf1_0 + (setting >= 1 ? nf1_1 : 0) + (setting >= 2 ? nf1_2 : 0) + (setting >= 3 ? nf1_3 : 0))/nfr}
vunits nunits 0 {units}

.tran 0.5n 200n
.control
run
meas tran ip avg i(vsp) from=180n to=200n
meas tran in avg i(vsn) from=180n to=200n
meas tran iref avg i(vsref) from=180n to=200n
let units = v(nunits)[0]
let iq_p_ma = 1e3*ip
let iq_n_ma = 1e3*in
let iref_core_ua = 1e6*iref
let iq_p_err_pct = 100*(ip/(units*iref) - 1)
let iq_n_err_pct = 100*(in/(units*iref) - 1)
let iq_err_pct = max(abs(iq_p_err_pct), abs(iq_n_err_pct))
print units iq_p_ma iq_n_ma iref_core_ua iq_p_err_pct iq_n_err_pct iq_err_pct
.endc
.end

* sbpa iq: each output side's quiescent current against the replica's
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice

* sbpa_rf opened for the sense sources
xls_bias bias_on en_hv en_hv_b vdig vdd 0 sbpa_lvlshift
xls_fc fc fc_hv fc_hv_b vdig vdd 0 sbpa_lvlshift
xls_drv drv_on drv_hv drv_hv_b vdig vdd 0 sbpa_lvlshift
xinbal rfin inp inn vcm 0 sbpa_inbal
xbias iref vcm vcasd iref_bias en_hv en_hv_b drv_hv drv_hv_b vdd 0 sbpa_bias
xdrv inp inn op on vcasd vdd 0 sbpa_driver
xlop vdd op sbpa_ind l={l_drv}
xlon vdd on sbpa_ind l={l_drv}
xcore op on dpc dnc iref_core vb1 vb1 en_hv en_hv_b fc_hv fc_hv_b vdd 0 sbpa_core
xoutbal dp dn rfout vdd 0 sbpa_outbal

* sense sources
* Each drain feed also carries Rb's 60 uA, which reads as +0.9 % on that side.
vsp dp dpc 0
vsn dn dnc 0
vsref iref_bias iref_core 0

vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
.include iref.spice
.include run_state.spice
rsrc rfin 0 50
rload rfout 0 50
vmrep nmrep 0 {mrep}

.tran 0.5n 200n
.control
run
meas tran ip avg i(vsp) from=180n to=200n
meas tran in avg i(vsn) from=180n to=200n
meas tran iref avg i(vsref) from=180n to=200n
let mrep = v(nmrep)[0]
let iq_p_ma = 1e3*ip
let iq_n_ma = 1e3*in
let iref_core_ua = 1e6*iref
let iq_p_err_pct = 100*(ip/(mrep*iref) - 1)
let iq_n_err_pct = 100*(in/(mrep*iref) - 1)
let iq_err_pct = max(abs(iq_p_err_pct), abs(iq_n_err_pct))
print iq_p_ma iq_n_ma iref_core_ua iq_p_err_pct iq_n_err_pct iq_err_pct
.endc
.end

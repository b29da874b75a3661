* sbpa loop: the replica mirror's loop gain by Tian's probe at the follower's output
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice

* sbpa_rf with vbf and vb1 apart
xls_bias bias_on en_hv en_hv_b vdig vdd 0 sbpa_lvlshift
xls_fc fc fc_hv fc_hv_b vdig vdd 0 sbpa_lvlshift
xls_drv drv_on drv_hv drv_hv_b vdig vdd 0 sbpa_lvlshift
xinbal rfin inp inn vcm 0 sbpa_inbal
xbias iref vcm vcasd iref_core en_hv en_hv_b drv_hv drv_hv_b vdd 0 sbpa_bias
xdrv inp inn op on vcasd vdd 0 sbpa_driver
xlop vdd op sbpa_ind l={l_drv}
xlon vdd on sbpa_ind l={l_drv}
xcore op on dp dn iref_core vbf vb1 en_hv en_hv_b fc_hv fc_hv_b vdd 0 sbpa_core
xoutbal dp dn rfout vdd 0 sbpa_outbal

* estimate: sbpa_rf's wire loads
cwop op 0 20f
cwon on 0 20f
cwdp dp 0 40f
cwdn dn 0 40f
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

vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
.include iref.spice
.include run_state.spice
rsrc rfin 0 50
rload rfout 0 50

* probe, no dc, so the operating point is the joined one
vprobe vbf vb1 dc 0 ac 0
iprobe 0 vbf dc 0 ac 0

.control
op
let vb1_v = v(vb1)
print vb1_v

* voltage, then current injected
alter vprobe ac = 1
ac dec 50 1k 100g
let tv = -v(vbf)/v(vb1)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1k 100g
let ti = (1 - i(vprobe))/i(vprobe)
let tv = ac1.tv
* t = (tv ti - 1)/(tv + ti + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let dc_gain_db = tdb[0]
print dc_gain_db

* first and last crossings, the smaller margin
let fr = real(frequency)
meas ac f_first when tdb=0 cross=1
meas ac f_last when tdb=0 cross=last
meas ac ph_first find tph at=f_first
meas ac ph_last find tph at=f_last
let pm_first = 180 + ph_first - 360*floor((180 + ph_first)/360)
let pm_last = 180 + ph_last - 360*floor((180 + ph_last)/360)
let pm_deg = min(pm_first, pm_last)
let crossover_ghz = f_last/1e9
print pm_deg crossover_ghz pm_first pm_last
.endc
.end

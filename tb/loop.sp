* sbpa loop: the replica mirror's loop gain by Tian's probe at the follower's output, every output-power setting
.param vdd=3.3 vdig=1.8
* the control block steps the setting from full down
.param setting=3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice

* vbf and vb1 apart for the probe
xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sl1 sl2 sl3 op on op on dp dn dp dn vbf vb1 iref_core iref_core
+ vdd 0 sbpa_rf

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
* one loop an output-power setting, the slice sources stepped down from full
set pm_least = 1000
set crossover_most = 0
foreach setting 3 2 1 0
  if $setting = 2
    alter vsl3 dc = 0
  end
  if $setting = 1
    alter vsl2 dc = 0
  end
  if $setting = 0
    alter vsl1 dc = 0
  end
  op
  let vb1_v = v(vb1)

  * voltage, then current injected
  alter iprobe ac = 0
  alter vprobe ac = 1
  ac dec 50 1k 100g
  let tv = -v(vbf)/v(vb1)
  set voltage_plot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 50 1k 100g
  let ti = (1 - i(vprobe))/i(vprobe)
  let tv = {$voltage_plot}.tv
  * t = (tv ti - 1)/(tv + ti + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let dc_gain_db = tdb[0]

  * first and last crossings, the smaller margin
  meas ac f_first when tdb=0 cross=1
  meas ac f_last when tdb=0 cross=last
  meas ac ph_first find tph at=f_first
  meas ac ph_last find tph at=f_last
  let pm_first = 180 + ph_first - 360*floor((180 + ph_first)/360)
  let pm_last = 180 + ph_last - 360*floor((180 + ph_last)/360)
  let pm = min(pm_first, pm_last)
  let crossover = f_last/1e9
  echo "pm_deg_pwr$setting = $&pm"
  echo "crossover_ghz_pwr$setting = $&crossover"
  echo "dc_gain_db_pwr$setting = $&dc_gain_db"
  if pm < $pm_least
    set pm_least = "$&pm"
  end
  if crossover > $crossover_most
    set crossover_most = "$&crossover"
  end
end

* worst of the four settings
echo "pm_deg = $pm_least"
echo "crossover_ghz = $crossover_most"
.endc
.end

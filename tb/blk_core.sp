* sbpa_core block bench, stand-in driver, output balun into 50 ohm, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../cir/sizing.spice
.include ../cir/sbpa_core.spice
.include ../cir/lumped.spice
.param vdd_v = 3.3
.param f0 = 2.45e9
.param tc = {1/f0}
* stand-in driver's tank, cop and 0.15 pF of drain
.param lt = {1/((2*3.14159265*f0)**2*(cop+0.15e-12))}
.param ncyc = 28
.param tlev = {ncyc*tc}
.param t0 = {4*tc}
.param tr = 50p

* supplies and run-state enables
vdd vdd 0 {vdd_v}
vddd vddd 0 {vdd_v}
ven en_hv 0 {vdd_v}
venb en_hv_b 0 0
vfc fc_hv 0 0
vfcb fc_hv_b 0 {vdd_v}
vir viref 0 {vdd_v}
iref viref iref_core 200u

* drive envelope, 8 levels of 28 cycles
venv env 0 pwl(0 0 {t0} 0
+ {t0+0*tlev+tr} 0.1 {t0+1*tlev} 0.1
+ {t0+1*tlev+tr} 0.8 {t0+2*tlev} 0.8
+ {t0+2*tlev+tr} 1.6 {t0+3*tlev} 1.6
+ {t0+3*tlev+tr} 2.4 {t0+4*tlev} 2.4
+ {t0+4*tlev+tr} 3 {t0+5*tlev} 3
+ {t0+5*tlev+tr} 3.6 {t0+6*tlev} 3.6
+ {t0+6*tlev+tr} 4.2 {t0+7*tlev} 4.2
+ {t0+7*tlev+tr} 4.8 {t0+8*tlev} 4.8)
bsp sp 0 v = {vdd_v} + v(env)*sin(2*3.14159265*f0*time)
bsn sn 0 v = {vdd_v} - v(env)*sin(2*3.14159265*f0*time)
rsp sp opd 1.2k
rsn sn ond 1.2k
ltp opd ntp {lt}
rtp ntp vddd {2*3.14159265*f0*lt/15}
ltn ond ntn {lt}
rtn ntn vddd {2*3.14159265*f0*lt/15}
* current sensors
vmop opd op 0
vmon ond on 0

xcore op on dp dn iref_core vb1 vb1 en_hv en_hv_b fc_hv fc_hv_b vdd 0 sbpa_core
xbal dp dn rfout vdd 0 sbpa_outbal
rl rfout 0 50

.control
op
let g2p_dc = v(xcore.g2p)
let g2n_dc = v(xcore.g2n)
let g2_target = v(xcore.vg2c)
let vgr_dc = v(xcore.vgr)
let vb1_dc = v(vb1)
let x_dc = v(xcore.xp)
let iq_p = @m.xcore.xm1p.msky130_fd_pr__nfet_01v8[id]
let iq_n = @m.xcore.xm1n.msky130_fd_pr__nfet_01v8[id]
let pq_core_mw = -i(vdd)*v(vdd)*1e3
let i_vdd_ma = -i(vdd)*1e3
print g2p_dc g2n_dc g2_target vgr_dc vb1_dc x_dc iq_p iq_n i_vdd_ma pq_core_mw
save v(vdd) v(rfout) v(dp) v(dn) v(op) v(on) i(vdd) i(vmop) i(vmon) v(xcore.g1p) v(xcore.g1n) v(xcore.g2p) v(xcore.g2n) v(xcore.xp) v(xcore.xn) v(env)
tran 5p 233.5n 0 5p
let wt = 2*3.14159265*2.45e9*time
let vcos = v(rfout)*cos(wt)
let vsin = v(rfout)*sin(wt)
let pdd = -i(vdd)*v(vdd)
let pinr = v(op)*i(vmop) + v(on)*i(vmon)
let sgd = max(v(dp)-v(xcore.g2p), v(dn)-v(xcore.g2n))
let sx1 = max(max(v(xcore.xp), v(xcore.xp)-v(xcore.g1p)), max(v(xcore.xn), v(xcore.xn)-v(xcore.g1n)))
let sgs1 = max(abs(v(xcore.g1p)), abs(v(xcore.g1n)))
let g2m = v(xcore.g2p)
let tc = 1/2.45e9
* last 12 cycles of each level
let lv = 0
while lv < 8
  let ta = 4*tc + lv*28*tc + 16*tc
  let tb = ta + 12*tc
  meas tran ca integ vcos from=$&ta to=$&tb
  meas tran sa integ vsin from=$&ta to=$&tb
  meas tran pdc avg pdd from=$&ta to=$&tb
  meas tran pin avg pinr from=$&ta to=$&tb
  meas tran m_sgd max sgd from=$&ta to=$&tb
  meas tran m_sx1 max sx1 from=$&ta to=$&tb
  meas tran m_sgs1 max sgs1 from=$&ta to=$&tb
  meas tran g1max max v(xcore.g1p) from=$&ta to=$&tb
  meas tran g1min min v(xcore.g1p) from=$&ta to=$&tb
  meas tran g2avg avg g2m from=$&ta to=$&tb
  let a1 = 2*ca/(tb-ta)
  let b1 = 2*sa/(tb-ta)
  let pout = (a1^2+b1^2)/2/50
  let pout_dbm = 10*log10(pout/1e-3)
  let pdc_mw = pdc*1e3
  let pin_dbm = 10*log10(pin/1e-3)
  let deff = 100*pout/pdc
  let pae = 100*(pout-pin)/pdc
  let vg1amp = (g1max-g1min)/2
  let r_gd2 = m_sgd/5.0
  let r_ds1 = m_sx1/1.95
  let r_gs1 = m_sgs1/1.95
  let n = lv + 1
  echo "level_$&n"
  print pout_dbm pin_dbm pdc_mw deff pae vg1amp g2avg r_gd2 r_ds1 r_gs1
  let lv = lv + 1
end
.endc
.end

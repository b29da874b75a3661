* blk_driver: input balun + bias + driver + load inductors + a stand-in for the output stage input
*
* Stand-in per side: Cc = 1 pF MIM from op (on) to the gate of an nfet_01v8 W 300 (60 fingers),
* L 0.15, drain held at 1.4 V, gate biased at 0.55 V through 3 kohm (res_high_po).
* Source: 50 ohm, open-circuit amplitude Vs, Pin = Vs^2/(8*50). IREF: 10 uA current source with
* 10 Mohm across it and 1 pF on the pin, returned to its own reference node.
* Control inputs: full-VDD PWL sources, 200 ps edges, through 50 ohm (level-shifter outputs).
* Prints (name = number): operating point, S11 and small-signal gain at 2.45 GHz, a stepped-drive
* transient (8 levels, -35 ... +3 dBm, 8 ns each, the last 13 cycles measured), the wake
* settling times and the power-down supply current at the deck's corner.
*
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/lumped.spice
.include ../cir/sbpa_driver.spice
.include ../cir/sbpa_bias.spice

.param vdd=3.3
* load inductor of the driver (top level: sbpa_ind from vdd to op and to on): 15 nH resonates ~0.28 pF
* a side (CG drain, drain resistor, Cc in series with the stand-in M1 gate) at 2.45 GHz; retune it for
* the real output stage input
.param lload=15n
* control state at t = 0 and rise times (the wake run changes them)
.param en0=1 drv0=1 ten=1 tdrv=1 vs_scale=1
.param f0=2.45e9

Vdd vdd 0 {vdd}
* ammeters: driver load feeds and bias block supply
Vmp vdd vlp 0
Vmn vdd vln 0
Vmb vdd vddb 0

* IREF: 10 uA from the radio's reference, returned to its own node irefrtn
Vrtn irefrtn 0 0
Iref irefrtn iref 10u
Rref irefrtn iref 10Meg
Cref iref 0 1p

* control inputs (level-shifter outputs), 200 ps edges, 50 ohm
Ven  en_s  0 PWL(0 {en0*vdd} {ten} {en0*vdd} {ten+0.2n} {vdd})
Venb enb_s 0 PWL(0 {(1-en0)*vdd} {ten} {(1-en0)*vdd} {ten+0.2n} 0)
Vdr  dr_s  0 PWL(0 {drv0*vdd} {tdrv} {drv0*vdd} {tdrv+0.2n} {vdd})
Vdrb drb_s 0 PWL(0 {(1-drv0)*vdd} {tdrv} {(1-drv0)*vdd} {tdrv+0.2n} 0)
Ren  en_s  en_hv    50
Renb enb_s en_hv_b  50
Rdr  dr_s  drv_hv   50
Rdrb drb_s drv_hv_b 50

* RF source: stepped envelope (8 levels of 8 ns) times a 2.45 GHz sine, plus an AC source, 50 ohm
* levels -35 -25 -15 -9 -5 -2 0 +3 dBm: Vs = sqrt(8*50*P), P in W
.param v0=0.011247 v1=0.035566 v2=0.11247 v3=0.22440 v4=0.35566 v5=0.50238 v6=0.63246 v7=0.89337
Venv env 0 PWL(0 {v0} 8n {v0} 8.2n {v1} 16n {v1} 16.2n {v2} 24n {v2} 24.2n {v3} 32n {v3} 32.2n {v4}
+ 40n {v4} 40.2n {v5} 48n {v5} 48.2n {v6} 56n {v6} 56.2n {v7} 64n {v7})
Bsrc src 0 V = {vs_scale}*v(env)*sin(2*pi*f0*time)
Vac src2 src DC 0 AC 1
Rs src2 rfin 50

* the blocks
Xbal rfin inp inn vcm 0 sbpa_inbal
Xbias iref vcm vcasd iref_core en_hv en_hv_b drv_hv drv_hv_b vddb 0 sbpa_bias
Xd inp inn op on vcasd vdd 0 sbpa_driver
Xlp vlp op sbpa_ind l={lload}
Xln vln on sbpa_ind l={lload}

* stand-in for the core's replica diode that sinks iref_core (nfet_01v8 diode, 2 fingers of 5 um)
Vmc iref_core icd 0
XMcd icd icd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16

* stand-in for the output stage's input, each side
Vg1 vg1 0 0.55
Vd1 vd1 0 1.4
XCcp op gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCcn on gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRgp vg1 gp 0 sky130_fd_pr__res_high_po w=1 l=8.07
XRgn vg1 gn 0 sky130_fd_pr__res_high_po w=1 l=8.07
XM1p vd1 gp 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=17.4 ps=27.98
XM1n vd1 gn 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=17.4 ps=27.98

* fundamental of the M1 gate voltage (quadrature products, integrated over whole cycles)
Bqs qs 0 V = v(gp,gn)*sin(2*pi*f0*time)
Bqc qc 0 V = v(gp,gn)*cos(2*pi*f0*time)

.control
* ---------- operating point, everything on ----------
op
let idrv_p_ma = i(Vmp)*1e3
let idrv_n_ma = i(Vmn)*1e3
let ibias_ma = i(Vmb)*1e3
let iref_core_ua = i(Vmc)*1e6
let v_vcm = v(vcm)
let v_vcasd = v(vcasd)
let v_x = v(xd.xp)
let v_iref_on = v(iref)
echo "idrv_p_ma = $&idrv_p_ma"
echo "idrv_n_ma = $&idrv_n_ma"
echo "ibias_ma = $&ibias_ma"
echo "iref_core_ua = $&iref_core_ua"
echo "vcm_v = $&v_vcm"
echo "vcasd_v = $&v_vcasd"
echo "x_v = $&v_x"
echo "iref_pin_on_v = $&v_iref_on"

* ---------- small signal at 2.45 GHz: S11 and the gain rfin -> M1 gate ----------
ac lin 3 2.4e9 2.5e9
let s11 = 2*v(rfin) - 1
let s11_db = db(s11)
let g_m1 = mag(v(gp)/v(rfin))
let g_vs = mag(v(gp))
let s11a = s11_db[0]
let s11b = s11_db[1]
let s11c = s11_db[2]
let gm1 = g_m1[1]
let gvs = g_vs[1]
echo "s11_db_2g40 = $&s11a"
echo "s11_db = $&s11b"
echo "s11_db_2g50 = $&s11c"
echo "gain_rfin_m1gate = $&gm1"
echo "gain_vs_m1gate = $&gvs"

* ---------- stepped drive: -35 -25 -15 -9 -5 -2 0 +3 dBm, 8 ns each ----------
save v(env) v(gp) v(gn) v(qs) v(qc) v(xd.xp) v(xd.xn) v(inp) v(inn) v(op) v(on) v(vcasd)
tran 5p 64n 0 5p
let per = 1/2.45e9
foreach k 0 1 2 3 4 5 6 7
  let t2 = ($k+1)*8e-9
  let t1 = t2 - 13*per
  meas tran qsi integ v(qs) from=$&t1 to=$&t2
  meas tran qci integ v(qc) from=$&t1 to=$&t2
  meas tran gpmax max v(gp) from=$&t1 to=$&t2
  meas tran gpmin min v(gp) from=$&t1 to=$&t2
  let afund = sqrt(qsi^2 + qci^2)*2/(13*per)/2
  let apk = (gpmax - gpmin)/2
  meas tran venv find v(env) at=$&t1
  let pin = 10*log10(venv^2/400/1e-3)
  echo "pin_dbm_l$k = $&pin"
  echo "m1gate_fund_v_l$k = $&afund"
  echo "m1gate_pk_v_l$k = $&apk"
end
* worst of the two sides over the whole stepped run (the +3 dBm level dominates)
let vds_cs = max(vecmax(v(xd.xp)), vecmax(v(xd.xn)))
let vdg_cs = max(vecmax(v(xd.xp) - v(inp)), vecmax(v(xd.xn) - v(inn)))
let vgs_cs = max(vecmax(abs(v(inp))), vecmax(abs(v(inn))))
let vdgcg = max(vecmax(v(op) - v(vcasd)), vecmax(v(on) - v(vcasd)))
echo "cs_vds_peak_v = $&vds_cs"
echo "cs_vdg_peak_v = $&vdg_cs"
echo "cs_vgs_peak_v = $&vgs_cs"
echo "cg_vdg_peak_v = $&vdgcg"

* ---------- wake: en_hv rises at 5 ns, drv_hv 31.25 ns later, no RF ----------
alterparam en0=0
alterparam drv0=0
alterparam ten=5n
alterparam tdrv=36.25n
alterparam vs_scale=0
reset
save v(vcm) v(vcasd) i(Vmc) v(iref)
tran 10p 90n 0 10p
meas tran icf avg i(Vmc) from=85n to=90n
meas tran vcmf avg v(vcm) from=85n to=90n
meas tran vcdf avg v(vcasd) from=85n to=90n
let ebi = abs(i(Vmc) - icf) gt 0.02*icf
let ebm = abs(v(vcm) - vcmf) gt 0.02*vcmf
let ebk = abs(v(vcasd) - vcdf) gt 0.02*vcdf
let t_ic = (vecmax(ebi*time) - 5e-9)*1e9
let t_vcm = (vecmax(ebm*time) - 36.25e-9)*1e9
let t_vcasd = (vecmax(ebk*time) - 36.25e-9)*1e9
meas tran vcm_chg max v(vcm) from=6n to=36n
meas tran vcasd_chg max v(vcasd) from=6n to=36n
echo "iref_core_settle_ns = $&t_ic"
echo "vcm_settle_ns = $&t_vcm"
echo "vcasd_settle_ns = $&t_vcasd"
echo "vcm_during_charge_v = $&vcm_chg"
echo "vcasd_during_charge_v = $&vcasd_chg"

* ---------- power-down: en_hv and drv_hv low throughout ----------
alterparam ten=1
alterparam tdrv=1
reset
save i(Vdd) v(iref) v(vcm) v(vcasd) i(Vmc)
tran 100p 200n 0 100p
meas tran ipd avg i(Vdd) from=150n to=200n
meas tran vipd avg v(iref) from=150n to=200n
let idd_pd_ua = -ipd*1e6
echo "idd_pd_ua = $&idd_pd_ua"
echo "iref_pin_pd_v = $&vipd"
.endc
.end

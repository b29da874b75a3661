* sbpa lumped passive models: inductors and baluns are lumped models with Q = 15 at 2.45 GHz.
* They stand outside the drawn core (the kit has no inductor device); each winding is an ideal
* L in series with its loss resistance R = 2*pi*2.45e9*L/15.

* ---------------------------------------------------------------------------------------------
* sbpa_ind: lumped inductor, Q = 15 at 2.45 GHz (series loss).
.subckt sbpa_ind a b params: l=1n
L1 a m {l}
R1 m b {2*3.14159265*2.45e9*l/15}
.ends sbpa_ind

* ---------------------------------------------------------------------------------------------
* sbpa_inbal: input transformer balun, 50 ohm single-ended (rfin to vss) to the driver gates
* inp/inn. The secondary is centre-tapped: its two halves La (inp to vcm) and Lb (vcm to inn)
* carry the driver gate bias vcm (DC) to both gates; vcm is a virtual ground for the
* differential signal. Each winding is an ideal L with its Q = 15 series loss.
* Load it was tuned into: the driver input, 50 ohm differential termination in parallel with
* ~0.17 pF of differential gate capacitance (48.6 - j6.3 ohm at 2.45 GHz, tt).
*   primary Lp 1.6 nH; secondary halves 0.5 nH each coupled by kab = 0.6, so the differential
*   secondary inductance is 2*0.5*(1 + 0.6) = 1.6 nH (1:1 turns); kp = 0.70 from the primary to
*   each half gives a primary-to-secondary coupling of 0.70*sqrt(2/1.6) = 0.78.
*   C1 1.66 pF across the primary and C2 1.46 pF across the secondary resonate the magnetising
*   and leakage inductances at 2.45 GHz: S11 < -40 dB computed, -0.74 dB transducer loss,
*   differential gate amplitude 0.456 x the source's open-circuit amplitude.
.subckt sbpa_inbal rfin inp inn vcm vss
Lp rfin p1 1.6n
Rp p1 vss {2*3.14159265*2.45e9*1.6n/15}
La inp a1 0.5n
Ra a1 vcm {2*3.14159265*2.45e9*0.5n/15}
Lb vcm b1 0.5n
Rb b1 inn {2*3.14159265*2.45e9*0.5n/15}
Kpa Lp La 0.698
Kpb Lp Lb 0.698
Kab La Lb 0.6
* tuning capacitors, kit MIM: C1 one 28.7 um unit; C2 two halves in series, each two 26.9 um units, bottom plates
* joined at the midpoint
xc1 rfin vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2a1 inp nc2 sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xc2a2 inp nc2 sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xc2b1 inn nc2 sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xc2b2 inn nc2 sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
* midpoint held at vcm, so the operating point has a DC path there (~21 kohm, no current)
xrc2 nc2 vcm vss sky130_fd_pr__res_high_po_0p35 l=20
.ends sbpa_inbal

* ---------------------------------------------------------------------------------------------
* sbpa_outbal: output balun: lumped transformer, differential drains -> 50 ohm single-ended
*
* Primary: two coupled halves, dp -> centre tap (VDD feed) -> dn; secondary rfout -> vss.
* Coupling kb_pp between the halves (a centre-tapped winding) and kb_m from each half to the secondary,
* so that the whole primary, 2 lb_p (1 + kb_pp), couples to the secondary with k = 0.8.
* Q = 15 per winding at 2.45 GHz: series R = w L / 15, the whole primary's R split between its halves.
* Tuning: cb_p across the drains completes what M2's drain (~0.54 pF) and the drawn core's wiring and route
* (~0.43 pF a drain, 57 fF drain to drain) bring, and cb_s across the load transforms 50 ohm to ~2 Ropt
* (~112 ohm) differential at the drains.
* Values from design/sizing.py (cir/sizing.spice); efficiency 0.85 there, into the load line.

.subckt sbpa_outbal dp dn rfout vdd vss
* primary half dp -> VDD
lpa dp npa {lb_p}
rpa npa vdd {2*3.14159265*2.45e9*lb_p*(1+kb_pp)/15}
* primary half VDD -> dn (same winding sense)
lpb vdd npb {lb_p}
rpb npb dn {2*3.14159265*2.45e9*lb_p*(1+kb_pp)/15}
* secondary
lsec rfout nsec {lb_s}
rsec nsec vss {2*3.14159265*2.45e9*lb_s/15}
kpp lpa lpb {kb_pp}
kpas lpa lsec {kb_m}
kpbs lpb lsec {kb_m}
* tuning capacitors, kit MIM with the bottom plates on the quiet side: across the drains two in series
* joined at their bottom plates, on the secondary to VSS
xcpa dp npm sky130_fd_pr__cap_mim_m3_1 w={cbp_w} l={cbp_w}
xcpb dn npm sky130_fd_pr__cap_mim_m3_1 w={cbp_w} l={cbp_w}
xcs rfout vss sky130_fd_pr__cap_mim_m3_1 w={cbs_w} l={cbs_w}
* midpoint held at VDD, so the operating point has a DC path there (~21 kohm, no current)
xrpm npm vdd vss sky130_fd_pr__res_high_po_0p35 l=20
.ends sbpa_outbal

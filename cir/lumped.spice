* The inductors and baluns are lumped models with Q = 15 at 2.45 GHz, because the kit has no
* inductor device. They stand outside the drawn core.

.subckt sbpa_ind a b params: l=1n
L1 a m {l}
R1 m b {2*3.14159265*2.45e9*l/15}
.ends sbpa_ind

.subckt sbpa_inbal rfin inp inn vcm vss
* primary 1.6 nH
Lp rfin p1 1.6n
Rp p1 vss {2*3.14159265*2.45e9*1.6n/15}
* secondary halves, 1.6 nH differential, vcm at the tap
La inp a1 0.5n
Ra a1 vcm {2*3.14159265*2.45e9*0.5n/15}
Lb vcm b1 0.5n
Rb b1 inn {2*3.14159265*2.45e9*0.5n/15}
* 0.78 primary to secondary
Kpa Lp La 0.698
Kpb Lp Lb 0.698
Kab La Lb 0.6
* c1, 1.66 pF
xc1 rfin vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
* c2, 1.46 pF in two halves, bottom plates at the midpoint
xc2a1 inp nc2 sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xc2a2 inp nc2 sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xc2b1 inn nc2 sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xc2b2 inn nc2 sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
* midpoint to vcm, dc path only
xrc2 nc2 vcm vss sky130_fd_pr__res_high_po_0p35 l=20
.ends sbpa_inbal

.subckt sbpa_outbal dp dn rfout vdd vss
* primary half dp to vdd
lpa dp npa {lb_p}
rpa npa vdd {2*3.14159265*2.45e9*lb_p*(1+kb_pp)/15}
* primary half vdd to dn
lpb vdd npb {lb_p}
rpb npb dn {2*3.14159265*2.45e9*lb_p*(1+kb_pp)/15}
* secondary
lsec rfout nsec {lb_s}
rsec nsec vss {2*3.14159265*2.45e9*lb_s/15}
* k 0.8 for the whole primary
kpp lpa lpb {kb_pp}
kpas lpa lsec {kb_m}
kpbs lpb lsec {kb_m}
* tuning, bottom plates on the quiet side
xcpa dp npm sky130_fd_pr__cap_mim_m3_1 w={cbp_w} l={cbp_w}
xcpb dn npm sky130_fd_pr__cap_mim_m3_1 w={cbp_w} l={cbp_w}
xcs rfout vss sky130_fd_pr__cap_mim_m3_1 w={cbs_w} l={cbs_w}
* midpoint to vdd, dc path only
xrpm npm vdd vss sky130_fd_pr__res_high_po_0p35 l=20
.ends sbpa_outbal

.subckt sbpa_trap dp dn vss
* traps, 1.5 nH with q 15 at 4.9 GHz, series resonant at 4.9 GHz with a mim
ltp dp mp {trap_l}
rtp mp np {2*3.14159265*4.9e9*trap_l/15}
xctp np vss sky130_fd_pr__cap_mim_m3_1 w={trap_w} l={trap_w}
ltn dn mn {trap_l}
rtn mn nn {2*3.14159265*4.9e9*trap_l/15}
xctn nn vss sky130_fd_pr__cap_mim_m3_1 w={trap_w} l={trap_w}
* common-mode damper, quiet midpoint for the differential signal
xcdp dp ndm sky130_fd_pr__cap_mim_m3_1 w={damp_w} l={damp_w}
xcdn dn ndm sky130_fd_pr__cap_mim_m3_1 w={damp_w} l={damp_w}
* 20 ohm, damp_n units
xrdm1 ndm vss vss sky130_fd_pr__res_high_po_5p73 l={damp_l}
xrdm2 ndm vss vss sky130_fd_pr__res_high_po_5p73 l={damp_l}
xrdm3 ndm vss vss sky130_fd_pr__res_high_po_5p73 l={damp_l}
xrdm4 ndm vss vss sky130_fd_pr__res_high_po_5p73 l={damp_l}
xrdm5 ndm vss vss sky130_fd_pr__res_high_po_5p73 l={damp_l}
xrdm6 ndm vss vss sky130_fd_pr__res_high_po_5p73 l={damp_l}
xrdm7 ndm vss vss sky130_fd_pr__res_high_po_5p73 l={damp_l}
xrdm8 ndm vss vss sky130_fd_pr__res_high_po_5p73 l={damp_l}
xrdm9 ndm vss vss sky130_fd_pr__res_high_po_5p73 l={damp_l}
xrdm10 ndm vss vss sky130_fd_pr__res_high_po_5p73 l={damp_l}
.ends sbpa_trap

.subckt sbpa_trap3 out vss
* third-harmonic trap, q 15 at 7.35 GHz, series resonant at 3f0 with a mim at its cap-high corner
l3 out m3 {trap3_l}
r3 m3 n3 {2*3.14159265*7.35e9*trap3_l/15}
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w={trap3_w} l={trap3_w}
.ends sbpa_trap3

* sbpa_driver: class-A differential cascode driver of the output stage.
* Per side: nfet_01v8 common source (gate inp/inn) under an nfet_g5v0d10v5 common gate (gate vcasd),
* drain op/on; the two CS sources share a tail current source MT. The drain loads (sbpa_ind from vdd
* to op and to on) are in the top level.
*
* Drive in volts and amps: the tail current Itail is a fixed multiple of a current mirrored from
* IREF, so the driver's differential output current can never exceed Itail. Driven hard, the pair
* switches Itail from side to side and each side's fundamental current saturates at 2/pi * Itail;
* times the tank (~Rd/2 a side), this is the driver's saturated swing, set by the reference and a
* poly resistor, not by VDD or the transistors' process: it caps the output stage's gate amplitude.
* The tail also holds the stack's total current constant, so the CS pair's square-law second
* harmonic no longer appears as common mode at op/on (with sources at VSS it put ~13 % second
* harmonic on M1's gates, phased to flatten M1's conduction peak).
*
* Bias: vcasd is fed with a current Ik (300 uA, switched, from sbpa_bias) into a stack of two diodes
* here: MR2 (a CG finger, thick) over MTr (a tail replica, thin); MTr's gate nt is the tail's gate,
* so Itail = (W(MT)/W(MTr)) * Ik; vcasd = Vgs(MR2) + Vgs(MTr) puts x (CS drain) about one Vgs(MTr)
* above VSS. vcm (from sbpa_bias, through the input balun's centre tap) is a 1:16 CS replica diode
* over a poly resistor, so the tail node sits ~0.3 V above VSS, the tail's headroom.
* Driver off (sbpa_bias pulls vcasd and vcm to 0 V): every device here is off.
*
* Junction areas: fingers of width wf; drain strips nf/2 and source strips nf/2+1, each 0.29 um long
* (estimate for the kit's contacted diffusion); perimeters include the gate edges (the kit's models
* leave BSIM4's perimod at 1).
* Port vdd is not used inside (the loads are outside); it is kept for the top level's wiring.
*
.subckt sbpa_driver inp inn op on vcasd vdd vss
* input termination, 50 ohm differential (four 200 ohm in parallel): sets the real part of the
* driver input, so a 1:1 balun matches 50 ohm. No DC current (both gates sit at vcm).
XRt1 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRt2 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRt3 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRt4 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
* CS pair: W 160 um (32 fingers of 5 um), L 0.15: ~4.1 mA a side (~26 uA/um, the density of the
* 1:16 replica in sbpa_bias; moderate inversion for gm/Id); ~0.35 pF of gate a side
XM1p xp inp sp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
XM1n xn inn sn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
* source degeneration ~15 ohm a side (kit poly, w 40 l 0.5; gm*Re ~0.6): straightens the pair's
* transfer, so it stays linear closer to the tail's limit (a sharper knee between the drive that
* M1 needs at the slow corners and the saturated swing it gets at the fast ones)
XRep sp ntail vss sky130_fd_pr__res_high_po w=40 l=0.5
XRen sn ntail vss sky130_fd_pr__res_high_po w=40 l=0.5
* tail: 62 fingers of 5 um, L 0.15, 62:3 of MTr: Itail = 20.7 x Ik, about 6.2 mA at tt,
* at ~20 uA/um (Vdsat ~0.13 V under the ~0.3 V it is given); L 0.15 keeps its gate (~0.4 pF) quick to
* charge. Itail sets the saturated swing, which caps M1's gate at any drive
XMT ntail nt vss vss sky130_fd_pr__nfet_01v8 w=310 l=0.15 nf=62 ad=44.95 as=46.4 pd=328 ps=338.6
* tail replica: 3 fingers of 5 um, L 0.15, at Ik, gate at nt; its drain hangs one Rm drop below
* nt, so its Vds matches the tail's: at L 0.15 drain-induced barrier
* lowering would otherwise make the tail carry ~30 % less than its finger ratio
XMTr nq nt vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* CG replica diode: 3 fingers of 4 um, L 0.5, at Ik (the CG's density at the quiescent point): x sits
* about at nt, one Rm drop above the tail node
* Rm ~1.25 kohm (kit poly, w 1 l 3.4): 0.38 V at 300 uA
XRm nt nq vss sky130_fd_pr__res_high_po w=1 l=3.4
XMR2 vcasd vcasd nt vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* CG: W 120 um (30 fingers of 4 um), L 0.5 (kit minimum for 5 V devices): keeps the CS drain x
* below ~1.2 V while op/on swing around VDD
XM2p op vcasd xp vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3
XM2n on vcasd xn vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3
* differential drain resistor ~900 ohm (kit poly, w 2.85 l 6.65): with the Q = 15 load inductors
* (l_drv, ~5.9 nH) and the output stage's gate-bias resistors the tank is ~0.32 kohm a side (loaded Q ~2,
* so the gain does not hang on the inductor's tuning); times 2/pi * Itail it is the saturated swing.
* The drawn core's input wiring took the inductance down from 7.2 nH, and its loss resistance with it,
* and gives M1's gate a smaller share of op's swing: Rd was raised from 800 ohm to make up part of
* that. Beyond ~900 ohm M1's drain-gate stress at ff_hot nears its limit (0.96 at 1 kohm).
XRd op on vss sky130_fd_pr__res_high_po w=2.85 l=6.65
.ends sbpa_driver

* The radio gates its 10 uA reference off in sleep. In power-down the keeper MPK1-3 feeds the input
* diode a few hundred nA from VDD, so the pin rests about 0.2 V under its run voltage instead of at
* 0 V, and the reference recharges most of that before the first clock edge turns the bias on.
* The mirrored branches are switched, and steering devices keep the mirror nodes at their run
* voltages while the driver is off.
.subckt sbpa_bias iref vcm vcasd iref_core en_hv en_hv_b drv_hv drv_hv_b vdd vss
* input diode, 10 uA, vgs about 1.0 V
XMN0 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* power-down keeper, 0.3-0.9 uA, off in run
XMPK1 pk1 en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPK2 pk2 en_hv pk1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPK3 iref en_hv pk2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- core reference branch (en_hv) ---
* 2 units: 20 uA into MPa
XMN1 na iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* series switch: W 5 gives < 20 mV drop at 20 uA with en_hv at VDD
XMSa pga en_hv na vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pfet diode, 2 fingers of 5/1 um (20 uA); L 1 here (not 0.5) for output resistance, since iref_core
* works at ~0.65 V, 1.6 V below the diode's drain
XMPa pga pga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 9.6:1, twenty 4.8 um fingers: 200 uA into the core's replica at tt (its channel-length
* modulation at 2.6 V is worth +4 % over the area ratio)
XMPc pc pga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=20 ad=13.92 as=15.31 pd=101.8 ps=111.98
* series switch on en_hv_b
XMPSc iref_core en_hv_b pc vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* --- driver branch: isolated from the IREF pin by one more mirror stage, so the pin (1/gm ~10 kohm
* with ~1.2 pF) only sees MN1 switching at wake and its disturbance on iref_core stays small ---
* 4 fingers of 5/1 um on pga: 40 uA into the nfet diode MNd
XMPx ngd pga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* nfet diode, 40 uA (4 units of 5/1 um); off with pga (no switch needed)
XMNd ngd ngd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 2.5:1 from MNd: 100 uA, so pgb (~0.6 pF of mirror gates) is stiff against the output switches' kicks
XMN2 pgb ngd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* pfet diode, 10 units of 10/1 um (100 uA); L 1 (not 0.5) so that MPk's current holds within a few %
* while its Vds goes from 0.7 V (3.0 V, ss) to 1.4 V (3.6 V, ff): it sets the driver's tail current
XMPb pgb pgb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
* vcm branch: 26 units (260 uA); the current also slews vcm's ~0.7 pF (two CS gates) in < 3 ns
XMPm pm pgb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=260 l=1 nf=26 ad=37.7 as=40.6 pd=267.5 ps=288.1
* series switch on drv_hv_b; W 10 for < 30 mV drop at 260 uA
XMPSm vcm drv_hv_b pm vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* steering device, driver off (bias on): takes MPm's current to VSS, so pm is not left at VDD to
* dump its charge onto vcm when MPSm closes (a ~0.27 V overshoot of vcm at ff_hot without it).
* A pfet on drv_hv, the twin of MPSm (gate at 0 V, its source pm at one |Vgs| at 260 uA): pm rests
* within ~5 mV of its run value (MPSm saturated, vcm below it), so the swap moves MPm's current, not
* pm. W 8 (not MPSm's 10) for the longer channel's pull of its 2 V drain. An nfet switch to VSS had
* left pm at 0.3 V: its 1.8 V step at drv_hv, with pk's, kicked pgb by +65 mV through MPm's and MPk's
* Cgd, and pgb's 3-4 ns recovery (MPb's 1/gm into its gates) was the slow tail of vcm and vcasd
* (9.2 and 8.1 ns to 2 % at ff_hot). No current in power-down (pgb is off)
XMXm pm drv_hv vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* replica of the driver CS: 2 fingers of 5 um, L 0.15 = 1:16 of the driver's 32 fingers
XMR1 vcm vcm sr1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Rs ~1.35 kohm (kit poly, w 2.85 l 10.58): lifts vcm by ~0.35 V at 260 uA: the driver's 15 ohm
* source degeneration (~0.06 V) plus ~0.29 V of headroom for its tail (the tail node sits one CS Vgs
* and one degeneration drop below vcm)
XRs sr1 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.58
* pull-down, driver off: W 2 discharges vcm in < 1 ns
XMDm vcm drv_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcasd branch, 30 units (300 uA): the driver's tail, so its saturated swing, keeps M1's drain-gate
* within rating at +8 dBm in, cold, 3.6 V with high resistors (36 units gave 1.09 there)
XMPk pk pgb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
* series switch on drv_hv_b; W 40 (4 fingers of 10 um): ~0.15 kohm, < 50 mV at 300 uA, so MPk keeps
* its Vds at 3.0 V (a W 10 switch dropped ~0.25 V of it and MPk's current fell with VDD)
XMPSk vcasd drv_hv_b pk vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* steering device, driver off (bias on): as MXm, for pk and vcasd (a ~0.18 V overshoot of vcasd,
* and so of the tail current, at ff_hot without it). MPSk works in triode (pk = vcasd + its drop), so
* no lone pfet's |Vgs| tracks pk over the corners (a W 8 twin to VSS held it 0.08-0.19 V low, ff_hot to
* ss_hot): MXk, the twin of MPSk on drv_hv, steers Ik into a dummy of the driver's vcasd stack, and pk
* rests within 5 mV of its run value at every corner. No current in run (MXk open) or power-down
XMXk pk drv_hv vkd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* dummy vcasd stack, copies of sbpa_driver's MR2 (CG replica diode), Rm and MTr (tail replica)
XMR2d vkd vkd ntd vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRmd ntd nqd vss sky130_fd_pr__res_high_po w=1 l=3.4
XMTrd nqd ntd vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* pull-down, driver off
XMDk vcasd drv_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sbpa_bias

.subckt sbpa_driver inp inn op on vcasd vdd vss
* Port vdd is not used inside because the drain loads are in the top level. It is kept for the wiring there.
* termination, 50 ohm differential, four 200 ohm
XRt1 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRt2 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRt3 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRt4 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
* cs pair, 4.1 mA a side at 26 uA/um
XM1p xp inp sp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
XM1n xn inn sn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
* degeneration, 15 ohm, gm re 0.6
XRep sp ntail vss sky130_fd_pr__res_high_po w=40 l=0.5
XRen sn ntail vss sky130_fd_pr__res_high_po w=40 l=0.5
* tail, 20.7 x ik
XMT ntail nt vss vss sky130_fd_pr__nfet_01v8 w=310 l=0.15 nf=62 ad=44.95 as=46.4 pd=328 ps=338.6
* tail replica at ik
* Its drain hangs one Rm drop below nt to match the tail's Vds. Without that, drain-induced barrier
* lowering at L 0.15 leaves the tail about 30 % under its finger ratio.
XMTr nq nt vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* rm, 0.38 V at 300 uA
XRm nt nq vss sky130_fd_pr__res_high_po w=1 l=3.4
* cg replica diode at ik
XMR2 vcasd vcasd nt vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* cg, holds xp, xn below 1.2 V
XM2p op vcasd xp vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3
XM2n on vcasd xn vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3
* rd, 900 ohm differential, tank 0.32 kohm a side
* Rd is held at about 900 ohm because M1's drain-gate stress at ff_hot reaches 0.96 at 1 kohm.
XRd op on vss sky130_fd_pr__res_high_po w=2.85 l=6.65
.ends sbpa_driver

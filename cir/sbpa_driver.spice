.subckt sbpa_driver inp inn op on vcasd vdd vss
* Port vdd is not used inside because the drain loads are in the top level. It is kept for the wiring there.
* termination, 50 ohm differential, four 200 ohm
xrt1 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrt2 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrt3 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrt4 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
* cs pair, 3.5 mA a side at 22 uA/um
xm1p xp inp sp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
xm1n xn inn sn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
* degeneration, 15 ohm, gm re 0.6
xrep sp ntail vss sky130_fd_pr__res_high_po w=40 l=0.5
xren sn ntail vss sky130_fd_pr__res_high_po w=40 l=0.5
* tail, 20.7 x ik
xmt ntail nt vss vss sky130_fd_pr__nfet_01v8 w=310 l=0.15 nf=62 ad=44.95 as=46.4 pd=328 ps=338.6
* tail replica at ik
* Its drain hangs one Rm drop below nt to match the tail's Vds. Without that, drain-induced barrier
* lowering at L 0.15 leaves the tail about 30 % under its finger ratio.
xmtr nq nt vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* rm, 0.38 V at 300 uA
xrm nt nq vss sky130_fd_pr__res_high_po w=1 l=3.4
* cg replica diode at ik
xmr2 vcasd vcasd nt vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* cg, holds xp, xn below 1.2 V
xm2p op vcasd xp vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3
xm2n on vcasd xn vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3
* rd, 2.4 kohm differential
* The output stage's gate switches load op/on too, so Rd is higher than the 900 ohm that alone set the swing before.
xrd op on vss sky130_fd_pr__res_high_po w=2.85 l=20
.ends sbpa_driver

.subckt sbpa_lvlshift a y yb vdig vdd vss

* input inverter on vdig, p:n 2:1
xmpi ab a vdig vdig sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni ab a vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-downs, wide to win at 0.6 V overdrive
xmna xb a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmnb x  ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* latch, minimum width so the pull-down wins 8.8:1
xmpa xb x  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
xmpb x  xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

* y buffer, light first stage
xmp1y y1 x  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmn1y y1 x  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* output stage, 2 pF in 1 ns
xmp2y y  y1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
xmn2y y  y1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* yb buffer, same sizes
xmp1b yb1 xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmn1b yb1 xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmp2b yb  yb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
xmn2b yb  yb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

.ends sbpa_lvlshift

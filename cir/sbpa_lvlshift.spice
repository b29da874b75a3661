* sbpa_lvlshift -- one bit from the logic supply (vdig, 1.62-1.98 V) to VDD (3.0-3.6 V).
* y follows a, yb is its complement; both swing rail to rail on vdd; no static current.
*
* a -> thin inverter on vdig -> ab.  Thick pull-downs mna (gate a) and mnb (gate ab) pull one
* side of a cross-coupled thick pfet pair; the pair latches the other side to vdd.
*   a = 1: xb low, x high -> y = 1, yb = 0
* Each internal node feeds a two-inverter thick buffer on vdd, so the latch sees a small load
* and y, yb each drive about 2 pF of switch gates.
*
* Sizing case (design review, finding 5): ss, -40 C, VDD 3.6 V, VDIG 1.62 V. There the thick
* pull-down has about 0.6 V of overdrive and the latch pfet about 2.5 V, so the pfet is made weak
* (minimum width) and the pull-down wide: at that case one pull-down sinks 0.61 mA at Vds 1.8 V
* against the pfet's 70 uA (8.8x), and the cell still flips both ways with VDIG down to 1.1 V.
* Diffusion areas: drain/source regions 0.29 um long (thin), 0.6 um (thick, wider contact
* spacing to the gate), ad = as = W x length, pd = ps = 2 (W + length).

.subckt sbpa_lvlshift a y yb vdig vdd vss

* input inverter on vdig (thin oxide: it sees at most 1.98 V)
* drives only the gate of mnb (~12 fF): minimum length, p:n 2:1 for balanced edges
xmpi ab a vdig vdig sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni ab a vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* thick pull-downs: gate swing only vdig, so wide (8 um) at minimum thick length to win
* against the latch pfet with 0.6 V overdrive at ss -40 C
xmna xb a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmnb x  ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* cross-coupled latch pfets: weak on purpose (minimum width 0.42 um) so the pull-down wins 8.8:1
* at the sizing case; minimum thick length 0.5 um, as a 1 um length cost 0.5 ns of delay
xmpa xb x  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
xmpb x  xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

* buffer for y (from x, non-inverting): a small first stage (fan-out ~9 to the output stage)
* keeps the latch node light (~10 fF)
xmp1y y1 x  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmn1y y1 x  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* output stage: 2 pF in about 1 ns needs a few mA; n 8 um, p 20 um (the thick pfet is ~2.5x weaker)
xmp2y y  y1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
xmn2y y  y1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* buffer for yb (from xb), the same sizes for equal delay both ways
xmp1b yb1 xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmn1b yb1 xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmp2b yb  yb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
xmn2b yb  yb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

.ends sbpa_lvlshift

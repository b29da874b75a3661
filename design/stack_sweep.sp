* sbpa -- DC sweep of the output stack at the drain-trough condition (template; design/sizing.py fills the @-marked fields)
* One side, scaled down to a few fingers: M1 (nfet_01v8, L 0.15) under M2 (nfet_g5v0d10v5, L 0.5, body at VSS).
* The replica chain that makes g2's DC (copy divider over a thick and a thin diode, as in cir/sbpa_core.spice)
* is solved first at this corner; g2 is then set to its trough, vg2c - k*V1, and M1's gate to its peak drive
* vg1pk: the instant of the current peak in class AB, when the drain is at its trough VDD - V1.
*   sweep A: M1 alone, its drain swept (M1's own knee, for the record)
*   sweep B: the stack, its drain swept 0 .. VDD; x (M1's drain) is free and settles at its knee share
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@
.option gmin=1e-12 abstol=1e-12
vdd vdd 0 @VDD@
* replica chain for g2's DC (same devices and resistors as the core; its supply switch is left out)
@CHAIN@
xm2v vgr vgr sv 0 sky130_fd_pr__nfet_g5v0d10v5 w=@W2V@ l=0.5 nf=2 ad=@AD2V@ as=@AS2V@ pd=@PD2V@ ps=@PS2V@
xm1v sv sv 0 0 sky130_fd_pr__nfet_01v8 w=@W1V@ l=0.15 nf=2 ad=@AD1V@ as=@AS1V@ pd=@PD1V@ ps=@PS1V@
vg1 g1 0 @VG1PK@
vg2 g2 0 2.0
vda da 0 1.0
vdb db 0 @VDD@
* sweep A: M1 alone
xa  da g1 0 0 sky130_fd_pr__nfet_01v8 w=@W1@ l=0.15 nf=@NF1@ ad=@AD1@ as=@AS1@ pd=@PD1@ ps=@PS1@
* sweep B: the stack at the design's width ratio
xb1 x  g1 0 0 sky130_fd_pr__nfet_01v8 w=@W1@ l=0.15 nf=@NF1@ ad=@AD1@ as=@AS1@ pd=@PD1@ ps=@PS1@
xb2 db g2 x 0 sky130_fd_pr__nfet_g5v0d10v5 w=@W2@ l=0.5 nf=@NF2@ ad=@AD2@ as=@AS2@ pd=@PD2@ ps=@PS2@
.control
op
let vg2dc = v(vg2c)
let vg2tr = v(vg2c) - @KV1@
echo "vg2dc = $&vg2dc"
echo "vg2tr = $&vg2tr"
alter vg2 dc = $&vg2tr
dc vda 0 1.8 0.01
wrdata @OUTA@ -i(vda)
dc vdb 0 @VDD@ 0.01
wrdata @OUTB@ -i(vdb) v(x)
echo "sweep done"
.endc
.end

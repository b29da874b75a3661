* sbpa -- small-signal capacitances of one full-size output side at its quiescent point
* (template; design/sizing.py fills the @-marked fields). tt, 3.3 V, 27 C. M1's gate is set for Iq by a DC search;
* g2 at its DC target; the drain at VDD. At 2.45 GHz it measures, as admittances:
*   cgd2 : drain -> g2 transfer (g2 held), sets k with Cb:  k = cgd2/(cg2 + Cb)
*   cg2  : g2's own capacitance with the drain held (Cgs2 with x following, Cgd2, Cgb2)
*   cdd  : drain capacitance with g2 held;  with Cb in place: cout = cdd - k*cgd2
*   cin1 : M1's gate capacitance with its drain loaded by M2 (Miller included)
* and checks the core's three res_high_po generator widths and a cap_mim_m3_1 against the closed forms the script uses.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-12
vg1 g1 0 dc 0.6 ac 0
vg2 g2 0 dc @VG2DC@ ac 0
vd  d  0 dc 3.3 ac 0
xm1 x g1 0 0 sky130_fd_pr__nfet_01v8 w=@W1@ l=0.15 nf=@NF1@ ad=@AD1@ as=@AS1@ pd=@PD1@ ps=@PS1@
xm2 d g2 x 0 sky130_fd_pr__nfet_g5v0d10v5 w=@W2@ l=0.5 nf=@NF2@ ad=@AD2@ as=@AS2@ pd=@PD2@ ps=@PS2@
* kit passives against the script's closed forms
vra ra 0 dc 1.0
xra ra 0 0 @RMA@ l=@RLA@
vrb rb 0 dc 1.0
xrb rb 0 0 @RMB@ l=@RLB@
vrc rc 0 dc 1.0
xrc rc 0 0 @RMC@ l=@RLC@
vc c1 0 dc 0 ac 0
xc c1 0 sky130_fd_pr__cap_mim_m3_1 w=@CW@ l=@CL@
.control
dc vg1 0.3 1.2 0.0005
let id = -i(vd)
meas dc vgq find v(g1) when id=@IQ@
print vgq
if vgq > 0
  alter vg1 dc = $&vgq
else
  echo "ERROR vgq"
  quit 1
end
op
let iq = -i(vd)
let vx = v(x)
let rresa = 1/(-i(vra))
let rresb = 1/(-i(vrb))
let rresc = 1/(-i(vrc))
print iq
print vx
print rresa
print rresb
print rresc
alter vd ac = 1
alter vg2 ac = 0
alter vg1 ac = 0
alter vc ac = 0
ac lin 1 2.45e9 2.45e9
let cgd2 = abs(imag(i(vg2)))/1.5393804e10
let cdd = abs(imag(i(vd)))/1.5393804e10
print cgd2 cdd
alter vd ac = 0
alter vg2 ac = 1
ac lin 1 2.45e9 2.45e9
let cg2 = abs(imag(i(vg2)))/1.5393804e10
print cg2
alter vg2 ac = 0
alter vg1 ac = 1
ac lin 1 2.45e9 2.45e9
let cin1 = abs(imag(i(vg1)))/1.5393804e10
print cin1
alter vg1 ac = 0
alter vc ac = 1
ac lin 1 2.45e9 2.45e9
let cmim = abs(imag(i(vc)))/1.5393804e10
print cmim
.endc
.end

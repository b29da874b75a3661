.subckt sbpa_core op on dp dn iref_core vbf vb1 en_hv en_hv_b fc_hv fc_hv_b vdd vss

* side p
* cc, 2.5 x m1's input capacitance
xccp op g1p sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_w}
* rcs, m1's gate bias from vb1, 7.2 ns with cc + cin
xrcsp g1p vb1 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l}
* m1, 1.25 x ipeak/jpeak for flat class-ab gain
xm1p xp g1p vss vss sky130_fd_pr__nfet_01v8 w={w1} l=0.15 nf={nf1} ad={w1*0.145} as={(nf1/2+1)*(w1/nf1)*0.29}
+ pd={nf1*(w1/nf1+0.29)} ps={(nf1+2)*(w1/nf1+0.29)}
* m2, ipeak with g2 at its trough, slow corners 3.0 V
xm2p dp g2p xp vss sky130_fd_pr__nfet_g5v0d10v5 w={w2} l=0.5 nf={nf2} ad={w2*0.145} as={(nf2/2+1)*(w2/nf2)*0.29}
+ pd={nf2*(w2/nf2+0.29)} ps={(nf2+2)*(w2/nf2+0.29)}
* rb, rg: g2 at vgr + 0.1 (VDD - vgr), 15 ns with cb
xrbp dp nbp vss sky130_fd_pr__res_high_po_1p41 l={rb_l}
xrgp g2p vgr vss sky130_fd_pr__res_high_po_1p41 l={rg_l}
* sb, pfet to pass 2.4 V
xsbp g2p en_hv_b nbp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cb, k = 0.045 keeps x's swing low
xcbp1 g2p vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w}
xcbp2 g2p vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w}
xcbp3 g2p vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w}
xcbp4 g2p vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w}
xcbp5 g2p vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w}
* g2 pull-down, power-down
xpdgp g2p en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sfc to vg2f, pfet for 2.4 V, nfet for the start from 0 V
xsfnp g2p fc_hv vg2f vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsfpp g2p fc_hv_b vg2f vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* side n
xccn on g1n sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_w}
xrcsn g1n vb1 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l}
xm1n xn g1n vss vss sky130_fd_pr__nfet_01v8 w={w1} l=0.15 nf={nf1} ad={w1*0.145} as={(nf1/2+1)*(w1/nf1)*0.29}
+ pd={nf1*(w1/nf1+0.29)} ps={(nf1+2)*(w1/nf1+0.29)}
xm2n dn g2n xn vss sky130_fd_pr__nfet_g5v0d10v5 w={w2} l=0.5 nf={nf2} ad={w2*0.145} as={(nf2/2+1)*(w2/nf2)*0.29}
+ pd={nf2*(w2/nf2+0.29)} ps={(nf2+2)*(w2/nf2+0.29)}
xrbn dn nbn vss sky130_fd_pr__res_high_po_1p41 l={rb_l}
xrgn g2n vgr vss sky130_fd_pr__res_high_po_1p41 l={rg_l}
xsbn g2n en_hv_b nbn vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbn1 g2n vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w}
xcbn2 g2n vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w}
xcbn3 g2n vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w}
xcbn4 g2n vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w}
xcbn5 g2n vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w}
xpdgn g2n en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfnn g2n fc_hv vg2f vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsfpn g2n fc_hv_b vg2f vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* replica chain, vgr and g2's copy vg2c
* sp, 80 ohm against rbc keeps rb:rg
xsp nct en_hv_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=126.96
* rbc, rgc: rb:rg copy at 0.6 kohm, 1.8 mA
xrbc nct vg2c vss sky130_fd_pr__res_high_po_5p73 l={rbc_l}
xrgc1 vg2c vgr vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgc2 vg2c vgr vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgc3 vg2c vgr vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgc4 vg2c vgr vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
* m2v, m2's threshold with body effect
xm2v vgr vgr sv vss sky130_fd_pr__nfet_g5v0d10v5 w={w2v} l=0.5 nf=2 ad={w2v*0.145} as={w2v*0.29} pd={2*(w2v/2+0.29)} ps={4*(w2v/2+0.29)}
* m1v, g2 near 2.3 V at tt
xm1v sv sv vss vss sky130_fd_pr__nfet_01v8 w={w1v} l=0.15 nf=2 ad={w1v*0.145} as={w1v*0.29} pd={2*(w1v/2+0.29)} ps={4*(w1v/2+0.29)}

* charge chain, nfc copies powered only in charge
* spf, nfc x sp
xspf nctf fc_hv_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={100*nfc} l=0.5 nf={10*nfc} ad={14.5*nfc} as={(5*nfc+1)*2.9}
+ pd={5*nfc*2*(10+0.29)} ps={(5*nfc+1)*2*(10+0.29)}
* rbcf, rgcf: nfc x the units of rbc, rgc
xrbcf1 nctf vg2f vss sky130_fd_pr__res_high_po_5p73 l={rbc_l}
xrbcf2 nctf vg2f vss sky130_fd_pr__res_high_po_5p73 l={rbc_l}
xrbcf3 nctf vg2f vss sky130_fd_pr__res_high_po_5p73 l={rbc_l}

xrgcf1 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf2 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf3 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf4 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf5 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf6 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf7 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf8 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf9 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf10 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf11 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
xrgcf12 vg2f vgrf vss sky130_fd_pr__res_high_po_5p73 l={rgc_l}
* m2vf, m1vf: nfc x m2v, m1v less the rb-rg share, so vgrf = vgr
xm2vf vgrf vgrf svf vss sky130_fd_pr__nfet_g5v0d10v5 w={w2vf} l=0.5 nf={2*nfc} ad={w2vf*0.145}
+ as={(nfc+1)*(w2vf/(2*nfc))*0.29} pd={2*nfc*(w2vf/(2*nfc)+0.29)} ps={2*(nfc+1)*(w2vf/(2*nfc)+0.29)}
xm1vf svf svf vss vss sky130_fd_pr__nfet_01v8 w={w1vf} l=0.15 nf={2*nfc} ad={w1vf*0.145}
+ as={(nfc+1)*(w1vf/(2*nfc))*0.29} pd={2*nfc*(w1vf/(2*nfc)+0.29)} ps={2*(nfc+1)*(w1vf/(2*nfc)+0.29)}

* replica mirror, iq = mrep x iref_core
* m2r, nfr fingers of m2 at g2's copy
xm2r iref_core vg2c xr vss sky130_fd_pr__nfet_g5v0d10v5 w={w2r} l=0.5 nf={nfr} ad={w2r*0.145} as={(nfr/2+1)*(w2r/nfr)*0.29}
+ pd={nfr*(w2r/nfr+0.29)} ps={(nfr+2)*(w2r/nfr+0.29)}
* m1r, nfr fingers of m1
xm1r xr vb1 vss vss sky130_fd_pr__nfet_01v8 w={w1r} l=0.15 nf={nfr} ad={w1r*0.145} as={(nfr/2+1)*(w1r/nfr)*0.29}
+ pd={nfr*(w1r/nfr+0.29)} ps={(nfr+2)*(w1r/nfr+0.29)}
* msf, follower closing the loop through vbf to vb1
xmsf vdd iref_core vbf vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* rsf, follower load, 50 uA
xrsf vbf nsf vss sky130_fd_pr__res_high_po_0p69 l={rsf_l}
xmsfen nsf en_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-downs, power-down
xpdt iref_core en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdb vb1 en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdv vgr en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sbpa_core

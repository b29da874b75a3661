.subckt sbpa_core op on dp dn iref_core vbf vb1 en_hv en_hv_b fc_hv fc_hv_b sl1_hv sl1_hv_b sl2_hv sl2_hv_b
+ sl3_hv sl3_hv_b vdd vss

* side p
* slice 0, on in run
* cc share, 2.5 x the slice's cin
xccp0 op cp0 sky130_fd_pr__cap_mim_m3_1 w={cc_w0} l={cc_w0}
* gate switch, nfet with its gate fed through rgs
* The switch gate floats at 2.45 GHz and follows the channel, so its Vgs holds over the gate's swing. With
* the gate tied to the control line, the switch pinched off near the gate's peaks at ss_hot and compressed the stage.
xsnp0 cp0 gsp0 g1p0 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_0} l=0.5 nf={nsw_0} ad={adsw_0} as={assw_0} pd={pdsw_0} ps={pssw_0}
xrgsp0 gsp0 en_hv vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
* rcs, opened at vb1 when off
xrcsp0 g1p0 rp0 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l0}
* rs, wide for the fast charge through it
xrsp0 rp0 en_hv vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* fast charge around rcs and through rs, so an on slice's gate is at vb1 when the driver turns on; 4 um,
* because its channel charge is left on the gate at the release (8 um woke slower)
xfcp0 g1p0 fc_hv rp0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate pull-down, off
xpdp0 g1p0 en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* m1 slice, whole replica units
xm1p0 xp g1p0 vss vss sky130_fd_pr__nfet_01v8 w={w1_0} l=0.15 nf={nf1_0} ad={ad1_0} as={as1_0}
+ pd={pd1_0} ps={ps1_0}
* slice 1, on at pwr >= 1
xccp1 op cp1 sky130_fd_pr__cap_mim_m3_1 w={cc_w1} l={cc_w1}
xsnp1 cp1 gsp1 g1p1 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_1} l=0.5 nf={nsw_1} ad={adsw_1} as={assw_1} pd={pdsw_1} ps={pssw_1}
xrgsp1 gsp1 sl1_hv vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xrcsp1 g1p1 rp1 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l1}
xrsp1 rp1 sl1_hv vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfcp1 g1p1 fc_hv rp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp1 g1p1 sl1_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1p1 xp g1p1 vss vss sky130_fd_pr__nfet_01v8 w={w1_1} l=0.15 nf={nf1_1} ad={ad1_1} as={as1_1}
+ pd={pd1_1} ps={ps1_1}
* off branch, about the slice's cin on cc, held at vb1
* It keeps the capacitance at op/on the same at every setting, so the driver's tank stays tuned.
xdnp1 cp1 gdp1 dp1 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_1} l=0.5 nf={nsw_1} ad={adsw_1} as={assw_1} pd={pdsw_1} ps={pssw_1}
xrgdp1 gdp1 sl1_hv_b vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xcdp1 dp1 vss sky130_fd_pr__cap_mim_m3_1 w={cd_w1} l={cd_w1}
xrdp1 dp1 vb1 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l1}
* slice 2, on at pwr >= 2
xccp2 op cp2 sky130_fd_pr__cap_mim_m3_1 w={cc_w2} l={cc_w2}
xsnp2 cp2 gsp2 g1p2 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_2} l=0.5 nf={nsw_2} ad={adsw_2} as={assw_2} pd={pdsw_2} ps={pssw_2}
xrgsp2 gsp2 sl2_hv vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xrcsp2 g1p2 rp2 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l2}
xrsp2 rp2 sl2_hv vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfcp2 g1p2 fc_hv rp2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp2 g1p2 sl2_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1p2 xp g1p2 vss vss sky130_fd_pr__nfet_01v8 w={w1_2} l=0.15 nf={nf1_2} ad={ad1_2} as={as1_2}
+ pd={pd1_2} ps={ps1_2}
xdnp2 cp2 gdp2 dp2 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_2} l=0.5 nf={nsw_2} ad={adsw_2} as={assw_2} pd={pdsw_2} ps={pssw_2}
xrgdp2 gdp2 sl2_hv_b vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xcdp2 dp2 vss sky130_fd_pr__cap_mim_m3_1 w={cd_w2} l={cd_w2}
xrdp2 dp2 vb1 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l2}
* slice 3, on at pwr >= 3
xccp3 op cp3 sky130_fd_pr__cap_mim_m3_1 w={cc_w3} l={cc_w3}
xsnp3 cp3 gsp3 g1p3 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_3} l=0.5 nf={nsw_3} ad={adsw_3} as={assw_3} pd={pdsw_3} ps={pssw_3}
xrgsp3 gsp3 sl3_hv vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xrcsp3 g1p3 rp3 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l3}
xrsp3 rp3 sl3_hv vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfcp3 g1p3 fc_hv rp3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp3 g1p3 sl3_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1p3 xp g1p3 vss vss sky130_fd_pr__nfet_01v8 w={w1_3} l=0.15 nf={nf1_3} ad={ad1_3} as={as1_3}
+ pd={pd1_3} ps={ps1_3}
xdnp3 cp3 gdp3 dp3 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_3} l=0.5 nf={nsw_3} ad={adsw_3} as={assw_3} pd={pdsw_3} ps={pssw_3}
xrgdp3 gdp3 sl3_hv_b vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xcdp3 dp3 vss sky130_fd_pr__cap_mim_m3_1 w={cd_w3} l={cd_w3}
xrdp3 dp3 vb1 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l3}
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
* slice 0
xccn0 on cn0 sky130_fd_pr__cap_mim_m3_1 w={cc_w0} l={cc_w0}
xsnn0 cn0 gsn0 g1n0 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_0} l=0.5 nf={nsw_0} ad={adsw_0} as={assw_0} pd={pdsw_0} ps={pssw_0}
xrgsn0 gsn0 en_hv vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xrcsn0 g1n0 rn0 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l0}
xrsn0 rn0 en_hv vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfcn0 g1n0 fc_hv rn0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn0 g1n0 en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1n0 xn g1n0 vss vss sky130_fd_pr__nfet_01v8 w={w1_0} l=0.15 nf={nf1_0} ad={ad1_0} as={as1_0}
+ pd={pd1_0} ps={ps1_0}
* slice 1
xccn1 on cn1 sky130_fd_pr__cap_mim_m3_1 w={cc_w1} l={cc_w1}
xsnn1 cn1 gsn1 g1n1 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_1} l=0.5 nf={nsw_1} ad={adsw_1} as={assw_1} pd={pdsw_1} ps={pssw_1}
xrgsn1 gsn1 sl1_hv vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xrcsn1 g1n1 rn1 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l1}
xrsn1 rn1 sl1_hv vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfcn1 g1n1 fc_hv rn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn1 g1n1 sl1_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1n1 xn g1n1 vss vss sky130_fd_pr__nfet_01v8 w={w1_1} l=0.15 nf={nf1_1} ad={ad1_1} as={as1_1}
+ pd={pd1_1} ps={ps1_1}
xdnn1 cn1 gdn1 dn1 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_1} l=0.5 nf={nsw_1} ad={adsw_1} as={assw_1} pd={pdsw_1} ps={pssw_1}
xrgdn1 gdn1 sl1_hv_b vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xcdn1 dn1 vss sky130_fd_pr__cap_mim_m3_1 w={cd_w1} l={cd_w1}
xrdn1 dn1 vb1 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l1}
* slice 2
xccn2 on cn2 sky130_fd_pr__cap_mim_m3_1 w={cc_w2} l={cc_w2}
xsnn2 cn2 gsn2 g1n2 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_2} l=0.5 nf={nsw_2} ad={adsw_2} as={assw_2} pd={pdsw_2} ps={pssw_2}
xrgsn2 gsn2 sl2_hv vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xrcsn2 g1n2 rn2 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l2}
xrsn2 rn2 sl2_hv vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfcn2 g1n2 fc_hv rn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn2 g1n2 sl2_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1n2 xn g1n2 vss vss sky130_fd_pr__nfet_01v8 w={w1_2} l=0.15 nf={nf1_2} ad={ad1_2} as={as1_2}
+ pd={pd1_2} ps={ps1_2}
xdnn2 cn2 gdn2 dn2 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_2} l=0.5 nf={nsw_2} ad={adsw_2} as={assw_2} pd={pdsw_2} ps={pssw_2}
xrgdn2 gdn2 sl2_hv_b vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xcdn2 dn2 vss sky130_fd_pr__cap_mim_m3_1 w={cd_w2} l={cd_w2}
xrdn2 dn2 vb1 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l2}
* slice 3
xccn3 on cn3 sky130_fd_pr__cap_mim_m3_1 w={cc_w3} l={cc_w3}
xsnn3 cn3 gsn3 g1n3 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_3} l=0.5 nf={nsw_3} ad={adsw_3} as={assw_3} pd={pdsw_3} ps={pssw_3}
xrgsn3 gsn3 sl3_hv vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xrcsn3 g1n3 rn3 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l3}
xrsn3 rn3 sl3_hv vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfcn3 g1n3 fc_hv rn3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn3 g1n3 sl3_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1n3 xn g1n3 vss vss sky130_fd_pr__nfet_01v8 w={w1_3} l=0.15 nf={nf1_3} ad={ad1_3} as={as1_3}
+ pd={pd1_3} ps={ps1_3}
xdnn3 cn3 gdn3 dn3 vss sky130_fd_pr__nfet_g5v0d10v5 w={wsw_3} l=0.5 nf={nsw_3} ad={adsw_3} as={assw_3} pd={pdsw_3} ps={pssw_3}
xrgdn3 gdn3 sl3_hv_b vss sky130_fd_pr__res_high_po_0p35 l={rgsw_l}
xcdn3 dn3 vss sky130_fd_pr__cap_mim_m3_1 w={cd_w3} l={cd_w3}
xrdn3 dn3 vb1 vss sky130_fd_pr__res_high_po_1p41 l={rcs_l3}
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
* m2r, nf2r fingers of m2 at g2's copy, 1.5 x m1r's so that xr follows x at the low settings too
xm2r iref_core vg2c xr vss sky130_fd_pr__nfet_g5v0d10v5 w={w2r} l=0.5 nf={nf2r} ad={w2r*0.145} as={(nf2r/2+1)*(w2r/nf2r)*0.29}
+ pd={nf2r*(w2r/nf2r+0.29)} ps={(nf2r+2)*(w2r/nf2r+0.29)}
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

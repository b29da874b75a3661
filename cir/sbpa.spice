.subckt sbpa_rf rfin rfout vdd vdig vss iref bias_on fc drv_on sl1 sl2 sl3
+ op on opc onc dp dn dpc dnc vbf vb1 iref_core irefc vddc vssc
* Each pair op/opc, on/onc, dp/dpc, dn/dnc, vb1/vbf, iref_core/irefc, vdd/vddc and vss/vssc is one net, joined in
* sbpa. The pairs are ports so that benches can sense a block's current or open the replica loop without wiring
* the blocks again.
xls_bias bias_on en_hv en_hv_b vdig vdd vss sbpa_lvlshift
xls_fc fc fc_hv fc_hv_b vdig vdd vss sbpa_lvlshift
xls_drv drv_on drv_hv drv_hv_b vdig vdd vss sbpa_lvlshift
xls_sl1 sl1 sl1_hv sl1_hv_b vdig vdd vss sbpa_lvlshift
xls_sl2 sl2 sl2_hv sl2_hv_b vdig vdd vss sbpa_lvlshift
xls_sl3 sl3 sl3_hv sl3_hv_b vdig vdd vss sbpa_lvlshift
xinbal rfin inp inn vcm vss sbpa_inbal
xbias iref vcm vcasd iref_core en_hv en_hv_b drv_hv drv_hv_b vdd vss sbpa_bias
xdrv inp inn op on vcasd vdd vss sbpa_driver
* driver tank, l_drv
xlop vdd op sbpa_ind l={l_drv}
xlon vdd on sbpa_ind l={l_drv}
xcore opc onc dpc dnc irefc vbf vb1 en_hv en_hv_b fc_hv fc_hv_b sl1_hv sl1_hv_b sl2_hv sl2_hv_b sl3_hv sl3_hv_b
+ vddc vssc sbpa_core
* second-harmonic traps and their common-mode damper
xtrap dp dn vss sbpa_trap
xoutbal dp dn rfout vdd vss sbpa_outbal
* third-harmonic trap on the 50 ohm side
xtrap3 rfout vss sbpa_trap3
* estimate: rf routes, 100-200 um on metal 3-4
cwop op vss 20f
cwon on vss 20f
cwdp dp vss 40f
cwdn dn vss 40f
cwinp inp vss 15f
cwinn inn vss 15f
* estimate: bias routes, 300 um on metal 2
cwvcm vcm vss 30f
cwvcasd vcasd vss 30f
cwiref iref_core vss 30f
* estimate: level shifter outputs, 300 um on metal 2
cwen en_hv vss 30f
cwenb en_hv_b vss 30f
cwfc fc_hv vss 30f
cwfcb fc_hv_b vss 30f
cwdrv drv_hv vss 30f
cwdrvb drv_hv_b vss 30f
cwsl1 sl1_hv vss 30f
cwsl1b sl1_hv_b vss 30f
cwsl2 sl2_hv vss 30f
cwsl2b sl2_hv_b vss 30f
cwsl3 sl3_hv vss 30f
cwsl3b sl3_hv_b vss 30f
.ends sbpa_rf

.subckt sbpa rfin rfout vdd vdig vss iref en clk rst_n fccnt2 fccnt1 fccnt0 pwr1 pwr0
xseq clk rst_n en fccnt2 fccnt1 fccnt0 pwr1 pwr0 bias_on fc drv_on sl1 sl2 sl3 vdig vss sbpa_seq
xrf rfin rfout vdd vdig vss iref bias_on fc drv_on sl1 sl2 sl3 op on op on dp dn dp dn vb1 vb1 iref_core iref_core
+ vdd vss sbpa_rf
.ends sbpa

.subckt sbpa_rf rfin rfout vdd vdig vss iref bias_on fc drv_on
xls_bias bias_on en_hv en_hv_b vdig vdd vss sbpa_lvlshift
xls_fc fc fc_hv fc_hv_b vdig vdd vss sbpa_lvlshift
xls_drv drv_on drv_hv drv_hv_b vdig vdd vss sbpa_lvlshift
xinbal rfin inp inn vcm vss sbpa_inbal
xbias iref vcm vcasd iref_core en_hv en_hv_b drv_hv drv_hv_b vdd vss sbpa_bias
xdrv inp inn op on vcasd vdd vss sbpa_driver
* driver tank, l_drv
xlop vdd op sbpa_ind l={l_drv}
xlon vdd on sbpa_ind l={l_drv}
* replica loop closed, vbf to vb1
xcore op on dp dn iref_core vb1 vb1 en_hv en_hv_b fc_hv fc_hv_b vdd vss sbpa_core
xoutbal dp dn rfout vdd vss sbpa_outbal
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
.ends sbpa_rf

.subckt sbpa rfin rfout vdd vdig vss iref en clk rst_n fccnt2 fccnt1 fccnt0
xseq clk rst_n en fccnt2 fccnt1 fccnt0 bias_on fc drv_on vdig vss sbpa_seq
xrf rfin rfout vdd vdig vss iref bias_on fc drv_on sbpa_rf
.ends sbpa

* sbpa: 2.45 GHz differential class-AB PA with self-biased cascodes. The top level wires the blocks;
* it is not a leaf. Leaf blocks (one file each in cir/): sbpa_core, sbpa_driver, sbpa_bias,
* sbpa_lvlshift. Lumped models (cir/lumped.spice): sbpa_inbal, sbpa_outbal, sbpa_ind. Sizes: the
* .param lines of cir/sizing.spice. The sequencer sbpa_seq is synthesised from rtl/sbpa_seq.sv into
* kit cells (build/rtl/sbpa_seq.spice). Decks include sizing, lumped, this file and the sequencer.

* The driver's load inductance l_drv comes from cir/sizing.spice: it resonates, at 2.45 GHz, the drawn core's
* input at op/on (Cc and its wiring in series with M1's gate and its wiring) with the route and the driver's
* drain capacitance.

* ---------------------------------------------------------------------------------------------
* sbpa_rf: everything but the sequencer. bias_on, fc and drv_on are the sequencer's outputs at
* VDIG levels; three level shifters take them to VDD.
.subckt sbpa_rf rfin rfout vdd vdig vss iref bias_on fc drv_on
xls_bias bias_on en_hv en_hv_b vdig vdd vss sbpa_lvlshift
xls_fc fc fc_hv fc_hv_b vdig vdd vss sbpa_lvlshift
xls_drv drv_on drv_hv drv_hv_b vdig vdd vss sbpa_lvlshift
xinbal rfin inp inn vcm vss sbpa_inbal
xbias iref vcm vcasd iref_core en_hv en_hv_b drv_hv drv_hv_b vdd vss sbpa_bias
xdrv inp inn op on vcasd vdd vss sbpa_driver
* driver loads: lumped Q = 15 inductors that resonate the output stage's input (Cc in series with M1's gate)
xlop vdd op sbpa_ind l={l_drv}
xlon vdd on sbpa_ind l={l_drv}
* the replica loop closes here: the follower's output vbf is vb1
xcore op on dp dn iref_core vb1 vb1 en_hv en_hv_b fc_hv fc_hv_b vdd vss sbpa_core
xoutbal dp dn rfout vdd vss sbpa_outbal
* estimate: wire loads of the RF routes between the blocks (about 100-200 um on metal 3-4)
cwop op vss 20f
cwon on vss 20f
cwdp dp vss 40f
cwdn dn vss 40f
cwinp inp vss 15f
cwinn inn vss 15f
* estimate: wire loads of the bias routes from sbpa_bias to the driver and the core (about 300 um on metal 2)
cwvcm vcm vss 30f
cwvcasd vcasd vss 30f
cwiref iref_core vss 30f
* estimate: wire loads of the level shifters' outputs to the switch gates (about 300 um on metal 2)
cwen en_hv vss 30f
cwenb en_hv_b vss 30f
cwfc fc_hv vss 30f
cwfcb fc_hv_b vss 30f
cwdrv drv_hv vss 30f
cwdrvb drv_hv_b vss 30f
.ends sbpa_rf

* ---------------------------------------------------------------------------------------------
* sbpa: the IP with its pins.
.subckt sbpa rfin rfout vdd vdig vss iref en clk rst_n fccnt2 fccnt1 fccnt0
xseq clk rst_n en fccnt2 fccnt1 fccnt0 bias_on fc drv_on vdig vss sbpa_seq
xrf rfin rfout vdd vdig vss iref bias_on fc drv_on sbpa_rf
.ends sbpa

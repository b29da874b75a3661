* sbpa harmonic: the RF path in run at the rated +3 dBm, its output spectrum
.param vdd=3.3 vdig=1.8
* output-power setting, pwr = 3 full
.param setting=3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include drive.spice

* one primary half made longer by skew of lb_p in dp's feed, for the unbalanced case
.param skew=0
xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sl1 sl2 sl3 op on op on dp dn dpc dn vb1 vb1 iref_core iref_core
+ vdd 0 sbpa_rf
lskew dpc dp {skew*lb_p + 1e-15}
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
rload rfout 0 50
.include iref.spice
.include run_state.spice
* rated drive
vrf rfs 0 sin(0 {sqrt(0.4*pwr(10,0.3))} {f0})
rsrc rfs rfin 50

.save v(rfout)
.tran 2p 40n 0 13.6p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout)
.endc
.end

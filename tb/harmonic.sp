* sbpa harmonic: the RF path in run at +3 dBm
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include drive.spice

xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sbpa_rf
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
rload rfout 0 50
.include iref.spice
.include run_state.spice
* rated drive
vrf rfs 0 sin(0 {sqrt(0.4*pwr(10,0.3))} {f0})
rsrc rfs rfin 50

.save v(rfout)
.tran 2p 60n 0 5.1p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout)
.endc
.end

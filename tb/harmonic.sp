* sbpa harmonic: RF path in run at the rated +3 dBm drive; the post takes the fundamental and the
* second harmonic at the 50 ohm load over the last 16 periods and prints h2_dbc. The row runs it on
* fixed-seed mismatch samples, which unbalance the two sides.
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

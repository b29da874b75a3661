* sbpa compression: RF path in run (logic inputs static), one stepped-drive transient
* Levels and their timing: tb/drive.spice (shared with meas/post.py, which measures the last 16
* periods of each level). Prints p1db_dbm pae_pct gain_db (and the reference's linearity check,
* P1dB's drive, and the driver's and M1's gate amplitudes there) through the post.
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include drive.spice
.include stepped.spice
.include iref.spice

xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sbpa_rf
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
.include run_state.spice
* load
rload rfout 0 50

.save v(rfout) i(vvdd) i(vvdig) v(xdut.op) v(xdut.on) v(xdut.xcore.g1p)
.tran 2p {t_first+8*t_level+0.1n} 0 5.1p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) i(vvdd) i(vvdig) v(xdut.op) v(xdut.on) v(xdut.xcore.g1p)
.endc
.end

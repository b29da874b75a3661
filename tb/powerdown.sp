* sbpa powerdown: the whole circuit after reset, EN low, CLK running, no RF
.param vdd=3.3 vdig=1.8
* output-power setting, pwr = 3 full
.param setting=3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include ../build/rtl/sbpa_seq.spice
.include logic.spice

xdut rfin rfout vdd vdig 0 iref en clk rst_n fccnt2 fccnt1 fccnt0 pwr1 pwr0 sbpa
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
rload rfout 0 50
rsrc rfin 0 50
ven en_s 0 0
ren en_s en 50

* reference gated off in sleep, sensed at the pin
viref_ret iref_ret 0 3.3
iiref iref_ret iref_s 0
riref iref_ret iref_s 10meg
ciref iref_s 0 1p
vsiref iref_s iref 0

* currents in uA, to average
bivdd ivdd 0 v = -1e6 * i(vvdd)
bivdig ivdig 0 v = -1e6 * i(vvdig)
biref iiref 0 v = 1e6 * i(vsiref)
.save v(ivdd) v(ivdig) v(iiref) v(iref)
.tran 10p {5n+9*tclk} 0 50p
.meas tran vdd_ua avg v(ivdd) from={5n+tclk} to={5n+9*tclk}
.meas tran vdig_ua avg v(ivdig) from={5n+tclk} to={5n+9*tclk}
.meas tran iref_ua avg v(iiref) from={5n+tclk} to={5n+9*tclk}
.meas tran idd_ua param='vdd_ua + vdig_ua + iref_ua'
.meas tran viref_v max v(iref) from={5n+tclk} to={5n+9*tclk}
.end

* sbpa powerdown: the whole circuit after reset with EN low and CLK running at 64 MHz (the radio
* waits so, ready to launch EN); no RF. Prints idd_ua, the supply current from VDD and VDIG together
* averaged over 32 clock periods, and viref_v, the highest IREF pin voltage over that window (the pin
* stays at the input diode's Vgs in power-down, bounded and not floating).
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include ../build/rtl/sbpa_seq.spice
.include logic.spice

xdut rfin rfout vdd vdig 0 iref en clk rst_n fccnt2 fccnt1 fccnt0 sbpa
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
rload rfout 0 50
rsrc rfin 0 50
.include iref.spice
ven en_s 0 0
ren en_s en 50

* the supply current in uA as a node voltage, to average
bidd idd 0 v = -1e6 * (i(vvdd) + i(vvdig))
.save v(idd) v(iref)
.tran 10p {5n+40*tclk} 0 50p
.meas tran idd_ua avg v(idd) from={5n+8*tclk} to={5n+40*tclk}
.meas tran viref_v max v(iref) from={5n+8*tclk} to={5n+40*tclk}
.end

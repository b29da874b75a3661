* sbpa quiescent: the whole circuit woken by its sequencer (FCCNT = 2) into run, no RF. Prints
* pdc_mw, the supply power of VDD and VDIG together averaged over 8 clock periods well after wake.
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
.param t_en={5n+2*tclk+1n}
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdig})
ren en_s en 50

* the supply power in mW as a node voltage, to average
bpdc pdc 0 v = -1e3 * ({vdd} * i(vvdd) + {vdig} * i(vvdig))
.save v(pdc)
.tran 10p {5n+20*tclk} 0 50p
.meas tran pdc_mw avg v(pdc) from={5n+12*tclk} to={5n+20*tclk}
.end

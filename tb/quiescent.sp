* sbpa quiescent: the whole circuit woken by its sequencer into run, no RF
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
.param t_en={5n+tclk+1n}
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdig})
ren en_s en 50

* reference started at en
viref_ret iref_ret 0 3.3
iiref iref_ret iref pwl(0 0 {t_en} 0 {t_en+0.2n} 10u)
riref iref_ret iref 10meg
ciref iref 0 1p

* supply power in mW, two clocks from 93 ns after en
bpdc pdc 0 v = -1e3 * ({vdd} * i(vvdd) + {vdig} * i(vvdig))
.save v(pdc)
.tran 10p {5n+9*tclk} 0 50p
.meas tran pdc_mw avg v(pdc) from={5n+7*tclk} to={5n+9*tclk}
.end

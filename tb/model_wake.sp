* sbpa model: the RF path woken by the sequence the sequencer gives at FCCNT = 2, at the rated drive unless pin is set
.param vdd=3.3 vdig=1.8
* output-power setting, pwr = 3 full
.param setting=3
* available drive, dBm
.param pin=3
.param f0=2.45g
.param tclk=15.625n
* en 1 ns after a clk edge, so the first edge that sees it comes tclk - 1 ns later
.param t_en=2n
.param t_bias={t_en+tclk-1n}
.param t_run={t_bias+2*tclk}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice

xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sl1 sl2 sl3 op on op on dp dn dp dn vb1 vb1 iref_core iref_core
+ vdd 0 sbpa_rf
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
rload rfout 0 50

* reference started at en
viref_ret iref_ret 0 3.3
iiref iref_ret iref pwl(0 0 {t_en} 0 {t_en+0.2n} 10u)
riref iref_ret iref 10meg
ciref iref 0 1p

* bias_on, the fast charge and the held slices at the first edge, run two edges later
vbias_on bias_on_s 0 pwl(0 0 {t_bias} 0 {t_bias+0.2n} {vdig})
rbias_on bias_on_s bias_on 50
vfc fc_s 0 pwl(0 0 {t_bias} 0 {t_bias+0.2n} {vdig} {t_run} {vdig} {t_run+0.2n} 0)
rfc fc_s fc 50
vdrv_on drv_on_s 0 pwl(0 0 {t_run} 0 {t_run+0.2n} {vdig})
rdrv_on drv_on_s drv_on 50
vsl1 sl1_s 0 pwl(0 0 {t_bias} 0 {t_bias+0.2n} {setting >= 1 ? vdig : 0})
rsl1 sl1_s sl1 50
vsl2 sl2_s 0 pwl(0 0 {t_bias} 0 {t_bias+0.2n} {setting >= 2 ? vdig : 0})
rsl2 sl2_s sl2 50
vsl3 sl3_s 0 pwl(0 0 {t_bias} 0 {t_bias+0.2n} {setting >= 3 ? vdig : 0})
rsl3 sl3_s sl3 50

* drive from the start
vrf rfs 0 sin(0 {sqrt(0.4*pwr(10,pin/10))} {f0})
rsrc rfs rfin 50

* as long as the wake bench after en
.save v(rfout) v(op) v(on)
.tran 2p {t_en+170n} 0 13.6p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) v(op) v(on)
.endc
.end

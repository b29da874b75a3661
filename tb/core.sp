* sbpa_core alone: stepped drive through the driver's tank impedance, lumped output balun into 50 ohm
* Each side is driven by a source of rdrv in series, at VDD through the driver's tank inductor; the levels of
* tb/core_drive.spice are the differential source's available power, Vs^2 / (4 rdrv) with Vs each side's amplitude,
* so the envelope's r_avail is rdrv / 2.
.param vdd=3.3
.param rdrv=1k r_avail={rdrv/2}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include core_drive.spice

xcore op on dp dn iref_core vb1 vb1 en_hv en_hv_b fc_hv fc_hv_b vdd 0 sbpa_core
xbal dp dn rfout vdd 0 sbpa_outbal
* the route from the core to the balun, as the balun was tuned for
cwdp dp 0 40f
cwdn dn 0 40f
rload rfout 0 50
vvdd vdd 0 {vdd}

* iref_core from its own node, the bias block's typical current (1:36 to the four-finger replica)
viref nir 0 {vdd}
iiref nir iref_core 200u

* enables static at their run levels
ven en_s 0 {vdd}
ren en_s en_hv 50
venb enb_s 0 0
renb enb_s en_hv_b 50
vfc fc_s 0 0
rfc fc_s fc_hv 50
vfcb fcb_s 0 {vdd}
rfcb fcb_s fc_hv_b 50

* the driver's side: source, tank to its own supply, drain capacitance
.include envelope.spice
bsp sp 0 v = {vdd} + v(env)*sin(2*3.141592653589793*f0*time)
bsn sn 0 v = {vdd} - v(env)*sin(2*3.141592653589793*f0*time)
rsp sp op {rdrv}
rsn sn on {rdrv}
vtank vtank 0 {vdd}
xlop vtank op sbpa_ind l={l_drv}
xlon vtank on sbpa_ind l={l_drv}
* the driver's drain and the route to the core, as the tank l_drv was tuned for
cdp op 0 96f
cdn on 0 96f

.save v(rfout) i(vvdd) v(op) v(on) v(xcore.g1p)
.tran 2p {t_first+8*t_level+0.1n} 0 10.2p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) i(vvdd) v(op) v(on) v(xcore.g1p)
.endc
.end

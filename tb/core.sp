* sbpa_core alone, stepped drive through the driver's tank, output balun into 50 ohm
.param vdd=3.3
* available power of the differential source, so r_avail is rdrv / 2
.param rdrv=1k r_avail={rdrv/2}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice
.include core_drive.spice

* every slice on
xcore op on dp dn iref_core vb1 vb1 en_hv en_hv_b fc_hv fc_hv_b en_hv en_hv_b en_hv en_hv_b en_hv en_hv_b vdd 0
+ sbpa_core
xtrap dp dn 0 sbpa_trap
xbal dp dn rfout vdd 0 sbpa_outbal
* estimate: route to the balun, as tuned
cwdp dp 0 40f
cwdn dn 0 40f
rload rfout 0 50
vvdd vdd 0 {vdd}

* iref_core, 200 uA from its own node
viref nir 0 {vdd}
iiref nir iref_core 200u

* enables at run
ven en_s 0 {vdd}
ren en_s en_hv 50
venb enb_s 0 0
renb enb_s en_hv_b 50
vfc fc_s 0 0
rfc fc_s fc_hv 50
vfcb fcb_s 0 {vdd}
rfcb fcb_s fc_hv_b 50

* driver side
.include envelope.spice
bsp sp 0 v = {vdd} + v(env)*sin(2*3.141592653589793*f0*time)
bsn sn 0 v = {vdd} - v(env)*sin(2*3.141592653589793*f0*time)
rsp sp op {rdrv}
rsn sn on {rdrv}
vtank vtank 0 {vdd}
xlop vtank op sbpa_ind l={l_drv}
xlon vtank on sbpa_ind l={l_drv}
* estimate: driver drain and route, as tuned
cdp op 0 96f
cdn on 0 96f

.save v(rfout) i(vvdd) v(op) v(on) v(xcore.g1p0)
.tran 2p {t_first+8*t_level+0.1n} 0 13.6p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rfout) i(vvdd) v(op) v(on) v(xcore.g1p0)
.endc
.end

* sbpa stability: S-parameters of the RF path in run, 0.1-10 GHz
.param vdd=3.3 vdig=1.8
* output-power setting, pwr = 3 full
.param setting=3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sizing.spice
.include ../cir/lumped.spice
.include ../cir/sbpa.spice

xdut rfin rfout vdd vdig 0 iref bias_on fc drv_on sl1 sl2 sl3 op on op on dp dn dp dn vb1 vb1 iref_core iref_core
+ vdd 0 sbpa_rf
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
.include iref.spice
.include run_state.spice
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.sp dec 50 0.1g 10g
.control
run
* edwards-sinsky mu
let d = s_1_1 * s_2_2 - s_1_2 * s_2_1
let c11 = real(s_1_1) - j(imag(s_1_1))
let c22 = real(s_2_2) - j(imag(s_2_2))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - c11 * d) + mag(s_1_2 * s_2_1))
let mup = (1 - mag(s_2_2)^2) / (mag(s_1_1 - c22 * d) + mag(s_1_2 * s_2_1))
let mu_min = vecmin(real(mu))
let mu_prime_min = vecmin(real(mup))
print mu_min mu_prime_min

let freq = real(frequency)
let at_min = real(mu) eq mu_min
let mu_min_ghz = vecmax(freq * at_min) / 1e9
print mu_min_ghz

* band, 2.4-2.5 GHz, a point every 5 MHz
sp lin 21 2.4g 2.5g

* match and gain at the carrier, a point of the band's sweep
* A line between the wide sweep's nearest points, 2.40 and 2.51 GHz, read the gain 0.2-0.3 dB low.
let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
meas sp s11_db_2g45 find s11_db at=2.45e9
meas sp s21_db_2g45 find s21_db at=2.45e9

let d = s_1_1 * s_2_2 - s_1_2 * s_2_1
let c11 = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - c11 * d) + mag(s_1_2 * s_2_1))
let mu_band_min = vecmin(real(mu))
let at_band_min = real(mu) eq mu_band_min
let mu_band_min_ghz = vecmax(real(frequency) * at_band_min) / 1e9
print mu_band_min mu_band_min_ghz
.endc
.end

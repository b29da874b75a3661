* lvlshift -- one sbpa_lvlshift loaded by its switches; worst 50 % delay of both outputs, both edges
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sbpa_lvlshift.spice

* supplies: vdd from the corner, vdig from the corner's params (both swept 3.0/3.6 x 1.62/1.98)
vvdd  vdd  0 {vdd}
vvdig vdig 0 {vdig}

* logic input: a sequencer output modelled as a source at the vdig level, 50 ohm, 200 ps edges
vin ain 0 pulse(0 {vdig} 5n 200p 200p 20n 60n)
rin ain a 50

xdut a y yb vdig vdd 0 sbpa_lvlshift

* estimate: each output drives the gates of thick-oxide switches in sbpa_core and sbpa_bias,
* about 2 pF each (fast-charge transmission gates, Rb series pfets, bias switches)
cly  y  0 2p
clyb yb 0 2p

.control
tran 10p 45n
* a rises at 5 ns and falls at 25 ns; each delay runs from 50 % of a (vdig/2) to 50 % of the
* output (vdd/2), the levels read from the supplies themselves
let hdig = v(vdig)[0]/2
let hdd = v(vdd)[0]/2
meas tran d_ry trig v(a) val=$&hdig rise=1 targ v(y)  val=$&hdd rise=1 > /dev/null
meas tran d_rb trig v(a) val=$&hdig rise=1 targ v(yb) val=$&hdd fall=1 > /dev/null
meas tran d_fy trig v(a) val=$&hdig fall=1 targ v(y)  val=$&hdd fall=1 > /dev/null
meas tran d_fb trig v(a) val=$&hdig fall=1 targ v(yb) val=$&hdd rise=1 > /dev/null
* the one figure, the worst of the four (max(p, q) = (p + q + |p - q|)/2). An output that never
* flips leaves its measure undefined: then these lines are errors and nothing is printed.
let w1 = (d_ry + d_rb + abs(d_ry - d_rb))/2
let w2 = (d_fy + d_fb + abs(d_fy - d_fb))/2
let delay_ns = 1e9*(w1 + w2 + abs(w1 - w2))/2
print delay_ns
.endc
.end

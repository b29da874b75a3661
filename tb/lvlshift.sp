* sbpa lvlshift: one level shifter loaded by its switches
.param vdd=3.3 vdig=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/sbpa_lvlshift.spice

* supplies from the corner
vvdd  vdd  0 {vdd}
vvdig vdig 0 {vdig}

* sequencer output, 50 ohm, 200 ps edges
vin ain 0 pulse(0 {vdig} 5n 200p 200p 20n 60n)
rin ain a 50

xdut a y yb vdig vdd 0 sbpa_lvlshift

* estimate: switch gates, 2 pF an output
cly  y  0 2p
clyb yb 0 2p

.control
tran 10p 45n
* 50 % delays, levels from the supplies
let hdig = v(vdig)[0]/2
let hdd = v(vdd)[0]/2
meas tran d_ry trig v(a) val=$&hdig rise=1 targ v(y)  val=$&hdd rise=1 > /dev/null
meas tran d_rb trig v(a) val=$&hdig rise=1 targ v(yb) val=$&hdd fall=1 > /dev/null
meas tran d_fy trig v(a) val=$&hdig fall=1 targ v(y)  val=$&hdd fall=1 > /dev/null
meas tran d_fb trig v(a) val=$&hdig fall=1 targ v(yb) val=$&hdd rise=1 > /dev/null
* worst of the four
* An output that never flips leaves its measure undefined, so these lines fail and nothing is printed.
let w1 = (d_ry + d_rb + abs(d_ry - d_rb))/2
let w2 = (d_fy + d_fb + abs(d_fy - d_fb))/2
let delay_ns = 1e9*(w1 + w2 + abs(w1 - w2))/2
print delay_ns
.endc
.end

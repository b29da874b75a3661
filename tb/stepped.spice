* stepped rf source, 50 ohm
.param r_avail=50
.include envelope.spice
brf rfs 0 v = v(env)*sin(2*3.141592653589793*f0*time)
rsrc rfs rfin 50

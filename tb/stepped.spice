* The stepped-drive RF source of the compression and stress decks: 50 ohm, open-circuit amplitude v(env).
.param r_avail=50
.include envelope.spice
brf rfs 0 v = v(env)*sin(2*3.141592653589793*f0*time)
rsrc rfs rfin 50

* Drive schedule shared by the stepped-drive benches (compression, stress) and meas/post.py.
* Levels are available input power in dBm, the lowest first: pin0 is the small-signal reference,
* pin1 its linearity check (within 0.05 dB), then up to six levels to past 1 dB compression.
* Each level lasts t_level (60 periods); the last 16 periods of each are measured.
.param f0=2.45g t_first=20n t_level=24.4898n
.param pin0=-35 pin1=-30 pin2=-12 pin3=-7 pin4=-3 pin5=0 pin6=3 pin7=6
.param pin_stress=3

* Drive schedule shared by the stepped-drive benches (compression, stress) and meas/post.py.
* Levels are available input power in dBm, the lowest first: pin0 is the small-signal reference,
* pin1 its linearity check (within 0.05 dB), then up to six levels to past 1 dB compression.
* Each level lasts t_level (60 periods), the last 16 of them measured. The first level starts from the
* run state's operating point, so it needs no extra time (t_first). pin_stress is the stress bench's drive
* through power-down and wake, the top level.
.param f0=2.45g t_first=0 t_level=24.4898n
.param pin0=-35 pin1=-30 pin2=-10 pin3=-5 pin4=-2 pin5=1 pin6=4 pin7=8
.param pin_stress=8

* Drive schedule of the core bench (tb/core.sp) and of meas/post.py core, on the names of drive.spice.
* The drawn core alone, driven through its 1 kohm sources, compresses at +0.5 to +3.5 dBm of available
* drive over the corners, so its levels go 5 dB past drive.spice's and end over 9 dB past compression.
* pin0 is the small-signal reference and pin1 its linearity check; pin_stress, the top level, is held
* after the last one.
.param f0=2.45g t_first=0 t_level=24.4898n
.param pin0=-35 pin1=-30 pin2=-4 pin3=0 pin4=3 pin5=6 pin6=9 pin7=13
.param pin_stress=13

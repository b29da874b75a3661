* the model bench's step check: the small-signal reference and the rated +3 dBm
* The envelope takes eight levels, so the last six repeat the top one and the run stops after n_levels.
.param f0=2.45g periods=60 t_first=0 t_level={periods/f0}
.param pin0=-35 pin1=3 pin2=3 pin3=3 pin4=3 pin5=3 pin6=3 pin7=3
.param pin_stress=3 n_levels=2

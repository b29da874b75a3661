* step bench schedule at a lower setting: the small-signal reference, the rated +3 dBm level and +9 dBm for stress
* The envelope takes eight levels, so the last four repeat the top one and the run stops after n_levels.
.param f0=2.45g periods=60 t_first=0 t_level={periods/f0}
.param pin0=-35 pin1=-30 pin2=3 pin3=9 pin4=9 pin5=9 pin6=9 pin7=9
.param pin_stress=9 n_levels=4

* step bench schedule: the rated +3 dBm level, full's drive back-off down to -14 dBm, and +9 dBm for stress
.param f0=2.45g periods=60 t_first=0 t_level={periods/f0}
.param pin0=-35 pin1=-30 pin2=-14 pin3=-10 pin4=-6 pin5=-2 pin6=3 pin7=9
.param pin_stress=9 n_levels=8

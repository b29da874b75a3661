* stepped drive schedule, available power in dBm, 60 periods a level
.param f0=2.45g periods=60 t_first=0 t_level={periods/f0}
.param pin0=-35 pin1=-30 pin2=-10 pin3=-5 pin4=-2 pin5=1 pin6=4 pin7=9
.param pin_stress=9 n_levels=8

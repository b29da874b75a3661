* driver block schedule, drv_on at t_on inside the first level
.param f0=2.45g periods=60 t_on=0.5n t_first=10n t_level={periods/f0}
.param pin0=-35 pin1=-30 pin2=-12 pin3=-6 pin4=-1 pin5=4 pin6=9 pin7=14
.param pin_stress=14 n_levels=8

* stage block schedule at a lower setting: the small-signal reference and the interface swings around the rated drive
.param f0=2.45g periods=60 t_first=0 t_level={periods/f0} r_avail=900
.param pin0=-35 pin1=2 pin2=5 pin3=5 pin4=5 pin5=5 pin6=5 pin7=5
.param pin_stress=5 n_levels=3

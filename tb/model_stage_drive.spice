* stage block schedule, each level the available power of the injected current with r_avail across it
.param f0=2.45g periods=60 t_first=0 t_level={periods/f0} r_avail=900
.param pin0=-35 pin1=-30 pin2=-12 pin3=-6 pin4=-2 pin5=2 pin6=5 pin7=8
.param pin_stress=8 n_levels=8

* stage block schedule, each level the available power of the injected current with r_avail across it
.param f0=2.45g t_first=0 t_level=24.4898n r_avail=900
.param pin0=-35 pin1=-30 pin2=-12 pin3=-6 pin4=-3 pin5=0 pin6=2 pin7=4
.param pin_stress=4 n_levels=8

* stage block schedule, r_avail the driver's 900 ohm differential load
.param f0=2.45g t_first=0 t_level=24.4898n r_avail=900
.param pin0=-35 pin1=-30 pin2=-12 pin3=-6 pin4=-3 pin5=0 pin6=2 pin7=4
.param pin_stress=4

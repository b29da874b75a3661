* core bench schedule, past its compression by 3 dB or more at every corner (P1dB's drive +4 to +11 dBm)
.param f0=2.45g periods=60 t_first=0 t_level={periods/f0}
.param pin0=-35 pin1=-30 pin2=-2 pin3=3 pin4=7 pin5=10 pin6=13 pin7=16
.param pin_stress=16 n_levels=8

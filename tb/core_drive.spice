* core bench schedule, 9 dB past its compression at +0.5 to +3.5 dBm
.param f0=2.45g t_first=0 t_level=24.4898n
.param pin0=-35 pin1=-30 pin2=-4 pin3=0 pin4=3 pin5=6 pin6=9 pin7=13
.param pin_stress=13

* open-circuit amplitudes, pin = vs^2 / (8 r_avail)
.param vs0={sqrt(8e-3*r_avail*pwr(10,pin0/10))} vs1={sqrt(8e-3*r_avail*pwr(10,pin1/10))}
.param vs2={sqrt(8e-3*r_avail*pwr(10,pin2/10))} vs3={sqrt(8e-3*r_avail*pwr(10,pin3/10))}
.param vs4={sqrt(8e-3*r_avail*pwr(10,pin4/10))} vs5={sqrt(8e-3*r_avail*pwr(10,pin5/10))}
.param vs6={sqrt(8e-3*r_avail*pwr(10,pin6/10))} vs7={sqrt(8e-3*r_avail*pwr(10,pin7/10))}
.param vs_stress={sqrt(8e-3*r_avail*pwr(10,pin_stress/10))}
* level ends
.param tl1={t_first+t_level} tl2={t_first+2*t_level} tl3={t_first+3*t_level} tl4={t_first+4*t_level}
.param tl5={t_first+5*t_level} tl6={t_first+6*t_level} tl7={t_first+7*t_level} tl8={t_first+8*t_level}
venv env 0 pwl(0 {vs0} {tl1} {vs0} {tl1+10p} {vs1} {tl2} {vs1} {tl2+10p} {vs2} {tl3} {vs2} {tl3+10p} {vs3}
+ {tl4} {vs3} {tl4+10p} {vs4} {tl5} {vs4} {tl5+10p} {vs5} {tl6} {vs5} {tl6+10p} {vs6} {tl7} {vs6}
+ {tl7+10p} {vs7} {tl8} {vs7} {tl8+10p} {vs_stress})

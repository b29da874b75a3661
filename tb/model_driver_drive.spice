* Drive schedule of the driver block (tb/model_driver.sp), on the names of drive.spice. drv_on rises at
* t_on in the first level, which is long enough for the driver's bias to settle before its measured cycles.
.param f0=2.45g t_on=0.5n t_first=10n t_level=24.4898n
.param pin0=-35 pin1=-30 pin2=-12 pin3=-6 pin4=-3 pin5=0 pin6=3 pin7=6
.param pin_stress=6

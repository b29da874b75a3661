# step_m9, attempt 3: slices 40, 20, 32 and 52 with the off branches for the drawn gate wiring

Each side's M1 was split into 40, 20, 32 and 52 fingers, and each off slice's branch capacitor was raised
to 1.44 times the slice's input capacitance, so that the driver's tank stays tuned at every setting with
the drawn core's gate wiring (a branch of 1.2 times detuned the lower settings one way at ss and the other
at ff, which widened the spread). Extracted core, the step bench at the five corners in the CI run of
commit a7191a2.

The step at PWR = 0 read -9.64 dB (ss_hot) to -7.68 dB (tt), a spread of 1.96 dB that fills the 2 dB
window, so tt misses by 0.32 dB. Centring it would need slice 0 at about 38.5 fingers, and the spread
moves with the rest of the design: with slices of 40, 18, 32 and 54 and the third-harmonic trap, the step
bench gave -9.57 (ss_hot) to -7.78 dB (tt) at the five corners.

# step_pae, attempt 3: slices 40, 20, 32 and 52 with the off branches for the drawn gate wiring

The design of the CI run of commit a7191a2: slices of 40, 20, 32 and 52 fingers, off branches at 1.44
times the slice's input capacitance, extracted core, the step bench at the five corners.

The PAE difference read -1.36 points (ss_hot) to -0.29 points (ff_cold), the least of the three settings
at each corner. Overdriven at +3 dBm, a lower setting's few slices conduct over more than half a cycle,
so they lose the class-AB stage's efficiency, and the rated drive is still subtracted. With slices of 40,
18, 32 and 54 and the third-harmonic trap the step bench gave -1.38 (ss_hot) to -0.33 points (ff_cold).

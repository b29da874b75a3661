# step_pae, attempt 1: slice sets with a fixed driver tail

The step's PAE row compares each lower setting's PAE at the rated +3 dBm with full power's PAE at the
same output power, taken from full power's drive sweep. With slices of 36, 16, 32 and 60 and then of
40, 20, 32 and 52 fingers (estimated wiring and extracted core, the step bench at the five corners), the
difference was -1.6 to +0.3 points over the sets and corners, the least at each corner negative.

A lower setting at +3 dBm draws less DC than full power backed off to the same output, but it still takes
the rated 2 mW of drive, which is 10 to 15 % of its output at PWR = 0, and PAE subtracts that drive.

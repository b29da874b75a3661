# step_m9, attempt 1: slices 36, 16, 28 and 64, fixed driver tail

Each side's M1 was split into slices of 36, 16, 28 and 64 fingers of 144 (whole replica units), so that
PWR = 0 leaves slice 0's 36 fingers on, 25 % of full power's. The driver's tail stayed at its 30 units.
The core was the schematic with its wiring estimated from the earlier drawn core, and the step bench
(`signoff sim signoff/sbpa.toml step`) ran at the five corners.

The step at PWR = 0 read -10.55 to -7.68 dB over the corners against -9 +-1 dB, a spread of 2.9 dB. Full
power is 0.5 to 2.5 dB compressed at the rated +3 dBm, depending on the corner's gain, while PWR = 0 stays
linear, so the step follows full power's compression. No count of slice 0 fits a 2.9 dB spread into the
2 dB window.

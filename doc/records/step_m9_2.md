# step_m9, attempt 2: the driver's tail stepped with the setting

With the slices of attempt 1 (36, 16, 28 and 64 fingers), the driver's tail was stepped with the setting,
30, 27, 24 and 21 of its 30 units at PWR = 3, 2, 1 and 0, to lower the lower settings' drive instead of
relying on the slices alone. Schematic core with estimated wiring, the step bench at the five corners.

The step at PWR = 0 read -12.99 to -10.55 dB. A lower tail moves every corner alike, so the spread stayed
(2.4 dB), and the driver's op/on amplitude at the lower settings moved 2.1 to 2.6 dB off full power's,
outside the step_driver row (at most 1 dB). The tail was set back to fixed.

# step_pae, attempt 2: the driver's tail stepped with the setting

With slices of 36, 16, 28 and 64 fingers, the driver's tail was stepped with the setting (30, 27, 24 and 21
of its 30 units), to save the driver's current at the lower settings. Schematic core with estimated
wiring, the step bench at the five corners.

The PAE difference rose by only 0.2 to 0.3 points at each setting and stayed negative at the corners where
it had been, because the driver's current is a small part of the lower settings' DC. The driver's op/on
amplitude then moved 2.1 to 2.6 dB off full power's, outside the step_driver row, so the tail was set back
to fixed.

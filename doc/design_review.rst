Second review of the plan: cases that held
============================================

Two cases were raised by a second reading of the plan and the specification, before any
circuit was simulated. Both held for the plan; each is entered here in short, with what the
design does about it and the run that shows it. The project's review table (``doc/review.md``)
carries them as rows R2-1 and R2-2 beside the nine findings of the first review.

R2-1  The IREF pin had to be recharged at every wake
----------------------------------------------------

*Case.* The plan shunted IREF to VSS in power-down. At wake, only the radio's 10 uA could lift the
pin, its route and the mirror gates back to about one Vgs: with 1 pF on the pin that takes about 80
ns by the review's hand estimate, most of the 100 ns wake budget. The benches drove IREF from a
current source with no capacitance, so they could not show it.

*What the design does.* ``sbpa_bias`` keeps its IREF input diode (a thick nfet) conducting in
power-down and switches off only the mirrored branches; the pin stays at 0.89-0.97 V (``powerdown``,
schematic, every corner at 85 C) with no charge to restore. The 10 uA is the radio's reference
current, returned to its own node on the bench, and is not counted as supply current. Every bench's
IREF source now has 1 pF on the pin (``tb/iref.spice``).

*Run.* ``powerdown`` prints ``viref_v``, held by the project's row ``iref_pin`` between 0.5 and
1.5 V at every corner at 85 C; ``wake`` runs with the 1 pF pin (rows ``wake`` and ``startup``).

R2-2  Power-down current with the clock running
-----------------------------------------------

*Case.* The radio waits with EN low and CLK running at 64 MHz, since the wake budget counts on a
clock edge within 15.6 ns of EN. The sequencer's flops are cleared, but their clock pins and the
clock tree would still toggle: about 100 fF at 1.98 V and 64 MHz is 13 uA against the 5 uA row (the
review's hand estimate), while a bench with the clock stopped reads only leakage.

*What the design does.* The sequencer's flops are clocked through the kit's latch-based clock gate
(``sky130_fd_sc_hd__dlclkp_1``) enabled by EN, so with EN low only that cell's clock input toggles.

*Run.* ``powerdown`` runs the whole circuit with CLK at 64 MHz (50 ohm, 200 ps edges), EN low, after
reset, and averages the VDD and VDIG current over 32 clock periods (row ``powerdown``, 85 C).

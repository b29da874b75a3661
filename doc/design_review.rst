Design review table
===================

The plan was reviewed four times by readers who had no part in it: once before any circuit (findings
1 to 9), once more on the plan and specification (R2-1 and R2-2), once on the first whole circuit
(R3-1 to R3-8), once on the plan for the output-power step and the second-harmonic trap (R4-1 to
R4-5), and once on that design's spectral and band gaps and its step (R5-2 in part and R5-5 to R5-8; R5-1,
R5-3, R5-4, R5-9 and R5-2's driver budget concern ruggedness and later drawn blocks and are not built
yet). R6-1 was shown by a held-out run of the wake in linear operation. R7-1 came from a run of the gain at the crossing of fast devices, 3.0 V and 85 C. Each fault they could show is listed below with the case that fails, its severity, what
the design does about it, and the run or test that covers it. The figures of R4-1 to R4-5 are from the
CI run of 2026-12-22 on a clean clone of commit a7191a2 (``signoff run`` on both configurations, report
in ``build/signoff/``); the earlier rows keep those of the CI run of 2026-12-21 on commit 604cfc7, the
design they were written for, unless a row names another run. They are on the extracted sbpa_core with the other blocks as schematics, and "every
corner" means tt, ss_hot, ss_cold, ff_cold and ff_hot as the locked limits define them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - 1
     - The output cascode M2 is starved at the drain trough: 250 um of M2 with its gate at its trough
       passes a few mA, not the 63 mA peak, so P1dB falls to 3-10 dBm.
     - high
     - g2's DC comes from a replica (about 2.3 V), and the stack is sized by DC sweeps at the trough
       condition at ss_cold and ss_hot, 3.0 V: M2 is 1.38 mm and M1 0.50 mm a side.
     - ``make sizing-check`` (the sweeps, recorded in ``cir/sizing.spice``); rows ``p1db`` and
       ``core_p1db`` at every corner.
   * - 2
     - Thick nfet switches in g2's path cannot pass about 0.6 VDD, so g2 stops near 1.5 V.
     - high
     - The Rb switch is a pfet, the fast charge a transmission gate fed from a charge-only copy of the
       replica chain; the thick nfet only pulls g2 down in power-down.
     - ``wake`` prints g2 at the release against its final value (own row ``g2_release``, at most
       2 %) and against its target vg2c, every corner.
   * - 3
     - M1's drain-to-gate and gate oxide are overstressed past compression at ff, 3.6 V, and a bench
       watching v(x) alone passes it.
     - high
     - Input-device stress is max(Vds, Vdg) / 1.95 V; the driver's tail current caps M1's gate; Cb
       keeps k near 0.045.
     - ``stress`` prints every device's ratio and ``oxide_ratio`` (own row ``oxide``) at every
       corner; ``compression`` prints ``stress_ratio`` for the mismatch row.
   * - 4
     - IREF floats in power-down (10 uA into 10 Mohm).
     - medium
     - Replaced by R2-1 and then R3-1: the pin is held by a keeper near its run voltage.
     - ``powerdown`` prints ``viref_v`` (own row ``iref_pin``, 0.5-1.5 V) at every corner at 85 C.
   * - 5
     - Level shifters untested at VDD 3.6 V with VDIG 1.62 V, slow and cold.
     - medium
     - The shifter is sized at that case.
     - Own row ``lvlshift`` at VDD 3.0/3.6 V x VDIG 1.62/1.98 V at every corner; ``make crossings``
       also runs it slow and cold at 3.6 V.
   * - 6
     - The RF onset moves g2's cycle mean after the release, and a 2 % window on an RF node never
       closes.
     - medium
     - tau(Rb-Cb) is 15 ns on the schematic's capacitance (about 16 ns with the drawn g2 wiring);
       settling is judged on one-period running means.
     - ``wake``: row ``startup`` at every corner.
   * - 7
     - The driver's drive was budgeted in dB and does not close at ss_hot.
     - high
     - Budgeted in volts and amps; the driver's tail current, mirrored from IREF, sets its saturated
       swing.
     - ``compression`` prints the driver's and M1's gate amplitudes at P1dB; row ``p1db`` at ss_hot.
   * - 8
     - A gain reference at -20 dBm is not small-signal for a class-AB stage.
     - medium
     - Reference at -35 dBm, refused unless the next level agrees within 0.05 dB.
     - ``compression`` prints both reference gains; ``tests/test_meas.py`` holds an expanding curve
       and a large-signal reference that must be refused. The ``model`` bench's own whole-path search
       uses the same reference, and its model P1dB is read against its own -35 dBm gain (row
       ``model_p1db`` at every corner).
   * - 9
     - Three compression searches a corner as separate settles cost 10-120 min a corner.
     - medium
     - Each search is one stepped-drive transient, the model's block runs included. Superseded by
       R3-3.
     - See R3-3.
   * - R2-1
     - The IREF pin, shunted to VSS in power-down, needs about 80 ns to recharge at 10 uA with 1 pF.
     - medium
     - The pin is never discharged. First by a conducting input diode, now by the keeper of R3-1.
     - ``wake`` with 1 pF on the pin and the reference starting at EN: row ``wake`` at every corner.
   * - R2-2
     - With CLK running in power-down the sequencer's clock tree draws about 13 uA against 5 uA.
     - high
     - The flops are clocked through the kit's latch clock gate (sky130_fd_sc_hd__dlclkp_1) enabled
       by EN.
     - ``powerdown`` with CLK at 64 MHz, EN low, after reset: row ``powerdown`` at every corner at
       85 C. The ``flow`` bench times EN at the clock gate's input at the slow and fast corners
       (rows ``flow_setup`` and ``flow_hold``).
   * - R3-1
     - The power-down figure left out the IREF pin: the conducting input diode kept 10.2 uA flowing,
       10.9 uA in all at ff_hot 85 C. If the radio gates its reference instead, the pin needs about
       95 ns to recover.
     - high
     - The radio gates its reference and starts it at EN. In power-down a keeper of a few hundred nA
       from VDD (three 0.42/20 um thick pfets in series, off in run) feeds the input diode, so the pin
       rests a little under its run voltage (0.69-0.73 V at 85 C in the CI run) and the reference
       restores it before the bias turns on. A reference left running in sleep would put 10.2 uA into the pin; the datasheet must say
       so.
     - ``powerdown`` counts VDD, VDIG and IREF (row ``powerdown``, and ``iref_pin``) at every corner
       at 85 C; ``wake`` starts the reference at EN's edge (rows ``wake``, ``startup``, ``function``).
   * - R3-2
     - Cb as one 65 um MIM is clamped by the kit's generator to 30 um (1.8 pF for 8.6 pF), and the
       core's resistors had widths the generator does not draw.
     - high
     - Cb is five 29.1 um units a side, Cc one 29.5 um unit; every core resistor is a generator width
       model (res_high_po_0p69, 1p41, 5p73), with parallel units for Rgc and the charge chain and
       Rb:Rg = Rbc:Rgc = 9.00. The core is drawn and extracted.
     - ``make sizing-check``; sbpa_core's DRC and LVS in ``signoff/sbpa_core.toml``; every row of
       ``signoff/sbpa.toml`` on the extracted core.
   * - R3-3
     - A clean clone's ``.ci/run`` took 29 min 51 s on 8 cores; the wake bench about 1,500 s a corner.
     - high
     - Wake from 21.6 ns before EN to EN + 130 ns, power-down over 8 clocks, quiescent over 2 clocks
       after the wake settles, 40 points a period on every RF transient, a single stress pass, and the
       extracted core's fingers merged (43 devices where Magic writes 673). The model bench is seven
       stepped transients a corner, the sequencer's flow a 44-cell block. ``.ci/run`` prints its
       elapsed time.
     - The CI run's own report and its printed elapsed time (README).
   * - R3-4
     - The replica mirror loop had no stability evidence, and the ``stability`` figure is the passive
       balun's 1/\|S22\| at 10 GHz.
     - medium
     - The core's follower output (vbf) and the bias node it drives (vb1) are separate ports joined
       at the top level, so the loop can be broken without moving its DC point.
     - ``loop`` (Tian's probe at vbf-vb1), own row ``loop_pm`` (phase margin at least 45 degrees) at
       every corner; ``stability`` also prints mu's in-band minimum and both frequencies.
   * - R3-5
     - Crossings that the five corners skip (ff, 85 C, 3.0 V with low resistors gave 16.0 dB of gain)
       were not run.
     - medium
     - Run once outside CI on each block's shortest benches (compression, stress, stability, loop,
       iq, lvlshift, powerdown). The first run missed the stress row at ff and ss, -40 C, 3.6 V with
       high resistors and capacitors (1.09 and 1.02 at +8 dBm); the driver's tail current was lowered
       (``doc/failures.md``) and every row was then met at the four crossings, the least gain 15.3 dB at
       ff, 85 C, 3.0 V.
     - ``make crossings`` and its table, ``doc/crossings.md``.
   * - R3-6
     - The baluns' tuning capacitors were ideal.
     - low
     - Kit MIM capacitors, the differential ones as two in series with their bottom plates joined at
       a midpoint held through about 21 kohm.
     - ``compression`` and ``stability`` at every corner.
   * - R3-7
     - ``meas/post.py`` took VDIG = 1.8 V when ``SIGNOFF_VDIG`` was missing.
     - low
     - A missing supply variable fails the post.
     - ``tests/test_meas.py`` with each variable unset.
   * - R3-8
     - Docs that the files contradicted (a bench file that does not exist, g2's capacitance, the Rcs
       time constant, g2 at release, "a bench for every row").
     - low
     - The netlist headers that carried them are gone. The datasheet's design section states the
       current figures (g2 carries about 9.6 pF, Rcs(Cc + Cin) is 7.2 ns, g2 is within 0.34 % at the
       release), and names a bench for each row, the model and logic rows included.
     - Reading of the datasheet and the netlists.
   * - R4-1
     - Off slices with their gates held at VSS load op/on with their whole Cc instead of Cc in series
       with Cin: 0.36-0.82 pF more a side at the lower settings, the driver's tank detunes to
       1.68-2.00 GHz and the gate swing falls a further 6-12 dB.
     - high
     - Each slice's Cc reaches its gate through a series nfet switch; an off slice opens it, holds its
       gate at VSS behind it, and ends its Cc in an off branch (an nfet to a MIM of 1.44 times the
       slice's Cin, held at vb1), so op/on see about the same capacitance at every setting. The
       switch's gate is fed through 20 kohm so it follows the channel (``doc/failures.md``).
     - Own rows ``step_driver`` (the driver's amplitude at +3 dBm and its small-signal gain at each
       lower setting against full, largest deviation 0.55 dB, at most 1 dB) and ``s11`` (-15.7 or lower dB at
       2.45 GHz over the four settings, at most -10 dB) at every corner.
   * - R4-2
     - Full power is about 2 dB compressed at +3 dBm at tt and barely at ff_hot, so fixed slice
       fractions give a step whose corner spread (1.5-2 dB) fills the 2 dB window.
     - high
     - Slice fractions from step runs at the five corners; seven sets and a driver tail stepped with
       the setting were tried (``doc/failures.md``). Full power's compression at +3 dBm follows the gain
       (16-21 dB over the corners) while the lower settings stay nearly linear, and a stepped tail moves
       every corner alike. Off branches sized for the drawn gate wiring narrowed the spread to 1.2, 1.7
       and 2.0 dB for the -3, -6 and -9 dB settings. The window is not widened; two step rows stay open
       with their best figures.
     - Own rows ``step_m3`` (-2.13 to -3.37 dB, met), ``step_m6`` (-4.96 to -6.62 dB) and ``step_m9``
       (-7.68 to -9.64 dB) at every corner; the last two open in ``signoff/pending``.
   * - R4-3
     - A trap large enough to be absorbed by the balun resonates with the drain's common-mode
       inductance at the MIM's low corner and raises H2 by 8-13 dB; without a trap H2 is about
       -25 dBm against -30 dBm.
     - high
     - A 1.5 nH trap (Q 15 at 4.9 GHz) with a 0.70 pF MIM from each drain to VSS, and the output
       balun retuned with it (efficiency 0.794 against 0.847). Above 2f0 the traps resonated with the
       drains near 4f0 and lifted the drain's peak (cascode stress 1.01 at ff_cold, +8 dBm, schematic
       with estimated wiring); a common-mode damper (0.5 pF from each drain to a midpoint, 20 ohm to
       VSS) took it to 0.90.
     - Own row ``h2`` (-45.4 or lower dBm under 8 mismatch samples at every corner, at most -30 dBm);
       ``h2_unbalanced`` (printed, -44.8 dBm with one primary half 5 % longer); ``make notrap``
       (``doc/harmonics.md``); ``compression`` and ``stability`` at every corner.
   * - R4-4
     - Stress 3 dB past compression at every setting needs drives the schedule does not reach, and
       fifteen more stress runs with their wake segments push CI past its budget.
     - medium
     - The absolute maximum input is +9 dBm, at least 3 dB past full power's compression at every
       corner (its drive is at most +5.3 dBm, at ff_hot). One compression run a setting and corner carries the
       +3 dBm level, PAE, the step and the stress of both stages up to +9 dBm; the loop runs every
       setting in one deck.
     - Own rows ``step_stress`` (0.93 at most) and ``step_oxide`` (0.91 at most), each at most 1.0 at every
       corner; the CI run's printed time in the README.
   * - R4-5
     - An off slice's Rcs from vb1 to its grounded gate draws about 171 uA a side at PWR = 0 against
       the follower's 50 uA, leaving iref_core too little headroom at ss_cold.
     - medium
     - Each slice's Rcs reaches vb1 through its own small nfet switch, open when the slice is off,
       so an off slice draws nothing from vb1.
     - Own rows ``iq_setting`` (each side's Iq within 10.1 % of the replica's times the slices on,
       every setting and corner, at most 15 %) and ``loop_pm`` (56.3 or more degrees at the worst setting and
       corner, at least 45).
   * - R5-2
     - The rows at 2.45 GHz say nothing of the band's edges: at 2.4835 GHz, ss_hot, P1dB is 15.90 dBm
       and gain 15.13 dB, so a driver drawn later with 0.95 dB of extraction loss at 2.45 GHz would
       leave about 14.5 dBm there.
     - high
     - Band rows now, from the compression bench with ``f0`` as a row parameter and each level's
       length derived from it (60 periods). The driver's extraction budget belongs to its drawing,
       which is not built yet.
     - Own rows ``band_p1db``, ``band_pae`` and ``band_gain`` at 2.400 and 2.4835 GHz at ss_hot and
       ``band_gain_low`` at 2.400 GHz at ff_hot (least P1dB 15.55 dBm, PAE 20.7 % and gain 14.66 dB at 2.4835 GHz, ss_hot; gain 14.95 dB at 2.400 GHz, ff_hot, CI run of commit 31b95d3). ``make crossings``
       (``doc/crossings.md``, extracted core, nominal devices) ran the band rows at the crossings: the ff_hot_lv crossing (3.0 V, 85 C, resistors
       and capacitors low) gives 13.55 dB at 2.400 GHz, under 14, and stays open in ``signoff/pending``.
   * - R5-5
     - H3 into 50 ohm at +3 dBm is -23.0 to -19.9 dBc (+0.6 dBm) at ss_cold. A 3f0 trap sized at the
       typical MIM detunes to 6.96 or 7.80 GHz at the capacitor corners and does little at the slow
       corners, and a trap inductor taken from ``sbpa_ind`` has Q 45 at 7.35 GHz and reads too deep.
     - medium-high
     - A shunt series L-C from RFOUT to VSS, 0.45 nH (its resistance set for Q 15 at 7.35 GHz) with a
       0.98 pF MIM, its notch at 3f0 with the MIM halfway from typical to its cap-high corner. The balun's
       windings stay as tuned without it, and the trap takes most of the secondary's capacitor.
       Tuned at the cap-high corner, the fast corners sat 12 % over the notch (H3 -9.1 dBm at ff_cold);
       retuned windings cost 0.24 dB of P1dB at ss_hot (``doc/failures.md``).
     - Own row ``h3`` (-12.2 dBm or lower under 8 mismatch samples at every corner, at most -10 dBm) on
       the ``h2`` row's runs; ``p1db`` and ``pae`` at ss_hot against the circuit without the trap
       (0.17 dB and 0.95 point, at most 0.2 and 1), ``make notrap`` (``doc/harmonics.md``); CI run of
       commit 31b95d3 and ``make notrap`` on it.
   * - R5-6
     - The output-power step follows full power's compression, which is largest between the corners:
       at 0 C and 3.45 V (tt) the three steps read -1.8, -4.6 and -7.3 dB, all outside their windows.
     - high
     - Slices in whole fingers (40, 18, 32 and 54 of 144), so that the -6 dB setting fits its window at
       every corner; the -9 dB step and the step's PAE are out of reach with three recorded attempts
       each. The step bench runs at the crossings and at that typical point too, and the datasheet's
       step table states the step's range over the corners and the crossings.
     - Own rows ``step_m3``, ``step_m6`` (met at every corner), ``step_m9`` and ``step_pae``
       (``out_of_reach``, in ``signoff/pending``); ``make crossings`` (``doc/crossings.md``). Over the
       corners and the crossings the steps span -2.13 to -3.54, -5.01 to -6.89 and -7.44 to -9.58 dB (CI run
       of commit 31b95d3 and ``make crossings`` on it). The -6 dB step holds its window everywhere, by
       0.01 dB at ff_rc_high (-5.01 dB).
   * - R5-7
     - Each side's Iq at the lowest setting under mismatch is the replica's 4 fingers against slice
       0's 40, and its error is wider than at full power; the mismatch row ran at full power only.
     - medium
     - The mismatch row runs at every setting. It misses at the two lowest settings, where M2, which is
       not sliced, runs at a lower density than the replica's and M1's drain sits higher, so the error
       carries an offset besides the wider spread. With slices of 40, 18, 32 and 54 fingers and M2r at 6
       fingers, 1.5 times M1r's, so that xr sits nearer x at the low settings, the row is met. An M2r trim
       that joins M2r while a slice is off (22, 12, 8 and 4 fingers at PWR = 0 to 3) brought the schematic
       to 10.8 % at PWR = 0; it is not drawn.
     - Own row ``iq_mismatch`` at every setting, 8 samples each (worst 13.59 % at PWR = 0, 10.39, 8.88
       and 6.64 % at PWR = 1, 2 and 3, tt, CI run of commit 31b95d3).
   * - R5-8
     - H2 depends on the output balun's symmetry: with one primary half 10 % longer, H2 reaches about
       -27.5 dBm at ss_cold against -30. The balun is the integrator's.
     - medium
     - The datasheet states the balance of the primary halves that keeps H2 at or under -30 dBm at
       every corner (the halves within 5 % of each other; at 7 % ss_cold reads -30.6 dBm before mismatch).
     - Printed row ``h2_unbalanced`` at ss_cold, the worst corner of ``make notrap``'s unbalanced runs,
       with one half 5 and 10 % longer (-33.9 and -27.2 dBm in ``doc/harmonics.md``).
   * - R6-1
     - At -20 dBm the wake read 118.0 ns at ss_hot: M1's gates charged from 0 V through Rcs alone,
       hidden at +3 dBm.
     - high
     - A fast-charge switch around each slice's Rcs.
     - Own row ``wake_linear`` (-20 dBm, every corner): 60.0 to 78.4 ns.
   * - R7-1
     - Gain at 2.45 GHz at ff, 3.0 V, 85 C fell 0.26 dB with the fast charge and M2r's 6 fingers
       (14.09 dB, AC).
     - low
     - Driver tank back at 4.19 nH.
     - Own row ``gain_lv``: 14.36 dB.

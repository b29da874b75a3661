# sbpa review table

The findings of the design review of the plan (nine, before any circuit) and of the second review
(two cases, `doc/design_review.rst`), each with the run that shows it closed, or what is still open.
Figures are schematic, from `signoff run signoff/sbpa.toml` on 2026-12-21 (the run of the README's
results table) unless a row names another run; "every corner" means tt, ss_hot, ss_cold, ff_cold and
ff_hot as the locked limits define them.

| # | finding | run that shows it closed | status |
|---|---|---|---|
| 1 | The output cascode M2 is starved at the drain trough: 250 um of M2 with its gate at its trough passes a few mA, not Ipeak. | `make sizing-check` runs `design/sizing.py`: DC sweeps of the M1-M2 stack at the trough condition (g2 at its DC minus k V1, M1's gate at 1.4 V) at ss_cold and ss_hot, 3.0 V, recorded in `cir/sizing.spice`'s header (Vknee 0.60 / 0.78 V, Jpeak of M2 63 / 52 uA/um); M2 is 1.38 mm, M1 0.50 mm. `compression` at ss_cold: P1dB 19.6 dBm, and at ss_hot 17.6 dBm. | closed |
| 2 | Thick nfet switches in g2's path cannot pass ~0.6 VDD. | `cir/sbpa_core.spice`: the Rb series switch is a pfet on en_hv_b, the fast charge a transmission gate on fc_hv/fc_hv_b (tied to a charge-only copy of the replica chain), the thick nfet only a power-down pull-down. `wake` prints g2 at the fast charge's release against its final value, and g2 in run against its target (the replica's copy vg2c): at ss_cold 0.003 % at release and 0.13 % against target; at every corner at most 0.32 % at release (own row `g2_release`, <= 2 %) and 0.36 % against target. | closed |
| 3 | M1's drain-to-gate and gate oxide overstress past compression; a bench watching v(x) alone passes it. | `stress` (two passes: the stress phase at max(P1dB's drive + 3 dB, +3 dBm), then power-down, wake, run and enable falling) prints each device's ratio: M1 max(Vds, Vdg) / 1.95 V 0.86 at ff_cold and 0.91 at ff_hot, cascode gate-drain / 5.0 V 0.88 / 0.86, driver devices <= 0.74; `oxide_ratio` (|Vgs| / 1.95 V of every thin device, own row `oxide`) 0.75 at ff_cold and 0.74 at ff_hot, 0.89 at worst (ss_cold). The driver's tail current caps M1's gate amplitude (0.65 V at ff_hot at P1dB). | closed (stress within 1.0 at every corner; 0.91 at ff_hot is over the 0.9 design target) |
| 4 | IREF floats in power-down. | Replaced by the second review's case R2-1: the IREF input diode stays conducting, so the pin is held at one Vgs. `powerdown` prints `viref_v` at every corner at 85 C: 0.89-0.97 V (own row `iref_pin`, 0.5-1.5 V), and the supply current at every corner at 85 C: at most 0.64 uA. The bench's IREF source returns to its own node with 10 Mohm and 1 pF. | closed |
| 5 | Level shifters untested at high VDD with low VDIG. | Own row `lvlshift`: one shifter loaded by 2 pF (estimate) on each output, VDD 3.0/3.6 x VDIG 1.62/1.98 at every corner, 20 cases: all flip both ways, worst 3.00 ns (ss_hot, 3.0 V / 1.62 V), 2.16 ns at ss_cold 3.6 V / 1.62 V. | closed |
| 6 | RF onset moves g2 after release; a 2 % window on an RF node never closes. | tau(Rb-Cb) = 15 ns (`cir/sizing.spice`); `wake` judges every bias node on one-period running means: start-up (`bias_settle_ns`) 55-64 ns at every corner, the slowest node M1's gate or g2; g2's running mean is plotted in `doc/wake_tt.png` (tt). | closed (row `startup` met at every corner) |
| 7 | The driver's drive was budgeted in dB and does not close. | `compression` prints the driver's differential output and M1's gate amplitude at P1dB: ss_hot 1.46 V / 0.54 V. The driver's tail current, from the reference, sets its saturated swing; P1dB at ss_hot is 17.6 dBm. | closed |
| 8 | A -20 dBm gain reference is not small-signal. | `compression` takes the reference at -35 dBm and prints both reference gains (tt 20.587 / 20.584 dB at -35 / -30 dBm); `meas/rf.py` refuses a reference whose next level differs by more than 0.05 dB (`tests/test_meas.py`: `test_compression_refuses_a_large_signal_reference`, and `test_compression_after_expansion` on an expanding curve). | closed |
| 9 | CI time. | Each compression search is one stepped-drive transient (8 levels of 60 periods, 5.1 ps maximum step); bench times at tt in the README (the longest, wake, 36 s on one core); the whole `signoff run` 40-56 s on 8 cores (42 s in the last `.ci/run` on a clean clone, 54 s in all). | closed |
| R2-1 | The IREF pin must be recharged at each wake, and the bench gave it no capacitance. | See `doc/design_review.rst`. `powerdown`: `viref_v` 0.89-0.97 V (row `iref_pin`); `wake` with 1 pF on the pin: EN to output within 0.5 dB 52-54 ns at every corner. | closed |
| R2-2 | Power-down current was measured with CLK stopped; the wake budget needs CLK running. | See `doc/design_review.rst`. The sequencer's clock is gated by EN (kit cell sky130_fd_sc_hd__dlclkp_1); `powerdown` runs with CLK at 64 MHz: at most 0.64 uA at 85 C (ff, 3.6 V, VDIG 1.98 V). | closed |

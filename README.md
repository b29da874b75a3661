# sbpa: 2.45 GHz differential class-AB power amplifier on SKY130

sbpa is hard IP for the transmitter of a duty-cycled 2.4 GHz sensor radio: a two-stage differential
power amplifier on SKY130 (sky130A) that delivers at least 15 dBm at 1 dB compression into 50 ohm from a
3.0-3.6 V supply over -40 to 85 C. A class-A cascode driver feeds a class-AB output stage whose
thick-oxide cascodes are self-biased: each cascode gate follows its own drain through an Rb-Cb network,
which shares the drain swing between the cascode and the input device. While the PA wakes, a fast-charge
switch ties each cascode gate to a replica's copy of its DC level and another each input device's gate to
its bias, and a small synthesised sequencer orders the wake from EN: bias and fast charge for FCCNT clock cycles, then release and driver on. An
output-power step PWR[1:0] turns off slices of each side's input device (full power, and about 3, 6 and
9 dB under it). A series L-C trap at 4.90 GHz from each drain holds down the second harmonic, and one
at 7.35 GHz from RFOUT the third.

The circuit is hand-written SPICE on the kit's devices; the baluns and inductors (the traps' too) are
lumped models with a Q of 15, outside the drawn core. The output stage, sbpa_core, is drawn in Magic from the kit's
generators and its extracted netlist runs in every whole-circuit row. The driver, the bias block, the
level shifters and the sequencer (synthesised to sky130_fd_sc_hd cells and simulated at transistor
level) are schematics.

## Block diagram

```
            VDD (3.0-3.6 V)                          VDD -- centre tap
  RFIN -+  +------------+  inp +------------+  op  +----------------------+ dp +-------------+
 50 ohm +--| sbpa_inbal |------| sbpa_driver|--Cc--| sbpa_core            |-+--| sbpa_outbal |-- RFOUT, sbpa_trap3:
 source    | L-model Q15|------| class A,   |--Cc--| 2x CS + cascode (AB) |-+--| L-model Q15 |   L-C at 7.35 GHz
           +-----+------+  inn | tail, L    |  on  | M1 in four slices    | dn +-------------+
                 | vcm         | loads      |      | Rb-Cb, FC switches   |  |
           +-----+-------------+-+----------+      | replica mirror       | sbpa_trap: L-C at 4.90 GHz
 IREF -----| sbpa_bias (IREF in, |  vcasd          +--+------+------+-----+ from each drain, damper
 10 uA in  | driver bias, core   |---------------------+------+------+ iref_core
           | reference, switched)|           en_hv(_b) fc_hv(_b) sl1-3_hv(_b)
           +----------+----------+         +------------+------+------------+
                      | drv_hv(_b)         | sbpa_lvlshift x6, 1.8 V -> VDD  |
                      +--------------------+ (bias_on, fc, drv_on, sl1-sl3)  |
                                           +---------------+-----------------+
  CLK 64 MHz, RST_N, EN, FCCNT[2:0], PWR[1:0] --> sbpa_seq (SystemVerilog -> sky130_fd_sc_hd cells,
                                                  VDIG 1.8 V, clock gated by EN)
```

## Results

Every figure below is from the CI run of 2026-12-23: `.ci/run` on a clean clone of commit 31b95d3 with an
empty HOME on this machine (8 cores), which ran `signoff run` on `signoff/sbpa.toml` and
`signoff/sbpa_core.toml` (reports in `build/signoff/sbpa/` and `build/signoff/sbpa_core/`, per-corner
values in their `spec/values.csv`). `signoff/sbpa_core.toml` ended in **SIGNOFF PASS**.
`signoff/sbpa.toml` ended in **SIGNOFF OPEN** with 45 of 47 spec items met: open are the -9 dB step and the
step's PAE, out of reach with their records (`doc/records/`) and listed in `signoff/pending` with their best
figures. The clone had no `shared/` beside it, so its lock check read not applicable. The circuit's
figures are **extracted** for sbpa_core (Magic's extraction with its parallel fingers merged, `make
extract`) and **schematic** for the other blocks, with lumped baluns, inductors and traps. The model's
figures are **model**, each from its own fit at that corner, against the extracted circuit. Full power
(PWR = 3) and the rated +3 dBm drive unless a row names a setting or a drive. A later clean clone of commit
2cd4dc1, which after 31b95d3 changes the documents and the model's typical defaults, printed every value
of both configurations' `spec/values.csv` the same, in 10 min 41 s.

| row (limit) | tt 3.3 V 27 C | ss_hot 3.0 V 85 C | ss_cold 3.0 V -40 C | ff_cold 3.6 V -40 C | ff_hot 3.6 V 85 C |
|---|---|---|---|---|---|
| P1dB, dBm (>= 15) | 20.02 | 16.13 | 19.51 | 20.92 | 20.37 |
| PAE at P1dB, % (>= 20) | 38.9 | 23.2 | 38.4 | 39.4 | 35.9 |
| small-signal gain, dB (>= 14) | 18.90 | 15.45 | 19.16 | 20.38 | 15.80 |
| small-signal gain at 3.0 V, dB (>= 14, own row at ff_hot: ff, 3.0 V, 85 C, RC low) | | | | | 14.36 |
| band edges, 2.400 / 2.4835 GHz: P1dB, dBm; PAE, %; gain, dB (>= 15, 20, 14, own rows) | | 16.71 / 15.55; 26.0 / 20.7; 16.36 / 14.66 | | | gain at 2.400 GHz 14.95 |
| stress ratio, +9 dBm in (3 dB or more past compression), power-down and wake (<= 1.0) | 0.83 | 0.70 | 0.73 | 0.90 | 0.91 |
| oxide ratio, input devices' \|Vgs\| / 1.95 V (<= 1.0, own row) | 0.85 | 0.77 | 0.84 | 0.87 | 0.80 |
| EN to output within 0.5 dB, ns (<= 100) | 54.3 | 60.0 | 53.1 | 53.5 | 58.8 |
| EN to output within 0.5 dB at -20 dBm in, linear operation, ns (<= 100, own row) | 64.9 | 78.4 | 62.0 | 60.0 | 67.3 |
| EN to output within 0.5 dB at PWR = 0, ns (<= 100, own row, slowest corner) | | 60.0 | | | |
| self-bias start-up, every bias node within 2 %, ns (<= 100) | 64.6 | 68.9 | 61.2 | 61.6 | 65.8 |
| g2 at the fast charge's release, off its final value, % (<= 2, own row) | 0.36 | 0.18 | 0.23 | 0.47 | 0.49 |
| whole circuit woken by its sequencer, +3 dBm in: Pout, dBm (>= 15) | 20.48 | 17.02 | 20.22 | 21.58 | 18.90 |
| power-down current at 85 C, VDD + VDIG + IREF, CLK running, sequencer cells without junction or wiring capacitance, which leaves out part of the running clock's current, uA (<= 5) | 1.19 | 0.98 | 0.98 | 1.53 | 1.53 |
| IREF pin in power-down at 85 C, V (0.5-1.5, own row) | 0.71 | 0.73 | 0.73 | 0.69 | 0.69 |
| quiescent power, mW (<= 120, tt only) | 83.2 | | | | |
| stability, least mu 0.1-10 GHz (>= 1.0) | 1.039 | 1.039 | 1.039 | 1.038 | 1.039 |
| replica loop phase margin, worst setting, degrees (>= 45, own row) | 56.5 | 58.5 | 53.9 | 53.5 | 60.0 |
| each side's Iq against the slices on x 36 x the replica's, worst setting, % (<= 15, own row) | 7.1 | 7.3 | 7.3 | 6.3 | 8.0 |
| each side's Iq at full power, mA (6.09-8.23, own row) | 7.31 | 7.21 | 7.08 | 7.32 | 7.56 |
| S11 at 2.45 GHz, worst setting, dB (<= -10, own row) | -43.8 | -15.3 | -16.0 | -16.6 | -17.2 |
| step at PWR = 2, +3 dBm, against full, dB (-4 to -2, own row) | -2.43 | -3.54 | -2.61 | -2.56 | -3.26 |
| step at PWR = 1, dB (-7 to -5, own row) | -5.38 | -6.89 | -5.73 | -5.73 | -6.51 |
| step at PWR = 0, dB (-10 to -8, own row, out of reach) | -7.82 | -9.58 | -8.27 | -8.28 | -9.12 |
| PAE at a lower setting minus full power backed off to the same Pout, worst setting, points (>= 0, own row, out of reach) | -0.53 | -1.43 | -0.77 | -0.35 | -0.74 |
| driver's amplitude and gain at a lower setting against full, worst, dB (<= 1, own row) | 0.61 | 0.28 | 0.18 | 0.31 | 0.08 |
| stress ratio at every setting to +9 dBm, both stages (<= 1.0, own row) | 0.84 | 0.70 | 0.72 | 0.90 | 0.91 |
| oxide ratio at every setting to +9 dBm (<= 1.0, own row) | 0.90 | 0.78 | 0.86 | 0.89 | 0.83 |
| second harmonic at +3 dBm, 8 mismatch samples, dBm (<= -30, own row) | -70.8 to -54.6 | -78.5 to -53.4 | -64.7 to -50.0 | -69.7 to -53.0 | -67.4 to -56.5 |
| third harmonic at +3 dBm, the same samples, dBm (<= -10, own row) | -28.0 to -24.1 | -27.9 to -27.5 | -19.6 to -16.1 | -18.8 to -12.2 | -35.2 to -27.0 |
| level shifter worst delay over VDD 3.0/3.6 x VDIG 1.62/1.98, ns (<= 4, own row) | 2.50 | 3.00 | 2.57 | 2.06 | 2.40 |
| model P1dB minus transistors, dB (within +-0.5) | -0.04 | -0.33 | -0.23 | -0.26 | -0.17 |
| model output at PWR = 1 and +3 dBm minus transistors, dB (within +-0.5, own row) | -0.35 | +0.08 | +0.06 | +0.16 | +0.03 |
| model P1dB, dBm (>= 15, own row; >= 17 at tt, own row) | 19.98 | 15.80 | 19.28 | 20.66 | 20.20 |
| two-tone IM3 at 6 dB back-off, model, optimistic because the model's AM-PM is up to 5.1 degrees low at tt (`make model-record`), dBc (<= -30, stretch) | -43.2 | -34.4 | -39.7 | -40.8 | -43.0 |
| sbpa_core alone, P1dB, dBm (>= 15, `signoff/sbpa_core.toml`) | 19.86 | 18.21 | 19.26 | 21.14 | 20.27 |

The sequencer's self-checking testbench around the model had 0 failures and its reset test 0 unknown
outputs (RTL and netlist, Icarus). It covers every PWR value with FCCNT 0, 2 and 7, PWR changing in charge
and in run, and EN falling and rising again, and checks that the model's output at each held setting sits
nearest that setting's nominal step. Routed by the stock OpenROAD flow on sky130hd, the sequencer's worst
slacks at the slow and fast corners with a 5 % derate are 2.150 ns for setup and 0.222 ns for hold, with 0
routing and antenna violations. Under mismatch, 8 fixed-seed samples at tt (own rows, extracted core):
P1dB 19.86-20.24 dBm (>= 15), stress 0.80-0.86 over the compression bench's run to +9 dBm (<= 1.0), each
side's quiescent current within 6.6, 8.9, 10.4 and 13.6 % of the slices on times 36 times the replica's
at PWR = 3, 2, 1 and 0 (<= 15 %), and the second harmonic at +3 dBm -91.4 to -74.8 dBc (stretch row, <=
-35). With one primary half of the output balun 5 % longer, H2 is -33.9 dBm at ss_cold, the worst corner,
and -27.2 dBm at 10 % (printed row `h2_unbalanced`): the output balun's primary halves must match within
5 % to keep H2 at or under -30 dBm at every corner. The model's wake minus the transistors' (RF path with
ideal sequencer edges, printed, not judged) is -2.1 to +0.1 ns at +3 dBm and -1.2 to +0.3 ns at -20 dBm.

The drawn core passes DRC with no error in Magic's full rules and KLayout's deck and matches its
schematic in LVS. Its area is 0.156 mm^2 (425 x 368 um), and its two sides extract within 0.45 % of each
other on every RF net. All five planted faults are caught:

| fault | caught by |
|---|---|
| sbpa_bias's core reference mirror with twice its fingers | each side's Iq at full power (own row `iq_bias`) |
| a missing via on the cascodes' drains in the layout | LVS |
| the driver's tail with half its fingers | the model's P1dB at tt (own row `model_p1db_typ`) |
| the charge counter loaded with FCCNT, not FCCNT - 1 | the sequencer's testbench |
| slice controls 1 and 3 swapped at their level shifters | each side's Iq against the slices on (own row `iq_setting`) |

Outside CI, on this design (extracted core):

- `make crossings` (`doc/crossings.md`, nominal devices) ran the shortest benches and the step bench at
  the four crossings that the five corners skip and at tt, 0 C, 3.45 V, where the step is narrowest. Over
  the corners and the crossings the steps at +3 dBm span -2.13 to -3.54, -5.01 to -6.89 and -7.44 to
  -9.58 dB. Two figures miss there and stay open in `signoff/pending`: at ff, 3.6 V, -40 C with high
  resistors and capacitors the stress ratio at +9 dBm is 1.026 (slice 0's M1 drain-gate), where the
  design before the third-harmonic trap and the finger slices read 0.994; at ff, 3.0 V, 85 C with low
  resistors and capacitors the gain at 2.400 GHz is 13.55 dB. The gain at 2.45 GHz there, 14.36 dB, is
  the own row `gain_lv` in CI.
- `make notrap` (`doc/harmonics.md`) ran the circuit without its second-harmonic traps and without its
  third-harmonic trap, each with the balun retuned, beside the circuit with both, with 8 mismatch samples
  at every corner. The third-harmonic trap costs 0.17 dB of P1dB and 0.95 point of PAE at ss_hot; without
  it H3 reaches -0.3 dBm at ss_cold.
- `make buses` (`doc/buses.md`) ran the core's bus currents at each corner's P1dB drive: the drain buses
  carry at most 38.2 mA average and 72 mA RMS on 8 um of met4 (70 % and 61 % of the limits), and the vss
  bus 78.9 mA average on 12 um of met4, 97 % of its limit at 90 C (ff_cold).
- `make model-record` (`doc/model_sweep.md`) ran the whole path's AM-AM and AM-PM at tt against the
  model: AM-AM within 0.17 dB, and the model's AM-PM up to 5.1 degrees low (2.4 against 7.5 degrees near
  0 dBm in), so its IM3 reads optimistic.
- `make plots` drew the curves in `doc/` at tt, among them the step (`doc/step_tt.png`: Pout against Pin
  at the four settings, and PAE against Pout beside full power backed off in drive) and the wake at +3 and
  -20 dBm (`doc/wake_tt.png`).

The datasheet, `doc/datasheet.md`, holds the figures as minimum, typical and maximum with the step, harmonic
and bus tables, the design's reasoning and its curves.

Run times, from the clean-clone CI run of commit 31b95d3 above (empty HOME): `.ci/run` took 12 min 21 s
in all (wall clock, as it prints). The sbpa run's spec group took 637 s on 8 cores and its four faults 55 s;
the sbpa_core run, side by side with it, took 52 s for DRC, 20 s for LVS, 17 s for the extraction, 53 s
for its bench at five corners and 50 s for its fault. Each bench at one corner took, under that load,
115-320 s (wake, eleven runs), 71-136 s (model, its ten simulations at once), 62-69 s (step, four compression
runs), 53-79 s (stress), 23-57 s (compression), 19-56 s (power-down), 61 s (quiescent), 83 s (flow), 41 s
(logic), 6-14 s a sample (harmonic) and 3 s or less (stability, loop, iq, each level-shifter case); these
are read from the file times of the run's own folders under `build/signoff/sbpa/spec/`. The whole-circuit
wake runs, started first, took 311-320 s against 91-239 s in the clean-clone run of commit 5e51e1e (10 min
48 s in all, in an earlier session on a machine of the same kind), on decks that differ only in the driver
tank's inductance; the one compression run that the row `gain_lv` adds is among the last runs of the spec
group. The clean clone of 2cd4dc1 printed 10 min 41 s, its spec group 552 s and its faults 50 s.

## Where the circuit departs from the plan

The datasheet's design section gives the reasons. In short, the driver's pair shares a tail current
source mirrored from IREF, the radio must gate its reference off in sleep (a keeper holds the pin), the
fast charge is fed by a charge-only copy of the replica chain and also reaches M1's gates, the replica is
four fingers of M1 at 1:36 under six of M2, the replica loop's vbf and vb1 are separate ports of sbpa_core, and the balun and tank are tuned for the
drawn core's wiring, so the schematic of sbpa_core alone is detuned. For the output-power step, each
slice's gate switch is an nfet whose gate is fed through 20 kohm rather than a transmission gate, the
driver's drain resistor is 2.4 kohm and its tail 340 uA, and the traps carry a common-mode damper. The
-9 dB step misses its window at tt, and the step's PAE misses at every corner (`signoff/pending`). The
model takes the slice controls, which the sequencer decodes from the held PWR, rather than PWR itself.

## Using it

Two commands, from the repository's root, on a machine with the kit under `$PDK_ROOT`, ngspice, Yosys,
Icarus Verilog, Magic, Netgen, KLayout, the OpenROAD flow under `$FLOW_HOME` and `signoff`:

    make sim BENCH=wake CORNER=tt      # the main bench: the whole circuit woken by its sequencer
    make test                          # the tests, then signoff run on each configuration in signoff/

`make plots` redraws the curves in `doc/`, the step's among them (it needs matplotlib: `python3 -m pip install matplotlib`).
`make` alone builds the sequencer's netlist from its RTL (`build/rtl/sbpa_seq.spice`), checks that the
committed `cir/sizing.spice` equals a fresh run of `design/sizing.py`, draws sbpa_core
(`build/layout/sbpa_core.gds`) and writes its extracted netlist with merged fingers
(`build/layout/sbpa_core.merged.spice`). `make crossings` runs the crossings outside CI and rewrites
`doc/crossings.md`; `make layout-png` redraws the layout's picture. `make model-defaults` refits the
model's typical defaults, `make model-record` rewrites `doc/model_sweep.md`, and `make logic` and
`make flow` run the sequencer's testbench and its flow alone. `make notrap` runs the circuit without
its traps (the balun retuned without them) and with them at every corner and rewrites
`doc/harmonics.md`; `make buses` runs the drawn core's bus currents at each corner's P1dB drive and
rewrites `doc/buses.md`. `.ci/run` installs what CI needs and runs `make test`, which runs the tests,
the sizing check and both configurations side by side.

The project needs `signoff`, the sign-off tool installed on this machine: it runs the benches at the
corners of the locked limits (`signoff/sbpa.limits.toml`, a copy of the locked file, never edited) and
holds each figure to the specification. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints: the rows not yet met and the parts not built yet.

## Files

| folder | what |
|---|---|
| `cir/` | one block a file: `sbpa_core`, `sbpa_driver`, `sbpa_bias`, `sbpa_lvlshift`; `lumped.spice` (baluns, inductors, the traps with their damper); `sbpa.spice` (top: `sbpa_rf`, `sbpa`); `sizing.spice` (generated by `design/sizing.py`) |
| `design/` | `sizing.py`: DC sweeps of the output stack at the drain-trough condition, the load-line equations, the slices, the traps, the tuning of the balun and the driver tank |
| `layout/` | `sbpa_core.tcl` (Magic, the kit's generators), `merge.py` (merges the extraction's parallel fingers), `picture.py` |
| `rtl/` | `sbpa_seq.sv`, the wake sequencer; `synth.ys`/`synth.tcl` (Yosys) and `to_spice.py` |
| `tb/` | plain ngspice decks, one a bench; `core.sp`, the drawn core's bench; `model_driver.sp` and `model_stage.sp`, the model's block benches, and `model_wake.sp`, the RF path woken by the sequencer's edges for the model's turn-on and settling, at the rated drive and at -20 dBm; `wake.sp`, the main bench, at the deck's drive (+3 dBm) or a row's; `step_drive.spice` and `step_low.spice`, the step bench's schedules; `buses.sp`, the core's bus currents; `logic_tb.sv` and `logic_reset_tb.sv`, the sequencer's testbench and reset test, run by `logic.sh` |
| `meas/` | FFT, P1dB, PAE, settling and stress figures (`rf.py`), the benches' post (`post.py`), the stress bench's run (`stress.py`), the step bench's runs (`step.py`), the model bench (`model.py`: block fits at each setting, the wake and power-down fits, the model in Icarus, the whole path at full power and at PWR = 1), the records made outside CI (`record.py`) |
| `tests/` | tests of the measurement code and the netlists; inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | `sbpa.toml` and `sbpa_core.toml` (configurations), their locked limits, `pending` |
| `corners/` | `crossings.toml`, the crossings' corners for `make crossings` |
| `model/` | `sbpa_model.sv`, the real-number model; `sbpa_model_tt.svh`, its typical defaults (generated by `make model-defaults`); `sbpa_model_sweep.sv`, the drive sweep the model bench runs in Icarus |
| `flow/` | `run.sh`, the sequencer through the stock OpenROAD flow and its timing; `config.mk`; `sbpa_seq.sdc` |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md` (design failures: cause and fix), `crossings.md`, `model_sweep.md`, `harmonics.md`, `buses.md`, plots and `plots.py` |

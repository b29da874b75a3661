# sbpa: 2.45 GHz differential class-AB power amplifier on SKY130

sbpa is hard IP for the transmitter of a duty-cycled 2.4 GHz sensor radio: a two-stage differential
power amplifier on SKY130 (sky130A) that delivers at least 15 dBm at 1 dB compression into 50 ohm from a
3.0-3.6 V supply over -40 to 85 C. A class-A cascode driver feeds a class-AB output stage whose
thick-oxide cascodes are self-biased: each cascode gate follows its own drain through an Rb-Cb network,
which shares the drain swing between the cascode and the input device. A fast-charge switch ties each
cascode gate to a replica's copy of its DC level while the PA wakes, and a small synthesised sequencer
orders the wake from EN: bias and fast charge for FCCNT clock cycles, then release and driver on. An
output-power step PWR[1:0] turns off slices of each side's input device (full power, and about 3, 6 and
9 dB under it), and a series L-C trap at 4.90 GHz from each drain holds down the second harmonic.

The circuit is hand-written SPICE on the kit's devices; the baluns and inductors (the traps' too) are
lumped models with a Q of 15, outside the drawn core. The output stage, sbpa_core, is drawn in Magic from the kit's
generators and its extracted netlist runs in every whole-circuit row. The driver, the bias block, the
level shifters and the sequencer (synthesised to sky130_fd_sc_hd cells and simulated at transistor
level) are schematics.

## Block diagram

```
            VDD (3.0-3.6 V)                          VDD -- centre tap
  RFIN -+  +------------+  inp +------------+  op  +----------------------+ dp +-------------+
 50 ohm +--| sbpa_inbal |------| sbpa_driver|--Cc--| sbpa_core            |-+--| sbpa_outbal |-- RFOUT
 source    | L-model Q15|------| class A,   |--Cc--| 2x CS + cascode (AB) |-+--| L-model Q15 |   50 ohm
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

The latest design adds a third-harmonic trap on RFOUT (0.45 nH, Q 15 at 7.35 GHz, with a 0.98 pF MIM), rows at
the band edges, M1 slices in whole fingers (40, 18, 32 and 54 of 144) and the quiescent-current mismatch row at
every setting. Its figures come from the CI run of 2026-12-22: `.ci/run` on a clean clone of commit b7f4674 with
an empty HOME on this machine (8 cores), which took 8 min 38 s as printed (spec group 389 s, faults 94 s);
a clean clone of commit 1f835a9 earlier gave the same figures in 10 min 48 s. `signoff/sbpa_core.toml` ended
in **SIGNOFF PASS**, and `signoff/sbpa.toml` in **SIGNOFF OPEN** with 42 of 44 spec items met; open are the
-9 dB step and the step's PAE, out of reach with their records (`doc/records/`), listed in
`signoff/pending`. `make crossings` was not run on this design.
Extracted sbpa_core, other blocks schematic:

| row (limit) | worst | where |
|---|---|---|
| P1dB, dBm (>= 15) | 16.26 | ss_hot |
| PAE at P1dB, % (>= 20) | 23.7 | ss_hot |
| gain, dB (>= 14) | 15.77 | ss_hot |
| third harmonic at +3 dBm, 8 samples a corner, dBm (<= -10, own row `h3`) | -11.7 | ff_cold |
| band edges at ss_hot: P1dB, PAE, gain (>= 15 dBm, 20 %, 14 dB, own rows) | 15.72, 21.3, 15.00 | 2.4835 GHz |
| gain at 2.400 GHz, ff_hot, dB (>= 14, own row) | 15.13 | ff_hot |
| step at PWR = 2, dB (-4 to -2) | -2.39 to -3.55 | tt, ss_hot |
| step at PWR = 1, dB (-7 to -5) | -5.31 to -6.86 | tt, ss_hot |
| step at PWR = 0, dB (-10 to -8, out of reach) | **-7.78** to -9.57 | tt, ss_hot |
| step PAE, points (>= 0, out of reach) | **-1.38** to -0.33 | ss_hot, ff_cold |
| Iq mismatch at every setting, 8 samples, % (<= 15) | 14.99 | tt, PWR = 0 |
| stress ratio (<= 1.0) | 0.91 | ff_hot |

The third-harmonic trap costs 0.17 dB of P1dB and 0.9 points of PAE at ss_hot (`make notrap`,
`doc/harmonics.md`, on commit 1f835a9's circuit). With one primary half of the output balun 5 % longer,
H2 is -33.4 dBm at ss_cold, the worst corner, and -26.7 dBm at 10 %: the output balun's primary halves must
match within 5 % to keep H2 at or under -30 dBm at every corner. The step's range over the crossings was not
measured on this design. The older table below is from the design before these changes.

### The design before the third-harmonic trap

Every figure below is from the CI run of 2026-12-22: `.ci/run` on a clean clone of commit 1733a47 (later
commits change only documents) with an empty HOME, on this machine (8 cores), which ran `signoff run` on
`signoff/sbpa.toml` and `signoff/sbpa_core.toml` (reports in `build/signoff/sbpa/` and
`build/signoff/sbpa_core/`, per-corner values in their `spec/values.csv`). `signoff/sbpa_core.toml` ended
in **SIGNOFF PASS**. `signoff/sbpa.toml` ended in **SIGNOFF OPEN**: every row of the specification is
met, and open are three of the output-power step's own rows, the -6 and -9 dB steps and the step's PAE,
each listed in `signoff/pending` with its best figure after the recorded attempts of `doc/failures.md`.
The clone had no `shared/` beside it, so its lock check read not applicable. The same figures came out of
the clean-clone run of commit a7191a2, which the datasheet and the review table name and whose benches
differ only in sharing one deck runner. The circuit's figures are **extracted** for sbpa_core (Magic's
extraction with its parallel fingers merged, `make extract`) and **schematic** for the other blocks, with
lumped baluns, inductors and traps. The model's figures are **model**, each from its own fit at that
corner, against the extracted circuit. Full power (PWR = 3) unless a row names a setting.

| row (limit) | tt 3.3 V 27 C | ss_hot 3.0 V 85 C | ss_cold 3.0 V -40 C | ff_cold 3.6 V -40 C | ff_hot 3.6 V 85 C |
|---|---|---|---|---|---|
| P1dB, dBm (>= 15) | 20.05 | 16.44 | 19.68 | 20.93 | 20.43 |
| PAE at P1dB, % (>= 20) | 39.2 | 24.6 | 39.6 | 39.9 | 36.5 |
| small-signal gain, dB (>= 14) | 19.27 | 15.90 | 19.60 | 20.66 | 16.13 |
| stress ratio, +9 dBm in (3 dB or more past compression), power-down and wake (<= 1.0) | 0.85 | 0.70 | 0.72 | 0.93 | 0.93 |
| oxide ratio, input devices' \|Vgs\| / 1.95 V (<= 1.0, own row) | 0.87 | 0.78 | 0.85 | 0.88 | 0.81 |
| EN to output within 0.5 dB, ns (<= 100) | 59.2 | 84.1 | 60.4 | 53.5 | 63.7 |
| EN to output within 0.5 dB at PWR = 0, ns (<= 100, own row, slowest corner) | | 73.9 | | | |
| self-bias start-up, every bias node within 2 %, ns (<= 100) | 65.6 | 84.1 | 72.1 | 51.1 | 59.5 |
| g2 at the fast charge's release, off its final value, % (<= 2, own row) | 0.34 | 0.20 | 0.26 | 0.47 | 0.49 |
| whole circuit woken by its sequencer, +3 dBm in: Pout, dBm (>= 15) | 20.55 | 17.33 | 20.37 | 21.64 | 19.11 |
| power-down current at 85 C, VDD + VDIG + IREF, CLK running, uA (<= 5) | 1.19 | 0.98 | 0.98 | 1.53 | 1.53 |
| IREF pin in power-down at 85 C, V (0.5-1.5, own row) | 0.71 | 0.73 | 0.73 | 0.69 | 0.69 |
| quiescent power, mW (<= 120, tt only) | 82.3 | | | | |
| stability, least mu 0.1-10 GHz (>= 1.0) | 1.048 | 1.048 | 1.048 | 1.048 | 1.048 |
| replica loop phase margin, worst setting, degrees (>= 45, own row) | 59.2 | 61.1 | 56.5 | 56.3 | 62.7 |
| each side's Iq against the slices on x the replica's, worst setting, % (<= 15, own row) | 8.7 | 8.8 | 8.7 | 8.0 | 10.1 |
| each side's Iq at full power, mA (6.09-8.23, own row) | 7.42 | 7.31 | 7.17 | 7.44 | 7.71 |
| S11 at 2.45 GHz, every setting, dB (<= -10, own row) | -26.8 | -15.7 | -16.5 | -16.7 | -17.4 |
| step at PWR = 2, +3 dBm, against full, dB (-4 to -2, own row) | -2.13 | -3.37 | -2.31 | -2.26 | -3.13 |
| step at PWR = 1, dB (-7 to -5, own row, open) | **-4.96** | -6.62 | -5.30 | -5.34 | -6.28 |
| step at PWR = 0, dB (-10 to -8, own row, open) | **-7.68** | -9.64 | -8.15 | -8.14 | -9.15 |
| PAE at a lower setting minus full power backed off to the same Pout, worst setting, points (>= 0, own row, open) | **-0.45** | **-1.36** | **-0.69** | **-0.29** | **-0.69** |
| driver's amplitude and gain at a lower setting against full, worst, dB (<= 1, own row) | 0.55 | 0.22 | 0.09 | 0.34 | 0.10 |
| stress ratio at every setting to +9 dBm, both stages (<= 1.0, own row) | 0.85 | 0.70 | 0.72 | 0.93 | 0.93 |
| oxide ratio at every setting to +9 dBm (<= 1.0, own row) | 0.91 | 0.79 | 0.86 | 0.89 | 0.83 |
| second harmonic at +3 dBm, 8 mismatch samples, dBm (<= -30, own row) | -64.2 to -53.5 | -62.9 to -49.6 | -58.7 to -45.4 | -69.3 to -52.7 | -63.8 to -56.2 |
| level shifter worst delay over VDD 3.0/3.6 x VDIG 1.62/1.98, ns (<= 4, own row) | 2.50 | 3.00 | 2.57 | 2.06 | 2.40 |
| model P1dB minus transistors, dB (within +-0.5) | -0.08 | -0.30 | -0.22 | -0.42 | -0.20 |
| model P1dB, dBm (>= 15, own row; >= 17 at tt, own row) | 19.96 | 16.13 | 19.46 | 20.51 | 20.23 |
| two-tone IM3 at 6 dB back-off, model, dBc (<= -30, stretch) | -40.4 | -34.2 | -37.0 | -41.1 | -44.0 |
| sbpa_core alone, P1dB, dBm (>= 15, `signoff/sbpa_core.toml`) | 20.80 | 18.89 | 20.35 | 21.52 | 21.19 |

The sequencer's self-checking testbench around the model had 0 failures and its reset test 0 unknown
outputs (RTL and netlist, Icarus); it covers every PWR value with FCCNT 0, 2 and 7, PWR changing in
charge and in run, and EN falling and rising again. Routed by the stock OpenROAD flow on sky130hd, the
sequencer's worst slacks at the slow and fast corners with a 5 % derate are 2.150 ns for setup and
0.222 ns for hold, with 0 routing and antenna violations. Under mismatch, 8 fixed-seed samples at tt
(own rows, extracted core): P1dB 19.76-20.15 dBm (>= 15), stress 0.82-0.88 over the compression bench's
run to +9 dBm (<= 1.0), each side's quiescent current within 0.7-10.9 % of 36 times the replica's
(<= 15 %), and the second harmonic at +3 dBm -84.7 to -73.7 dBc (stretch row, <= -35). With one primary
half of the output balun 5 % longer (5 % of its inductance in series with dp's feed), the second
harmonic at tt is -44.8 dBm (printed row, <= -30). The drawn core passes DRC with no error in Magic's
full rules and KLayout's deck and matches its schematic in LVS. Its area is 0.155 mm^2 (430 x 361 um),
and its two sides extract within 0.5 % of each other on every RF net (dp/dn 0.17 %, `make extract` of that
commit's layout). All five planted
faults are caught:

| fault | caught by |
|---|---|
| sbpa_bias's core reference mirror with twice its fingers | each side's Iq at full power (own row `iq_bias`) |
| a missing via on the cascodes' drains in the layout | LVS |
| the driver's tail with half its fingers | the model's P1dB at tt (own row `model_p1db_typ`) |
| the charge counter loaded with FCCNT, not FCCNT - 1 | the sequencer's testbench |
| slice controls 1 and 3 swapped at their level shifters | each side's Iq against the slices on (own row `iq_setting`) |

Outside CI, on the circuit of commit a7191a2, `make notrap` ran the circuit without its traps (the balun retuned without them) beside
the circuit with them, compression and 8 mismatch samples of the harmonics at every corner
(`doc/harmonics.md`, extracted core). Without the traps the second harmonic is -56 to -39 dBm, so
mismatch alone keeps it under -30 dBm here; the traps take about 10 dB more off it, cost up to 0.43 dB
of P1dB (ss_hot) and 1.6-4.3 points of PAE at P1dB, and raise the third harmonic at ss_cold from -9.2 to
-4.6 dBm to -3.1 to +0.6 dBm. `make buses` ran the drawn core's bus currents at each corner's P1dB drive
(`doc/buses.md`, extracted core): the drain buses carry at most 37.5 mA average and 71 mA RMS on 8 um
of met4 (69 % and 60 % of the limits, ff_cold), and the vss bus 77.8 mA average on 12 um of met4, 95 %
of its limit at 90 C (ff_cold). The crossings of the
specification's ranges (`make crossings`, `doc/crossings.md`, outside CI) were run again on this design,
and every row of the benches run there is met at the four crossings. The thinnest margin of the design
is there: at ff, -40 C, 3.6 V with high resistors and capacitors the stress ratio is 0.994 and the oxide
ratio 0.993 at +9 dBm. The model's record in
`doc/model_sweep.md` was made on the design before the output-power step and was not run again. The datasheet, `doc/datasheet.md`,
holds the figures as minimum, typical and maximum with the design's reasoning and its curves.

Run times, from that CI run: `.ci/run` took 11 min 28 s in all (wall clock, as it prints), against
8 min 47 s for the design before the output-power step; clean clones of commits a7191a2 and 2480464,
with the same benches and figures, took 10 min 4 s and 9 min 26 s on this machine, so the time moves by
about 20 % from run to run. The sbpa run's spec group took 535 s on 8 cores and its four faults 109 s;
the sbpa_core run, side by side with it, took 42 s for DRC, 18 s for LVS, 15 s for the extraction, 50 s
for its bench at five corners and 46 s for its fault. Each bench at one corner took, under that load,
150-172 s (wake), 101-110 s (model), 87-95 s (step, four compression runs), 53-75 s (stress), 32-56 s
(compression), 22-26 s (power-down), 28 s (quiescent), 89 s (flow), 5 s (logic), 7-12 s a sample
(harmonic) and 5 s or less (stability, loop, iq, each level-shifter case); these per-bench times are
read from the file times of the run's own folders under `build/signoff/sbpa/spec/`. The sliced core, the three more level shifters and the traps made each whole-path transient about twice
as costly; the savings that were made are in `doc/failures.md` ("CI too long with the slices"). A clean
clone of the first circuit took 29 min 51 s on a fresh 8-core machine where this machine had taken
under a minute, so these times may not carry over to another machine.

## Where the circuit departs from the plan

The datasheet's design section gives the reasons. In short, the driver's pair shares a tail current
source mirrored from IREF, the radio must gate its reference off in sleep (a keeper holds the pin), the
fast charge is fed by a charge-only copy of the replica chain, the replica is four fingers at 1:36, the
replica loop's vbf and vb1 are separate ports of sbpa_core, and the balun and tank are tuned for the
drawn core's wiring, so the schematic of sbpa_core alone is detuned. For the output-power step, each
slice's gate switch is an nfet whose gate is fed through 20 kohm rather than a transmission gate, the
driver's drain resistor is 2.4 kohm and its tail 340 uA, and the traps carry a common-mode damper; the
step itself misses its window at some corners (`signoff/pending`).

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
| `tb/` | plain ngspice decks, one a bench; `core.sp`, the drawn core's bench; `model_driver.sp` and `model_stage.sp`, the model's block benches, and `model_wake.sp`, the RF path woken by the sequencer's edges for the model's turn-on; `step_drive.spice` and `step_low.spice`, the step bench's schedules; `buses.sp`, the core's bus currents; `logic_tb.sv` and `logic_reset_tb.sv`, the sequencer's testbench and reset test, run by `logic.sh` |
| `meas/` | FFT, P1dB, PAE, settling and stress figures (`rf.py`), the benches' post (`post.py`), the stress bench's run (`stress.py`), the step bench's runs (`step.py`), the model bench (`model.py`: block fits at each setting, the wake and power-down fits, the model in Icarus, the whole path at full power and at PWR = 1), the records made outside CI (`record.py`) |
| `tests/` | tests of the measurement code and the netlists; inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | `sbpa.toml` and `sbpa_core.toml` (configurations), their locked limits, `pending` |
| `corners/` | `crossings.toml`, the crossings' corners for `make crossings` |
| `model/` | `sbpa_model.sv`, the real-number model; `sbpa_model_tt.svh`, its typical defaults (generated by `make model-defaults`); `sbpa_model_sweep.sv`, the drive sweep the model bench runs in Icarus |
| `flow/` | `run.sh`, the sequencer through the stock OpenROAD flow and its timing; `config.mk`; `sbpa_seq.sdc` |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md` (design failures: cause and fix), `crossings.md`, `model_sweep.md`, `harmonics.md`, `buses.md`, plots and `plots.py` |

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

Every figure below is from the CI run of 2026-12-21: `.ci/run` on a clean clone of commit 604cfc7
(later commits change only documents) with an empty HOME, on this machine (8 cores), which ran `signoff
run` on `signoff/sbpa.toml` and `signoff/sbpa_core.toml` (reports in `build/signoff/sbpa/` and
`build/signoff/sbpa_core/`, per-corner values in their `spec/values.csv`). Both ended in **SIGNOFF
PASS**, and `signoff/pending` lists nothing. The circuit's figures are **extracted** for sbpa_core
(Magic's extraction with its parallel fingers merged, `make extract`) and **schematic** for the other
blocks, with lumped baluns and inductors. The model's figures are **model**, each from its own fit at
that corner, against the extracted circuit.

| row (limit) | tt 3.3 V 27 C | ss_hot 3.0 V 85 C | ss_cold 3.0 V -40 C | ff_cold 3.6 V -40 C | ff_hot 3.6 V 85 C |
|---|---|---|---|---|---|
| P1dB, dBm (>= 15) | 19.86 | 17.75 | 19.78 | 19.38 | 19.89 |
| PAE at P1dB, % (>= 20) | 39.2 | 31.4 | 42.6 | 34.4 | 35.4 |
| small-signal gain, dB (>= 14) | 19.81 | 18.63 | 21.58 | 20.23 | 16.37 |
| stress ratio, +8 dBm in (3 dB or more past compression), power-down and wake (<= 1.0) | 0.81 | 0.75 | 0.76 | 0.81 | 0.86 |
| oxide ratio, input devices' \|Vgs\| / 1.95 V (<= 1.0, own row) | 0.78 | 0.80 | 0.83 | 0.72 | 0.70 |
| EN to output within 0.5 dB, ns (<= 100) | 55.5 | 62.4 | 53.9 | 53.9 | 59.2 |
| self-bias start-up, every bias node within 2 %, ns (<= 100) | 61.9 | 71.2 | 65.1 | 55.5 | 58.4 |
| g2 at the fast charge's release, off its final value, % (<= 2, own row) | 0.22 | 0.01 | 0.17 | 0.34 | 0.33 |
| whole circuit woken by its sequencer, +3 dBm in: Pout, dBm (>= 15) | 20.63 | 19.01 | 20.92 | 21.07 | 18.97 |
| power-down current at 85 C, VDD + VDIG + IREF, CLK running, uA (<= 5) | 1.19 | 0.98 | 0.98 | 1.52 | 1.52 |
| IREF pin in power-down at 85 C, V (0.5-1.5, own row) | 0.71 | 0.73 | 0.73 | 0.69 | 0.69 |
| quiescent power, mW (<= 120, tt only) | 80.6 | | | | |
| stability, least mu 0.1-10 GHz (>= 1.0) | 1.027 | 1.019 | 1.019 | 1.040 | 1.040 |
| replica loop phase margin, degrees (>= 45, own row) | 73.0 | 75.3 | 70.1 | 69.6 | 76.5 |
| level shifter worst delay over VDD 3.0/3.6 x VDIG 1.62/1.98, ns (<= 4, own row) | 2.50 | 3.00 | 2.57 | 2.06 | 2.40 |
| model P1dB minus transistors, dB (within +-0.5) | -0.14 | -0.20 | -0.07 | -0.41 | +0.02 |
| model P1dB, dBm (>= 15, own row) | 19.71 | 17.55 | 19.71 | 18.97 | 19.91 |
| two-tone IM3 at 6 dB back-off, model, dBc (<= -30, stretch) | -35.5 | -31.3 | -34.3 | -38.6 | -37.5 |
| sbpa_core alone, P1dB, dBm (>= 15, `signoff/sbpa_core.toml`) | 21.06 | 19.72 | 20.72 | 21.68 | 21.47 |

The sequencer's self-checking testbench around the model had 0 failures and its reset test 0 unknown
outputs (RTL and netlist, Icarus). Routed by the stock OpenROAD flow on sky130hd, the sequencer is 45
logic cells (522 um^2 with its taps) with 0 routing and antenna violations, and its worst slacks at
the slow and fast corners with a 5 % derate are 2.363 ns for setup and 0.235 ns for hold. Under
mismatch, 8 fixed-seed samples at tt (own rows, extracted core): P1dB 19.80-20.11 dBm (>= 15), stress
0.80-0.85 over the compression bench's run to +8 dBm (<= 1.0), each side's quiescent current within
1.5-6.0 % of 36 times the replica's (<= 15 %), and the second harmonic at +3 dBm -47.8 to -45.9 dBc
(stretch row, <= -35). The drawn core passes DRC with no error in Magic's full rules and KLayout's deck
and matches its schematic in LVS. Its area is 0.120 mm^2 (450 x 266 um). All four planted faults are
caught:

| fault | caught by |
|---|---|
| sbpa_bias's core reference mirror with twice its fingers | quiescent, 128.0 mW at tt |
| a missing via on the cascodes' drains in the layout | LVS |
| the driver's tail with half its fingers | the model's P1dB, 13.0-14.4 dBm over the corners |
| the charge counter loaded with FCCNT, not FCCNT - 1 | the sequencer's testbench, 58 failures |

The crossings of the specification's ranges that the five corners skip are in `doc/crossings.md`
(`make crossings`, outside CI): every row is met there. The model's full AM-AM and AM-PM at tt against
the transistors is in `doc/model_sweep.md` (`make model-record`, outside CI). The datasheet,
`doc/datasheet.md`, holds the figures as minimum, typical and maximum with the design's reasoning and
its curves: [compression](doc/compression_tt.png), [wake](doc/wake_tt.png),
[model](doc/model_tt.png) and the [layout](doc/sbpa_core_layout.png).

Run times, from that CI run: `.ci/run` took 8 min 47 s in all (wall clock, as it prints). The sbpa
run's spec group took 164 s on 8 cores and its three faults 274 s. Each bench at one corner took, under
that load, about 14-16 s (compression), 23-25 s (stress), 48-53 s (wake), 9-11 s (power-down and
quiescent), 83-89 s (model, seven stepped transients and the model in Icarus), 61 s (flow), 2 s
(logic), 10 s a sample (harmonic) and 1 s or less (stability, loop, iq, each level-shifter case). The
sbpa_core run took 12 s for DRC, 9 s for LVS, 8 s for the extraction, 16 s for its bench at five
corners and 13 s for its fault. The same figures came out of the clean-clone run of commit 5a20609,
which took 8 min 51 s. A clean clone of the first circuit took 29 min 51 s on a fresh 8-core
machine where this machine had taken under a minute, so these times may not carry over to another
machine.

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

`make plots` redraws the curves in `doc/` (it needs matplotlib: `python3 -m pip install matplotlib`).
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
| `tb/` | plain ngspice decks, one a bench; `core.sp`, the drawn core's bench; `model_driver.sp` and `model_stage.sp`, the model's block benches; `step_drive.spice` and `step_low.spice`, the step bench's schedules; `buses.sp`, the core's bus currents; `logic_tb.sv` and `logic_reset_tb.sv`, the sequencer's testbench and reset test, run by `logic.sh` |
| `meas/` | FFT, P1dB, PAE, settling and stress figures (`rf.py`), the benches' post (`post.py`), the stress bench's run (`stress.py`), the step bench's runs (`step.py`), the model bench (`model.py`: block fits, the model in Icarus, the whole path's search), the records made outside CI (`record.py`) |
| `tests/` | tests of the measurement code and the netlists; inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | `sbpa.toml` and `sbpa_core.toml` (configurations), their locked limits, `pending` |
| `corners/` | `crossings.toml`, the crossings' corners for `make crossings` |
| `model/` | `sbpa_model.sv`, the real-number model; `sbpa_model_tt.svh`, its typical defaults (generated by `make model-defaults`); `sbpa_model_sweep.sv`, the drive sweep the model bench runs in Icarus |
| `flow/` | `run.sh`, the sequencer through the stock OpenROAD flow and its timing; `config.mk`; `sbpa_seq.sdc` |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md` (design failures: cause and fix), `crossings.md`, `model_sweep.md`, `harmonics.md`, `buses.md`, plots and `plots.py` |

# sbpa: 2.45 GHz differential class-AB power amplifier on SKY130

sbpa is hard IP for the transmitter of a duty-cycled 2.4 GHz sensor radio: a two-stage differential
power amplifier on SKY130 (sky130A) that delivers at least 15 dBm at 1 dB compression into 50 ohm from a
3.0-3.6 V supply over -40 to 85 C. A class-A cascode driver feeds a class-AB output stage whose
thick-oxide cascodes are self-biased: each cascode gate follows its own drain through an Rb-Cb network,
which shares the drain swing between the cascode and the input device. A fast-charge switch ties each
cascode gate to a replica's copy of its DC level while the PA wakes, and a small synthesised sequencer
orders the wake from EN: bias and fast charge for FCCNT clock cycles, then release and driver on.

The circuit is hand-written SPICE on the kit's devices; the baluns and inductors are lumped models with
a Q of 15, outside the drawn core. This is the first whole circuit: every block in transistors, the
sequencer synthesised to sky130_fd_sc_hd cells and simulated at transistor level in the whole circuit,
and a bench for every row of the specification. Nothing is drawn yet.

## Block diagram

```
            VDD (3.0-3.6 V)                          VDD -- centre tap
  RFIN -+  +------------+  inp +------------+  op  +----------------------+ dp +-------------+
 50 ohm +--| sbpa_inbal |------| sbpa_driver|--Cc--| sbpa_core            |----| sbpa_outbal |-- RFOUT
 source    | L-model Q15|------| class A,   |--Cc--| 2x CS + cascode (AB) |----| L-model Q15 |   50 ohm
           +-----+------+  inn | tail, L    |  on  | Rb-Cb, FC switches   | dn +-------------+
                 | vcm         | loads      |      | replica mirror       |
           +-----+-------------+-+----------+      +--+------+--------+---+
 IREF -----| sbpa_bias (IREF in, |  vcasd     en_hv(_b)| fc_hv(_b)|  iref_core
 10 uA in  | driver bias, core   |----------------------+------+--------+
           | reference, switched)|         +------------+------+---+
           +----------+----------+         | sbpa_lvlshift x3      |  1.8 V -> VDD
                      | drv_hv(_b)         | (bias_on, fc, drv_on) |
                      +--------------------+-----------+-----------+
  CLK 64 MHz, RST_N, EN, FCCNT[2:0] --> sbpa_seq (SystemVerilog -> sky130_fd_sc_hd cells, VDIG 1.8 V,
                                        clock gated by EN)
```

## Results

Every figure below is **schematic** (transistors with junction areas and estimated wire loads; lumped
baluns and inductors), from one run of `signoff run signoff/sbpa.toml` on this machine on 2026-12-21
(report in `build/signoff/sbpa/`; the per-corner values are its `spec/values.csv`). No figure is
extracted or from the model yet: neither exists.

| row (limit) | tt 3.3 V 27 C | ss_hot 3.0 V 85 C | ss_cold 3.0 V -40 C | ff_cold 3.6 V -40 C | ff_hot 3.6 V 85 C |
|---|---|---|---|---|---|
| P1dB, dBm (>= 15) | 20.0 | 17.6 | 19.6 | 20.0 | 20.2 |
| PAE at P1dB, % (>= 20) | 37.9 | 29.9 | 40.4 | 35.3 | 34.6 |
| small-signal gain, dB (>= 14) | 20.6 | 20.2 | 22.9 | 20.8 | 17.1 |
| stress ratio, 3 dB past compression, power-down and wake (<= 1.0) | 0.87 | 0.79 | 0.83 | 0.88 | 0.91 |
| oxide ratio, input devices' \|Vgs\| / 1.95 V (<= 1.0, own row) | 0.82 | 0.85 | 0.89 | 0.75 | 0.74 |
| EN to output within 0.5 dB, ns (<= 100) | 51.8 | 53.1 | 51.8 | 52.7 | 53.9 |
| self-bias start-up, every bias node within 2 %, ns (<= 100) | 58.7 | 63.5 | 62.4 | 55.1 | 55.5 |
| g2 at the fast charge's release, off its final value, % (<= 2, own row) | 0.08 | 0.16 | 0.00 | 0.16 | 0.32 |
| whole circuit woken by its sequencer, +3 dBm in: Pout, dBm (>= 15) | 21.1 | 19.6 | 21.1 | 21.8 | 19.7 |
| power-down current at 85 C, CLK running, uA (<= 5) | 0.48 | 0.41 | 0.41 | 0.64 | 0.64 |
| quiescent power, mW (<= 120, tt only) | 85.5 | | | | |
| stability, least mu 0.1-10 GHz (>= 1.0) | 1.029 | 1.029 | 1.029 | 1.028 | 1.028 |
| IREF pin in power-down at 85 C, V (0.5-1.5, own row) | 0.93 | 0.97 | 0.97 | 0.89 | 0.89 |
| level shifter worst delay over VDD 3.0/3.6 x VDIG 1.62/1.98, ns (<= 4, own row) | 2.50 | 3.00 | 2.57 | 2.06 | 2.40 |
| second harmonic at +3 dBm, 8 mismatch samples, dBc (<= -35, stretch) | -62.2 worst | | | | |

Not measured yet, and listed in `signoff/pending`: the model's P1dB against the transistors and the
two-tone IM3 (no model yet), the sequencer's self-checking bench and reset test, and its OpenROAD flow.
Curves (schematic, tt, `make plots`): [compression](doc/compression_tt.png), [wake](doc/wake_tt.png).

Bench run times at tt, one core each, `signoff sim signoff/sbpa.toml BENCH --corner tt -j 1` on this
machine: compression 4.7 s, stress 9.8 s (one pass; 16 s where a second pass runs), wake 36 s,
powerdown 12 s, quiescent 7.2 s, stability 0.6 s, harmonic 13.7 s (8 mismatch samples), lvlshift 1.9 s
(4 supply pairs). The whole `signoff run` took 40-56 s on 8 cores (its runs of 2026-12-21; 42 s in
the last `.ci/run` on a clean clone, which took 54 s in all).

## Where the circuit departs from the plan

Figures in this section are schematic, from the wake and compression benches at the five corners.

- The driver's two common-source devices share a tail current source mirrored from IREF: the tail
  sets the driver's saturated swing (and so caps M1's gate) from the reference, and keeps the pair's
  second harmonic out of the common mode at the output stage's gates.
- IREF's input diode stays conducting in power-down (the pin is not shunted to VSS): the pin holds one
  Vgs, so nothing has to be recharged at wake (second review, `doc/design_review.rst`).
- The fast charge ties each cascode gate to a charge-only copy of the replica chain, powered while fc
  is high, so the cascode gates are delivered within 0.3 % by the release without run current.
- The driver's bias settles in 3.5-5.5 ns from the release (budget 5 ns): vcm at ss_hot and ss_cold is
  over the budget by up to 0.5 ns counted from the release, within it counted from driver-on.
- The output stage's gain still droops 0.5-0.7 dB at mid drive before compression (M1's drain node
  swings against its gate; `doc/failures.md`), and its stress at ff_hot (0.91) is over the 0.9 design
  target, inside the 1.0 limit.

## Using it

Two commands, from the repository's root, on a machine with the kit under `$PDK_ROOT`, ngspice, Yosys
and `signoff`:

    make sim BENCH=wake CORNER=tt      # the main bench: the whole circuit woken by its sequencer
    make test                          # the tests, then signoff run on each configuration in signoff/

`make plots` redraws the curves in `doc/` (it needs matplotlib: `python3 -m pip install matplotlib`).
`make` alone builds the sequencer's netlist from its RTL (`build/rtl/sbpa_seq.spice`) and checks that the
committed `cir/sizing.spice` equals a fresh run of `design/sizing.py`. `.ci/run` installs what CI needs
and runs `make test`.

The project needs `signoff`, the sign-off tool installed on this machine: it runs the benches at the
corners of the locked limits (`signoff/sbpa.limits.toml`, a copy of the locked file, never edited) and
holds each figure to the specification. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints: the rows not yet met and the parts not built yet.

## Files

| folder | what |
|---|---|
| `cir/` | one block a file: `sbpa_core`, `sbpa_driver`, `sbpa_bias`, `sbpa_lvlshift`; `lumped.spice` (baluns, inductors); `sbpa.spice` (top: `sbpa_rf`, `sbpa`); `sizing.spice` (generated by `design/sizing.py`) |
| `design/` | `sizing.py`: DC sweeps of the output stack at the drain-trough condition and the load-line equations |
| `rtl/` | `sbpa_seq.sv`, the wake sequencer; `synth.ys`/`synth.tcl` (Yosys) and `to_spice.py` |
| `tb/` | plain ngspice decks, one a bench; `blk_core.sp`, the output stage's own block bench |
| `meas/` | FFT, P1dB, PAE, settling and stress figures (`rf.py`), the benches' post (`post.py`), the stress bench's two-pass search (`stress.py`) |
| `tests/` | tests of the measurement code and the netlists; inputs in `tests/cases/` |
| `signoff/` | `sbpa.toml` (configuration), `sbpa.limits.toml` (locked), `pending` |
| `doc/` | `review.md` (the design review's findings and their runs), `design_review.rst` (second review), `failures.md` (design failures: cause and fix), plots and `plots.py` |

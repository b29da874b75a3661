# sbpa: 2.45 GHz differential class-AB power amplifier

sbpa is a hard IP power amplifier for the transmitter of a duty-cycled 2.4 GHz sensor radio, on SKY130
(sky130A). It delivers at least 15 dBm at 1 dB compression into 50 ohm at 2.45 GHz from a 3.0-3.6 V
supply over -40 to 85 C, and wakes from power-down to full output in under 100 ns.

A class-A differential cascode driver feeds a class-AB output stage of thin-oxide common-source devices
(M1) under thick-oxide cascodes (M2). Each cascode gate (g2) is self-biased from its own drain through
an Rb-Cb network, so the gate follows the drain and the drain swing is shared between M2 and M1. While
the amplifier wakes, fast-charge switches tie each g2 to a charge-only copy of its DC level and each of
M1's gates to its bias, and a small synthesised sequencer orders the wake from EN. A replica mirror sets
each side's quiescent current from the radio's 10 uA reference.

The circuit is SPICE on the PDK's devices. The baluns and inductors are lumped models with a Q of 15 and
stand outside the drawn core. The output stage with its self-bias networks and replica mirror
(sbpa_core) is drawn in Magic from the PDK's generators. The driver, the bias block, the level shifters
and the sequencer (synthesised to sky130_fd_sc_hd cells) are schematics.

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

| block | contents |
|---|---|
| sbpa_inbal | input transformer balun, 50 ohm single-ended to the driver gates, centre tap carrying the driver's gate bias vcm (lumped) |
| sbpa_driver | differential cascode driver on a tail current source, 50 ohm input termination, drain resistor |
| sbpa_core | output stage of both sides with M1 in four switched slices, their interstage capacitors Cc, gate switches and gate-bias resistors, Rb-Cb networks and their switches, replica chain, charge chain, replica mirror (drawn) |
| sbpa_trap | second-harmonic trap from each drain to VSS and their common-mode damper (lumped inductors, MIM capacitors) |
| sbpa_outbal | output transformer balun, drains to 50 ohm, centre tap fed from VDD (lumped) |
| sbpa_trap3 | third-harmonic trap from RFOUT to VSS, L-C at 7.35 GHz (lumped inductor, MIM capacitor) |
| sbpa_bias | IREF input and keeper, the core's reference current, the driver's vcm and vcasd, switched |
| sbpa_lvlshift | one bit from VDIG to VDD, true and complement, six instances (bias_on, fc, drv_on, sl1-sl3) |
| sbpa_seq | wake sequencer, clock gated by EN |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| rfin | input | RF | RF input, 50 ohm single-ended, 2.45 GHz |
| rfout | output | RF | RF output, 50 ohm single-ended |
| vdd | supply | | 3.0-3.6 V, RF path, bias and level shifters (output balun centre tap) |
| vdig | supply | | 1.62-1.98 V, sequencer and the level shifters' input stage |
| vss | ground | | common ground |
| iref | input | analog | 10 uA reference current sunk by the pin, from the radio, gated with EN (see Power-down and IREF) |
| en | input | vdig | enable, high for operation, synchronous to clk |
| clk | input | vdig | sequencer clock, 64 MHz |
| rst_n | input | vdig | asynchronous clear, active low; must be low, or EN low, while VDIG comes up, because the flops have no power-on reset |
| fccnt2, fccnt1, fccnt0 | input | vdig | fast-charge count FCCNT[2:0], held static |
| pwr1, pwr0 | input | vdig | output-power setting PWR[1:0]: 3 full power, 2, 1 and 0 about 3, 6 and 9 dB under it; sampled at the wake |

## Modes and the wake sequence

| mode | condition | bias_on | fc | drv_on | state of the amplifier |
|---|---|---|---|---|---|
| power-down | EN low or RST_N low | 0 | 0 | 0 | every bias path open, g2 and the bias nodes pulled to 0 V, IREF pin held by the keeper |
| clock wait | EN high, before the first CLK rising edge | 0 | 0 | 0 | as power-down, the radio's reference recharges the IREF pin |
| charge | FCCNT clock periods from the first edge | 1 | 1 | 0 | bias on, each g2 tied to the charge chain and each on slice's M1 gate to vb1, driver off |
| run | after the charge | 1 | 0 | 1 | g2 held by Rb-Cb, driver on, RF at the output |

EN is launched by the radio just after a CLK rising edge, and the next rising edge starts the charge.
The fast-charge switches open and the driver turns on at the same edge, FCCNT periods later. The
datasheet count is FCCNT = 2 at 64 MHz, so the charge lasts 31.25 ns and the release falls at most 46.9
ns after EN. Every wake figure below is at this count. With FCCNT = 0 the charge is skipped, the first
edge goes straight to run and g2 settles through Rb-Cb alone. The wake figures do not cover that case.

PWR is sampled at the first CLK rising edge after EN, the edge that starts the charge, and held until
power-down. A change of PWR while EN is high takes effect at the next wake. Each side's M1 is split into
four slices: slice 0 is on whenever bias_on is high, and slice k (k = 1, 2, 3) while bias_on is high and
the held PWR is k or more. An off slice has its gate held at VSS and its bias resistor opened.

EN low, or RST_N low, clears the sequencer at once without a clock, so the amplifier turns off even if
the clock has already stopped. Every flop is clocked through a latch clock gate
(sky130_fd_sc_hd__dlclkp_1) enabled by EN, so no flop's clock toggles in power-down while CLK runs.

### Power-down and IREF

The radio must gate its reference off in sleep and start it together with EN. In power-down a keeper of
a few hundred nA from VDD (three 0.42/20 um thick pfets in series, off in run) feeds the IREF input
diode, so the pin rests a little under its run voltage (0.69-0.73 V at 85 C, extracted, CI run) and the
reference has little to recharge at wake. The reference alone charges the rest of the way, so the wake
figures hold with at most 1 pF on the IREF pin and the reference at 10 uA within 0.2 ns of EN, as on the
wake bench; more capacitance or a slower start lengthens the wake. The keeper's current is part of the
power-down figure. A reference left running in sleep would add its 10 uA to the power-down current, and
the 5 uA limit would not be met.

## Electrical characteristics

Every figure in this section is from the CI run of 2026-12-23 on commit 31b95d3 (`.ci/run` on a clean
clone, which ran `signoff run` on both configurations of the project) unless it names another run. The
figures are at full power (PWR = 3) unless they name a setting. Figures marked **extracted** are on
sbpa_core's extracted netlist with the other blocks as schematics and lumped baluns and inductors.
Minimum and maximum are taken over the five corners below, and typical is tt.

| corner | process | VDD | VDIG | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.8 V | 27 C | nominal |
| ss_hot | ss | 3.0 V | 1.62 V | 85 C | high |
| ss_cold | ss | 3.0 V | 1.62 V | -40 C | high |
| ff_cold | ff | 3.6 V | 1.98 V | -40 C | low |
| ff_hot | ff | 3.6 V | 1.98 V | 85 C | low |

The source is 50 ohm, and input power is its available power. Pout is the fundamental into the 50 ohm
load. PAE is (Pout - Pin) / Pdc with Pdc drawn from VDD and VDIG. Small-signal gain is taken at -35 dBm
and checked linear against -30 dBm within 0.05 dB. The rated drive is +3 dBm.

### RF performance

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| output power at 1 dB compression | 2.45 GHz | 16.13 | 20.02 | 20.92 | >= 15 | dBm | extracted |
| PAE at P1dB | | 23.2 | 38.9 | 39.4 | >= 20 | % | extracted |
| small-signal gain | -35 dBm in | 15.45 | 18.90 | 20.38 | >= 14 | dB | extracted |
| small-signal gain | ff, 3.0 V, 85 C, RC low, -35 dBm in | 14.36 | | | >= 14 (own row) | dB | extracted |
| output power at 1 dB compression | 2.400 and 2.4835 GHz, ss_hot | 15.55 | | 16.71 | >= 15 (own row) | dBm | extracted |
| PAE at P1dB | 2.400 and 2.4835 GHz, ss_hot | 20.7 | | 26.0 | >= 20 (own row) | % | extracted |
| small-signal gain | 2.400 and 2.4835 GHz, ss_hot; 2.400 GHz, ff_hot | 14.66 | | 16.36 | >= 14 (own rows) | dB | extracted |
| output power, woken by the sequencer | +3 dBm in | 17.02 | 20.48 | 21.58 | >= 15 | dBm | extracted |
| least mu, 0.1-10 GHz | run state | 1.038 | 1.039 | 1.039 | >= 1.0 | | extracted |
| S11 at 2.45 GHz | every setting | -44.0 | -44.0 | -15.3 | <= -10 | dB | extracted |
| second harmonic into 50 ohm | +3 dBm in, 8 mismatch samples at each corner | -78.5 | -70.8 to -54.6 | -50.0 | <= -30 (own row) | dBm | extracted |
| third harmonic into 50 ohm | same runs | -35.2 | -28.0 to -24.1 | -12.2 | <= -10 (own row) | dBm | extracted |
| sbpa_core alone, P1dB | through the driver's tank impedance | 18.21 | 19.86 | 21.14 | >= 15 | dBm | extracted |

The band edges' least P1dB, PAE and gain at ss_hot are at 2.4835 GHz; the gain at 2.400 GHz at ff_hot is
14.95 dB. The gain's least case in the stated ranges is ff at 3.0 V and 85 C with low resistors and
capacitors, which the five corners skip: 14.36 dB at 2.45 GHz on the compression bench. The same run with
a 1.7 ps time step instead of the bench's 13.6 ps gives 14.28 dB, and the stability bench's S21 there
14.17 dB, so the bench reads this gain up to 0.19 dB high (`signoff sim signoff/sbpa.toml compression
stability --corner ff_hot --at vdd=3.0 --at vdig=1.62` on this design, and its compression deck run again
by hand with the finer step, extracted). The least mu falls at the low end of the sweep, 0.1 GHz, where the passive baluns set it. The
hot corners have the least gain and ss_hot the least P1dB, because the gate switches' on-resistance and
the driver's transconductance both fall hot.

### Output-power step

Each setting at the rated +3 dBm drive, from the step bench (one compression run a setting and corner to
+9 dBm), each side's quiescent current from the iq bench (run state, no RF) and S11 from the stability
bench, extracted. "Backed off" is full power's PAE at the same Pout, its drive reduced.

| corner | PWR | Pout, dBm | step, dB | PAE, % | full power backed off, PAE, % | Pdc, mW | Iq a side, mA | S11, dB |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 20.42 |  | 40.6 |  | 266 | 7.31 | -44.0 |
| tt | 2 | 17.98 | -2.43 | 29.5 | 29.3 | 206 | 4.67 | -43.9 |
| tt | 1 | 15.04 | -5.38 | 19.0 | 19.1 | 158 | 3.07 | -43.8 |
| tt | 0 | 12.60 | **-7.82** | 12.6 | 13.1 | 128 | 2.15 | -43.8 |
| ss_hot | 3 | 16.92 |  | 25.7 |  | 183 | 7.21 | -15.3 |
| ss_hot | 2 | 13.37 | -3.54 | 14.9 | 15.5 | 132 | 4.59 | -15.3 |
| ss_hot | 1 | 10.03 | -6.89 | 8.0 | 9.0 | 101 | 3.01 | -15.4 |
| ss_hot | 0 | 7.34 | -9.58 | 4.1 | 5.5 | 83 | 2.11 | -15.4 |
| ss_cold | 3 | 20.12 |  | 40.8 |  | 248 | 7.08 | -16.0 |
| ss_cold | 2 | 17.51 | -2.61 | 29.6 | 29.7 | 184 | 4.50 | -16.0 |
| ss_cold | 1 | 14.39 | -5.73 | 18.7 | 19.1 | 137 | 2.94 | -16.0 |
| ss_cold | 0 | 11.86 | -8.27 | 12.2 | 12.9 | 110 | 2.06 | -16.0 |
| ff_cold | 3 | 21.61 |  | 42.6 |  | 335 | 7.32 | -16.6 |
| ff_cold | 2 | 19.05 | -2.56 | 30.8 | 30.5 | 255 | 4.68 | -16.6 |
| ff_cold | 1 | 15.89 | -5.73 | 19.4 | 19.5 | 189 | 3.09 | -16.6 |
| ff_cold | 0 | 13.33 | -8.28 | 12.9 | 13.2 | 152 | 2.17 | -16.6 |
| ff_hot | 3 | 18.91 |  | 28.9 |  | 263 | 7.56 | -17.2 |
| ff_hot | 2 | 15.65 | -3.26 | 17.9 | 17.9 | 194 | 4.85 | -17.2 |
| ff_hot | 1 | 12.40 | -6.51 | 10.4 | 10.7 | 148 | 3.21 | -17.2 |
| ff_hot | 0 | 9.79 | -9.12 | 6.2 | 6.9 | 122 | 2.26 | -17.2 |

The step windows are -3, -6 and -9 dB within 1 dB, and a lower setting's PAE must be at least full
power's backed off (own rows). The -3 and -6 dB steps are met at every corner. The -9 dB step misses at
tt, and the step's PAE misses at every corner by 0.35-1.43 points; both are out of reach on the analysis
and attempts in `doc/failures.md` and stay open in `signoff/pending`. Each side's quiescent current is
within 8.0 % of the slices on times 36 times the replica's current at every setting and corner.

Over the five corners and the five crossings of `make crossings` (Crossings of the specification's
ranges, nominal devices, extracted), the steps at +3 dBm span the following.

| setting | window, dB | five corners, dB | corners and crossings, dB | outside the window |
|---|---|---|---|---|
| PWR = 2 | -4 to -2 | -2.43 to -3.54 | -2.13 to -3.54 | none |
| PWR = 1 | -7 to -5 | -5.38 to -6.89 | -5.01 to -6.89 | none |
| PWR = 0 | -10 to -8 | -7.82 to -9.58 | -7.44 to -9.58 | tt (-7.82); ff, 3.6 V, -40 C, RC high (-7.44); tt, 3.45 V, 0 C (-7.48) |

The step is narrowest where full power is most compressed at +3 dBm, which is cold with a high supply.

### Harmonics

Harmonics into 50 ohm at the rated +3 dBm drive, full power, the worst of 8 fixed-seed mismatch samples at
each corner, from `make notrap` on the circuit of commit 31b95d3, which is this design's (Harmonics with and
without the traps, extracted). The circuit without its second-harmonic traps has its output balun retuned
without them, and the circuit without its third-harmonic trap has the secondary's capacitor in the trap's
place. The unbalanced cases have one primary half of the output balun longer by the share given, nominal
devices, both traps in.

| corner | H2, dBm (dBc) | H3, dBm (dBc) | H2 without the 2f0 traps, dBm | H3 without the 3f0 trap, dBm | H2, one half 5 % / 10 % longer, dBm |
|---|---|---|---|---|---|
| tt | -54.6 (-74.8) | -24.1 (-44.6) | -43.8 | -5.9 | -38.8 / -32.3 |
| ss_hot | -53.4 (-70.0) | -27.5 (-44.4) | -45.8 | -13.5 | -40.0 / -33.7 |
| ss_cold | -50.0 (-69.7) | -16.1 (-36.4) | -42.9 | -0.3 | -33.9 / -27.2 |
| ff_cold | -53.0 (-74.1) | -12.2 (-34.1) | -42.5 | -3.1 | -36.1 / -31.2 |
| ff_hot | -56.5 (-75.1) | -27.0 (-45.4) | -46.3 | -20.7 | -41.9 / -35.5 |
| limit | <= -30 | <= -10 (own row) | | | |

The limit of -10 dBm on H3 assumes the radio's board filter gives about 20 dB at 7.35 GHz, so the antenna
sees -30 dBm or less. The output balun's primary halves must match within 5 % to keep H2 at or under -30
dBm at every corner; at 7 % ss_cold reads -30.6 dBm. The third-harmonic trap costs 0.17 dB of P1dB and
0.95 point of PAE at ss_hot, and the second-harmonic traps 0.47 dB and 2.74 points there (`make notrap`, the
same runs).

### Stress

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| peak stress over rating | +9 dBm in, 3 dB or more past compression, power-down, wake, EN falling | 0.70 | 0.83 | 0.91 | <= 1.0 | | extracted |
| input-device gate oxide, \|Vgs\| / 1.95 V | same run | 0.77 | 0.85 | 0.87 | <= 1.0 | | extracted |
| peak stress over rating, both stages | every setting, to +9 dBm | 0.70 | 0.84 | 0.91 | <= 1.0 | | extracted |
| gate oxide, input devices of both stages | every setting, to +9 dBm | 0.78 | 0.90 | 0.90 | <= 1.0 | | extracted |

The stress ratio is the worst over time, both sides and both stages of the cascode's gate-drain voltage
over 5.0 V and the input device's larger of Vds and Vdg over 1.95 V.

The absolute maximum input is +9 dBm, at least 3 dB past full power's compression at every corner and
setting (full power's input P1dB is at most +5.57 dBm, at ff_hot). At +9 dBm the stress rows read at most
0.91 at the five corners, at ff_hot. At the crossing at ff, 3.6 V, -40 C with high resistors and
capacitors (`make crossings`, nominal devices) slice 0's M1 reaches 1.026 of its drain-gate rating, so
+9 dBm is over that rating there, and the oxide ratio is 0.992. That crossing is open in `signoff/pending`.

### Wake and bias

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| EN to output within 0.5 dB of final | FCCNT = 2 at 64 MHz, +3 dBm, IREF source as in Power-down and IREF | 53.1 | 54.3 | 60.0 | <= 100 | ns | extracted |
| same, in linear operation | -20 dBm in | 60.0 | 64.9 | 78.4 | <= 100 (own row) | ns | extracted |
| same, at PWR = 0 | +3 dBm, ss_hot only | | | 60.0 | <= 100 | ns | extracted |
| self-bias start-up, every bias node within 2 % | +3 dBm run | 61.2 | 64.6 | 68.9 | <= 100 | ns | extracted |
| g2 at release, off its final value | same run, one-period running mean | 0.18 | 0.36 | 0.49 | <= 2 | % | extracted |
| replica loop phase margin | run state, every setting | 53.5 | 56.5 | 60.0 | >= 45 | degrees | extracted |
| each side's Iq at full power | run state, no RF | 7.08 | 7.31 | 7.56 | 6.09-8.23 | mA | extracted |
| each side's Iq against the slices on x 36 x the replica's | every setting | | 7.1 | 8.0 | <= 15 | % | extracted |
| level shifter delay, worst 50 % | VDD 3.0/3.6 V, VDIG 1.62/1.98 V, 2 pF load | 1.68 | 2.50 | 3.00 | <= 4 | ns | schematic |

At the rated drive the wake ends with the driver's turn-on and the output's last creep as the bias
settles. In linear operation it ends as M1's gates recover from the kick at the release (Fast charge and
the charge chain, in Design), slowest at ss_hot. Every wake figure takes its final value from the last 48
periods of a run to EN + 170 ns, which agree within 0.05 dB with the 48 periods before them. The
start-up row watches g2, the gates of every slice that is on, vb1, vgr, vg2c, iref_core, the driver's
vcm and vcasd, and the IREF pin.

### Supply

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| quiescent power | run, no RF, tt 3.3 V only | | 83.2 | | <= 120 | mW | extracted |
| power-down current, VDD + VDIG + IREF | 85 C, EN low, CLK running, reference off; sequencer cells without junction or wiring capacitance, which leaves out part of the running clock's current | 0.98 | 1.19 | 1.53 | <= 5 | uA | extracted |
| IREF pin voltage in power-down | 85 C, reference off | 0.69 | 0.71 | 0.73 | 0.5-1.5 | V | extracted |

### Bus currents

The drawn core's bus currents at each corner's P1dB drive (`make buses`, Bus currents of the drawn core,
run on this design, extracted), the worst corner of each bus, on the narrowest segment that carries the
pin's whole current, against the kit's limits at 90 C (met4 6.8 mA/um average and 14.9 mA/um RMS).

| bus | average, mA | RMS, mA | segment | average, share of limit | RMS, share of limit | corner |
|---|---|---|---|---|---|---|
| dp, dn | 38.2 | 72.3 | met4, 8 um | 70 % | 61 % | ff_cold |
| vss | 78.9 | 85.7 | met4, 12 um | 97 % | 48 % | ff_cold |
| vdd | 2.6 | 2.6 | met4, 2 um | 19 % | 9 % | ff_cold |

The vss bus is at 97 % of its average limit at ff_cold's P1dB drive. The buses were not run at the
absolute maximum input, where the average current is higher.

### Mismatch

Eight fixed-seed mismatch samples at tt in the same CI run (extracted) gave the following.

| parameter | range over 8 samples | limit | unit |
|---|---|---|---|
| output power at 1 dB compression | 19.86 to 20.24 | >= 15 | dBm |
| stress ratio, compression bench to +9 dBm | 0.80 to 0.86 | <= 1.0 | |
| each side's quiescent current against the slices on x 36 x the replica's, PWR = 3, 2, 1, 0 | 0.7-6.6, 0.8-8.9, 0.7-10.4, 2.3-13.6 | <= 15 | % |
| second harmonic at +3 dBm | -91.4 to -74.8 | <= -35 (stretch) | dBc |

The lowest setting's Iq spread is the widest, because slice 0's 40 fingers face the replica's 4, and M2,
which is not sliced, runs there at a lower current density than the replica's 6 fingers of M2r.

### Crossings

The crossings of the specified ranges that the five corners skip (slow and cold at 3.6 V, fast and hot
at 3.0 V, passives against transistors at both ends, and tt at 0 C and 3.45 V, where the step is
narrowest) were run outside CI on the extracted core with nominal devices (`make crossings`, Crossings of
the specification's ranges, run on this design). Besides the step's out-of-reach rows, two figures miss
there, and each stays open in `signoff/pending`:

| crossing | figure | value | limit |
|---|---|---|---|
| ff, 3.6 V, -40 C, RC high | stress ratio at +9 dBm (slice 0's M1 drain-gate), stress and step benches | 1.026, 1.022 | <= 1.0 |
| ff, 3.0 V, 85 C, RC low | small-signal gain at 2.400 GHz | 13.55 dB | >= 14 dB |

### Model and logic

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| model P1dB minus transistors | same corner, signed | -0.33 | -0.04 | -0.04 | within +-0.5 | dB | model against extracted |
| model output at PWR = 1 minus transistors | +3 dBm in, same corner, signed | -0.35 | -0.35 | +0.16 | within +-0.5 (own row) | dB | model against extracted |
| model wake minus transistors | FCCNT = 2, +3 dBm, the RF path with ideal sequencer edges | -2.1 | -1.1 | +0.1 | printed | ns | model against extracted |
| same, in linear operation | -20 dBm in | -1.2 | -1.2 | +0.3 | printed | ns | model against extracted |
| model P1dB | | 15.80 | 19.98 | 20.66 | >= 15, >= 17 at tt (own rows) | dBm | model |
| two-tone IM3 at 6 dB back-off | total input power 6 dB under the input P1dB; optimistic, because the model's AM-PM is up to 5.1 degrees low at tt (Model) | -43.2 | -43.2 | -34.4 | <= -30 (stretch) | dBc | model |
| sequencer testbench failures | Icarus, RTL around the model | | 0 | | 0 | | RTL |
| unknown outputs after reset | Icarus, RTL and netlist | | 0 | | 0 | | RTL, netlist |
| worst setup slack | routed, slow and fast, 5 % derate | | 2.150 | | >= 0 | ns | routed |
| worst hold slack | routed, slow and fast, 5 % derate | | 0.222 | | >= 0 | ns | routed |
| routing DRC and antenna violations | routed | | 0 | | 0 | | routed |

## Curves

The curves are drawn by `make plots` at tt from `signoff sim signoff/sbpa.toml compression wake step
--corner tt`, with sbpa_core extracted and the other blocks as schematics. Each plot's title names its run.

![Pout, gain and PAE against available input power at tt (extracted)](compression_tt.png)

![Wake at tt, FCCNT = 2 at 64 MHz: output power at +3 and -20 dBm in, and the bias nodes' one-period means at +3 dBm, from EN (extracted)](wake_tt.png)

The output-power step at tt is drawn by `make plots` from the compression deck at each setting, swept
from -20 to +9 dBm, extracted. At the rated +3 dBm the settings give 20.4, 18.0, 15.1 and 12.6 dBm, steps
of -2.4, -5.4 and -7.8 dB. Against full power with its drive backed off to the same output, PAE at the
rated drive is 0.16 point higher at PWR = 2 and 0.14 and 0.53 point lower at PWR = 1 and 0 (step bench,
CI run).

![Pout against available input power at each PWR setting, and PAE against Pout beside full power backed off in drive, tt (extracted)](step_tt.png)

![sbpa_core as drawn, 425 x 368 um](sbpa_core_layout.png)

## Design

Sizes and design values in this section are those of the netlists and of `design/sizing.py`. A figure
given as the reason for a choice comes from the bench run recorded with it in the design failure notes
(sbpa design failures: cause and fix), schematic unless the note concerns the drawn core.

### Output stage and load line

Each side is sized by the load line at 3.0 V with an output-network efficiency of 0.7 and a design power
of 17 dBm, 2 dB over the floor. DC sweeps of one M1-M2 stack at the drain-trough condition (g2 at its
own trough, ss_cold and ss_hot, 3.0 V) give the knee and the peak current densities. The worst knee
(0.78 V, ss_hot) gives V1 = 2.0 V, I1 = 35.8 mA and Ropt = 55.9 ohm a side (112 ohm differential). The
peak current is 71.6 mA and the quiescent current 0.2 I1, 7.2 mA a side.

| device | size | reason |
|---|---|---|
| M1, nfet_01v8 | 495 um, L 0.15, 144 fingers in slices of 40, 18, 32 and 54 | 1.25 x Ipeak/Jpeak, so the lower density at Iq keeps the class-AB gain flat; slices in whole fingers |
| M2, nfet_g5v0d10v5 | 1384 um, L 0.5, 144 fingers | carries Ipeak with its gate at the trough, 3.5 x M1 |
| Cc | 1.76 pF, one MIM a slice | 2.5 x M1's input capacitance |
| Rcs | 2.93 kohm over the slices, 144/n times that for a slice of n fingers | M1's gate bias from vb1, high against the gate's reactance at 2.45 GHz |
| Rcs switch, nfet_g5v0d10v5 | 8 um, L 0.5 | opens Rcs at vb1 when the slice is off, and carries the fast charge |
| gate fast charge, nfet_g5v0d10v5 | 4 um, L 0.5, on fc_hv | bypasses Rcs during the charge; its channel charge is left on the gate at the release |
| gate switch, nfet_g5v0d10v5 | 4 um a finger of M1, L 0.5, gate fed through 20 kohm | series between a slice's Cc and its gate; its gate floats at 2.45 GHz |
| off branch | the same nfet and a MIM of 1.44 x the slice's Cin, held at vb1 by a resistor like Rcs | keeps op/on's capacitance when the slice is off |
| Cb | 8.56 pF, five 29.1 um MIM units | k = Cgd2 / (Cg2 + Cb) = 0.045 |
| Rb, Rg | 15.6 kohm, 1.74 kohm | g2 = vgr + 0.1 (VDD - vgr), 15 ns with g2's 9.6 pF |

These are the design values of `design/sizing.py` (`make sizing`, schematic sweeps at the corners
named), which writes them to `cir/sizing.spice` with the sweeps' record. The output balun's efficiency
into 112 ohm differential is 0.775 by the same script, tuned with the second-harmonic traps and their
damper and the third-harmonic trap (0.794 without the third-harmonic trap, 0.847 without any).

### Output-power step

Each side's M1 is four slices. Slice 0 is on whenever the amplifier is biased, and slice k (k = 1, 2, 3)
while PWR is k or more, so PWR = 3, 2, 1 and 0 leave 144, 90, 58 and 40 fingers on. Each slice's Cc
reaches its gate through a series nfet switch; the slice's Rcs reaches vb1 through an nfet of its own,
which also carries the gate's fast charge. An off slice opens both, holds its gate at VSS behind the switch and ends its Cc in an off branch
of about the slice's input capacitance with the gate wiring, so the driver's tank sees about the same
capacitance at every setting and stays tuned, and an off slice draws nothing from vb1. The switch's gate
is fed through 20 kohm and follows the channel at 2.45 GHz, so the switch conducts over the gate's whole
swing; a switch whose gate sat on the control line pinched off near the gate's peaks and compressed the
stage. The switches' loss loads the driver, whose drain resistor is therefore 2.4 kohm and its tail 7.0
mA.

The lower settings are nearly linear at +3 dBm, and at PWR = 1 and 0 their gain even rises by up to 1.4 dB
there at tt (`make plots`, extracted), while full power is 0.5-2.5 dB compressed, depending on the corner's
gain. Each step therefore moves by about 1.1-1.8 dB over the corners, against a window of 2 dB (step bench,
CI run of commit 31b95d3, extracted). The slices are set in whole fingers
(40, 18, 32 and 54) so that the -3 and -6 dB settings stay within 1 dB at the five corners. The -9 dB
step then reads -7.82 dB at tt, and 38.5 fingers for slice 0 would centre it. It and the step's PAE are
out of reach on the analysis and the attempts in `doc/failures.md` and stay in `signoff/pending`. At the
crossings the spread is wider still: the -6 dB step reads -5.01 dB at ff, -40 C, 3.6 V with high
resistors and capacitors, 0.01 dB inside its window (Output-power step, in Electrical characteristics). The replica is unchanged,
so each side's quiescent current scales with the slices on.

### Second-harmonic trap

A series 1.5 nH inductor (Q 15 at 4.9 GHz, lumped) and a 0.70 pF MIM from each drain to VSS resonate
at 4.90 GHz. The inductor is kept small so that the MIM's spread leaves the trap well under the drains'
common-mode impedance at 2f0. At 2.45 GHz each trap looks like 0.94 pF, which the output balun's primary
absorbs (0.75 nH a half against 1.1 nH without the traps). Above 2f0 the traps are inductive and
resonated with the drains' common-mode capacitance near 4f0, which lifted the drain's peak and the
cascode's stress; a 0.5 pF MIM from each drain to a midpoint with 20 ohm from there to VSS damps that
resonance and leaves the differential signal alone.

### Third-harmonic trap

H3 leaves the drains differential, so the second-harmonic traps do nothing for it, and above 2f0 they
raise the drains' impedance. It is taken out on the 50 ohm side: a series 0.45 nH inductor (Q 15 at
7.35 GHz, lumped, its resistance set at 3f0) and a 0.98 pF MIM from RFOUT to VSS. Its notch is set at
7.35 GHz with the MIM halfway from typical to its cap-high corner, which puts the slow corners 2.5 % under
3f0 and the fast corners 9 % over it, so both keep most of the notch; the small inductor keeps the
detuned trap's reactance low. At 2.45 GHz the trap looks like 1.10 pF, most of the secondary's tuning,
whose own MIM falls to 0.20 pF. The balun's windings stay as tuned without the trap (0.75 nH a primary
half, 1.15 nH secondary); windings retuned around the trap read slightly more efficient in
`design/sizing.py` but lost more P1dB and PAE at ss_hot in transistor runs. The balun's efficiency is
0.775 with both traps. A radio still needs a board filter after sbpa, about 20 dB at 7.35 GHz for
-30 dBm of H3 at the antenna.

### Self-biased cascode

Rb runs from each drain to g2 and Rg from g2 to vgr, a node made in the replica chain as a copy of M2's
threshold with body effect plus a fixed overdrive. g2's DC is about 2.2-2.3 V and moves only 0.1 V per
volt of VDD. Cb holds g2 as an RF ground, so g2 follows the drain by k, 0.045 from the drain alone and
about 0.07 in operation because x's swing couples in through M2's Cgs. The cascode then sees (1 - k) of
the drain swing between gate and drain. A larger k was tried and moved too much swing onto M1's drain,
raising its stress and the mid-drive gain dip, so Cb is kept large.

g2 carries about 9.6 pF (Cb, M2's gate and the switches), and (Rb || Rg) gives it a 15 ns time constant,
inside the 20 ns that the RF onset's shift of g2's mean allows. Every switch on g2 passes about 2.4 V,
where a thick nfet gated at VDD would be below threshold. Rb's series switch Sb is therefore a pfet on
en_hv_b at g2's side, and the fast-charge switch Sfc is a transmission gate whose pfet carries the 2.4 V
and whose nfet carries the start from 0 V. A thick nfet pulls g2 to 0 V in power-down.

### Fast charge and the charge chain

The replica chain (Rbc, Rgc and the diodes M2v over M1v) is a 1:1 copy of Rb:Rg at 0.6 kohm and about
1.8 mA, and its node vg2c is g2's DC copy. It cannot also charge both g2 nodes in the 31 ns of charge,
because its source impedance (about 0.3 kohm with its diodes) into 19 pF left vg2c itself 2 % short. The
fast charge is therefore fed from a separate charge chain of three copies of the replica chain, powered
only while fc is high, at a third of the impedance and with no run current. Its diodes are narrower than
three copies by 1 + 2 R_chain / (Rb + Rg), because the run diodes also carry both g2 nodes' Rb-Rg
current, so both chains run at one density and vgrf equals vgr. g2 at the release is within 0.50 % of
its final value at every corner (extracted, CI run). The wake row counts from EN with the reference
starting at EN, and the release falls about 46 ns after EN on the wake bench, where EN rises 1 ns after
a clock edge.

Each slice's M1 gate is held at VSS in power-down and must reach vb1 by the release. Through Rcs alone,
with the slice's Cc, its gate switch's channel, its wiring and the switch in series with Rcs, it took
21-23 ns at ss_hot, and the wake in linear operation, where the output follows M1's transconductance,
ran past 100 ns. A 4 um thick nfet on fc_hv therefore bypasses each slice's Rcs during the charge. It
reaches vb1 through Rcs's own switch, 8 um wide for it, so an off slice's gate stays at VSS. At the
release the switch's channel charge and the driver's DC drop at op, coupled through Cc, leave each gate
about 20 mV under vb1, and Rcs restores it in 8-20 ns, slowest at ss_hot. This recovery sets the wake in
linear operation. At the rated drive the compressed stage hides it. A dummy switch on fc_hv_b took most of
the kick back but cost about 0.2 dB of the gate's drive, so it is not used.

### Replica mirror loop

The quiescent current is set by a replica of four fingers of M1 (1:36) at 200 uA of iref_core, under six
fingers of M2. One finger each (1:144) gave each side's quiescent current a sigma of about 10 % under
mismatch. M2r's gate sits at vg2c, so M1r's drain follows M1's drain x. At the low settings M2 runs at the
slices' share of its full-power density, and M2r's lower density keeps xr nearer x there, at 1.5 % less
current at full power. A thick follower (Msf) from
M2r's drain drives vbf, which is joined to vb1 in the top level, and vb1 feeds both M1 gates through
Rcs. vbf and vb1 are separate ports of sbpa_core, so the loop bench can break the loop with Tian's probe
without moving its DC point. Its phase margin is 53.5 degrees or more at every setting (extracted, CI run).

### Driver

The driver's two common-source devices (160 um each, about 3.5 mA a side at tt) share a tail current
source mirrored from IREF, 20.7 x Ik with Ik = 340 uA, about 7.0 mA at tt. Driven hard, the pair
switches the tail from side to side and each side's fundamental current saturates at (2/pi) Itail.
Through the tank (the Q-15 inductor, the 2.4 kohm differential drain resistor, the output stage's gate
switches and gate bias in parallel) this is the driver's saturated swing. It
is set by the reference and a poly resistor, not by VDD or the transistors' process, and it caps M1's
gate at any drive. The tail also holds the stack's total current constant, so the pair's square-law
second harmonic no longer appears in common mode on M1's gates (it put about 13 % there with the sources
at VSS). 15 ohm of source degeneration straightens the pair's transfer up to the tail's limit.

vcasd is Ik into a diode stack of a cascode replica (MR2) over a tail replica (MTr), whose gate is the
tail's. MTr's drain hangs one Rm drop below its gate so that its Vds matches the tail's, because at L
0.15 um drain-induced barrier lowering would otherwise leave the tail about 30 % under its finger ratio.
vcm is a 1:16 replica of the CS devices over a poly resistor, which puts the tail node about 0.3 V above
VSS. Ik at 340 uA gives P1dB its margin at ss_hot and keeps M1 within its rating at +9 dBm cold at
3.6 V.

### Bias block

The 10 uA reference enters a thick nfet diode. A 20 uA mirror on the pin feeds a pfet diode, which gives
the core's 200 uA (9.6:1, with 4 % from channel-length modulation) and, through one more mirror stage,
the driver's 100 uA mirror. That extra stage keeps the pin (about 10 kohm with 1.2 pF) from seeing the
driver's switches at wake. The driver's mirror feeds vcm (260 uA) and vcasd (340 uA) through pfet series
switches. The mirrors use L = 1 um so that the currents hold within a few % from 3.0 to 3.6 V.

While the driver is off and the bias is on, steering devices keep the switched mirror outputs at their
run voltages, so nothing is dumped onto vcm or vcasd when the driver turns on. For vcm a pfet twin of
the series switch steers the current to VSS. For vcasd, whose series switch works in triode, a twin
steers Ik into a dummy of the driver's vcasd stack. An earlier nfet to VSS left the output at 0.3 V, and
its step at driver-on kicked the mirror gate and slowed vcm and vcasd to 8-9 ns.

### Level shifters

Each of bias_on, fc, drv_on and the three slice controls is shifted from VDIG to VDD by a cross-coupled thick pfet latch with
thick nfet pull-downs, followed by two-inverter buffers for each output, with no static current. The
sizing case is ss, -40 C, VDD 3.6 V with VDIG 1.62 V, where the pull-down has about 0.6 V of overdrive
against the pfet's 2.5 V. The latch pfets are therefore at minimum width and the pull-downs 8 um wide,
and one pull-down sinks 8.8 times the pfet's current there. The output stage of each buffer drives about
2 pF of switch gates in about 1 ns.

### Drawn core

sbpa_core is drawn by a Magic script from the PDK's generators and occupies 425 x 368 um (0.156 mm^2).
M1 and M2 are rows of units with the two sides mirror images interleaved about the centre, and the
replica's fingers sit at the centre of the rows they copy. M1's units are grouped by slice, slice 0
innermost, in the order of the Cc row above them, so each slice's gate track runs only over its own
group. Every RF net pair extracts within 0.45 % of its twin (`make extract` with the slices of 40, 18, 32
and 54 fingers). The gate switches' contacts are split over the
fingers to cut the coupling across them; the resistance this adds (about 0.7 ohm a side on slice 3's
switch, estimated) is not in the capacitance-only extraction. Cb and Cc are arrays of MIM units of at
most 30 um, written as repeated instances, and every resistor is at one of the generator's widths (0.69,
1.41 or 5.73 um). Each M2 unit has its own guard ring, because a shared ring left the tip implants of
neighbouring units too close. The extracted netlist has each device's parallel fingers merged into one
instance for each orientation, which agreed with the netlist finger by finger within 0.07 dB of gain
on the core before the output-power step.
The core passes DRC in Magic's full rules and KLayout's deck and matches its schematic in LVS (CI run).

The drawn core's buses at each corner's P1dB drive are in Bus currents, in Electrical characteristics.

### Tuning for the drawn wiring

The extraction adds about 0.44 pF on each drain and about 0.35 pF on each side's gates (the constants of
`design/sizing.py`, taken from an extraction with slices of 40, 18, 32 and 54 fingers). The output balun
and the driver's tank are tuned with these capacitances, which are named in `design/sizing.py` with the
gate switches' share at op set by runs of the whole path with the extracted core, so the driver's tank
inductance is 4.19 nH. A larger tank raises the gain at ff, 3.0 V, 85 C, the least in the stated ranges,
and lowers ss_hot's PAE at 2.4835 GHz, about 0.06 dB against 0.25 points for each 0.03 nH. The schematic of sbpa_core alone,
which carries no wire loads, is therefore detuned, and only the extracted core is judged.

## Model

`model/sbpa_model.sv` is a real-number SystemVerilog model of the amplifier's analog part, driven by the
sequencer's outputs. Its inputs are the input amplitude a_in (the peak voltage of the available wave into
50 ohm, Pin = a_in^2 / 100 ohm), EN, bias_on, fc, drv_on, the slice controls sl1, sl2 and sl3 (the held
PWR as a thermometer code), VDD and temperature. Its outputs are the output amplitude a_out across the
50 ohm load, the supply current, a ready flag (a_out within 0.5 dB of its final value) and the wake delay
from EN to ready. The model with `rtl/sbpa_seq.sv` is the whole IP with its pins, PWR included. It is two
memoryless stages in cascade, the driver from a_in to the differential amplitude a_if at op/on, and the
output stage from a_if to a_out:

    a_if  = s(t) F(a_in; g_drv, A_drv, p_drv, d_drv, c_drv)
    a_out = r(t) F(a_if; k_P g_st, A_st, p_st, d_P, c_P)
    F(x)  = y / (1 + (|y| / A)^(2p))^(1 / 2p),   y = g x (1 - d x^2 / (x^2 + c^2))

F is Rapp's law (gain g, saturated amplitude A, knee p) applied to a gain that steps by the share d
around the amplitude c. At full power (PWR = 3) k_P is 1 and d_P, c_P are the stage's own d_st, c_st. A
lower setting has fewer M1 fingers on, so its gain is the share k_P of full power's while its saturated
amplitude, which the load line sets, stays. Unloaded by compression, a lower setting shows the class-AB
gain rise up to 1.4 dB at +3 dBm (tt, `make plots`, extracted), so each has its own d_P and c_P. Each stage also has Saleh's phase law,
phi = alpha x^2 / (1 + beta x^2), which only the two-tone figure uses.

The driver's envelope s(t) is 0 until drv_on and then rises as 1 - exp(-(t - t_on - t_d) / tau). While the
reference and the gates' bias settle after bias_on, the output is short by

    r(t) = 1 - k_s exp(-(t - t_bias) / tau_s) / (1 + (a_in / a_s)^2)

(held at 0 or more), which sets the last half decibel of the wake. In linear operation the output follows
the gates' bias and the shortfall is whole; at a high drive the class-AB stage follows its swing and the
shortfall fades. The wake delay is thus the sequencer's clock wait and FCCNT periods plus the measured
turn-on and settling. k_s and tau_s are fitted at FCCNT = 2, so other counts extrapolate them. The supply current in run is the bias and core current with every
slice on, less each off slice's quiescent current, plus the driver's after drv_on, plus a linear and a
square term in a_out. In power-down it is the power-down deck's VDD + VDIG + IREF at the corner, held at
every temperature because the IREF keeper and the logic set it (1.20 uA at tt 27 C from the model bench and
1.19 uA at tt 85 C from the power-down bench, CI run of commit 31b95d3, extracted). Each stage's g and A move with VDD and temperature by first-order coefficients, and the other
parameters hold at the corner where they were fitted.

The parameters come from simulations that the `model` bench makes at each corner, with sbpa_core
extracted, all at once. The driver block is the input balun, the bias block, the driver and its tank,
loaded by the drawn core with its drains held at VDD. The stage block is the drawn core with its output
balun into 50 ohm, fed by a current injected at op/on beside the quiet driver, so it sees the driver's own
output impedance. It runs at full power over eight levels and at each lower setting over three (the
small-signal reference and the swings around the rated drive). The core's input admittance changes with
its output swing, which the driver block lacks, so the driver block's interface voltage is carried over by
the two blocks' measured admittances. The turn-on comes from the RF path woken at +3 dBm by the
sequencer's edges at FCCNT = 2 (`tb/model_wake.sp`, the level shifters in the path, the sequencer's cells
not), k_s and tau_s from the same path woken at -20 dBm, and a_s from the share at +3 dBm on that tau_s. The VDD and temperature coefficients are the typical defaults', fitted by `make
model-defaults` on both blocks run again 0.3 V and 30 C inside tt's ranges; at the fit point they multiply
zero, so they do not move the bench's figures. The bench then sweeps the model in Icarus in 0.05 dB steps,
finds its P1dB against its -35 dBm gain, takes its output at PWR = 1 and +3 dBm and its wake, and runs the
whole path's own compression search at full power and at PWR = 1 on transistors, which the fit never sees.

| corner | P1dB, model / transistors, dBm | difference, dB | Pout at PWR = 1, +3 dBm, model / transistors, dBm | difference, dB | wake at +3 dBm, model / transistors, ns | wake at -20 dBm, model / transistors, ns | IM3, dBc | power-down, uA |
|---|---|---|---|---|---|---|---|---|
| tt | 19.98 / 20.02 | -0.04 | 14.69 / 15.04 | -0.35 | 52.4 / 53.5 | 64.1 / 65.3 | -43.2 | 1.20 |
| ss_hot | 15.80 / 16.13 | -0.33 | 10.11 / 10.03 | +0.08 | 60.1 / 60.0 | 78.3 / 79.2 | -34.4 | 0.98 |
| ss_cold | 19.28 / 19.51 | -0.23 | 14.45 / 14.39 | +0.06 | 51.6 / 52.2 | 61.9 / 61.6 | -39.7 | 1.06 |
| ff_cold | 20.66 / 20.92 | -0.26 | 16.05 / 15.89 | +0.16 | 52.1 / 53.1 | 59.6 / 60.0 | -40.8 | 1.67 |
| ff_hot | 20.20 / 20.37 | -0.17 | 12.43 / 12.40 | +0.03 | 56.3 / 58.4 | 66.6 / 67.3 | -43.0 | 1.53 |

These are from the CI run of commit 31b95d3 (model against extracted, each corner's own fit). The limits
are +-0.5 dB on P1dB and on the PWR = 1 output (own row `model_step`). The wake is printed, not judged. The
transistors' wake here is the RF path's from EN with ideal sequencer edges; the wake bench, with the
sequencer's cells, reads 0.8 ns longer at tt at +3 dBm (54.3 ns) and 0.4 ns shorter at -20 dBm (64.9 ns).
The model's small-signal gain agrees with the transistors' within 0.035 dB at every corner. With AM-AM alone
the IM3 figures are 0.7-4.3 dB lower, so IM3 is an estimate that rests on the fitted AM-PM (see the record
below).

On the design before the output-power step, the VDD and temperature terms were checked at tt against the
transistors away from the fit point (`signoff sim signoff/sbpa.toml compression --corner tt --at temp=85`,
then `temp=-40`, extracted). The tt model gave 18.96 dBm at 85 C against 19.10 dBm and 20.43 dBm at -40 C
against 20.24 dBm. At 3.0 V it gave 18.94 dBm against 18.96 dBm (`--at vdd=3.0`). They were not checked
again on this design.

The model's default parameters are the typical corner's (`model/sbpa_model_tt.svh`, written by `make
model-defaults`). The sequencer's testbench uses them at +3 dBm. There the model is ready 37.9-53.1 ns
after EN at FCCNT = 2 and 64 MHz, depending on EN's phase against CLK (52.4 ns for EN 1 ns after an edge),
and its output at PWR = 2, 1 and 0 is 2.61, 5.70 and 8.25 dB under full power's, against the transistors'
2.43, 5.38 and 7.82 dB at tt (`tb/logic.sh` and the step bench, run on this design).

`make model-record` runs the whole path's AM-AM and AM-PM at tt in 24 levels against the model. Its
record is Model against the transistors at tt (`doc/model_sweep.md`, with `doc/model_tt.png`), run on this design. AM-AM agrees within 0.17 dB, and P1dB on
the 24 levels is 20.18 dBm against the model's 19.98 dBm. AM-PM on transistors peaks at 7.5 degrees near
0 dBm in, while the model's, fitted on the blocks, reaches only 2.4 degrees. The model's phase is thus up to
5.1 degrees low, and its IM3 figures, which rest on that phase, read optimistic.

## Sequencer

The sequencer (`rtl/sbpa_seq.sv`) holds bias_on, fc and drv_on in three flops, counts the charge in a
3-bit counter and holds PWR in two more flops, loaded at the edge that starts the charge. The slice
controls sl1, sl2 and sl3 are decoded from the held PWR and gated with bias_on, so they are low in
power-down and rise and fall with bias_on. Every flop is clocked through the latch clock gate enabled by EN and cleared by
RST_N and EN together. A state with bias_on alone, which a reset released inside the flops' recovery
window could leave, starts a new charge at the next edge.

The self-checking testbench (`tb/logic_tb.sv`) runs the RTL around the model in Icarus. It raises EN at
twelve phases of CLK, runs FCCNT = 0, 1, 2 and 7, drops EN in charge, in run and with CLK stopped,
raises EN again one period after it falls, asserts RST_N in charge, and forces fc's flop to miss the
first edge. It runs every PWR value with FCCNT 0, 2 and 7, changes PWR in charge and in run, and drops
and raises EN again to take a new value. At every CLK edge it compares the outputs with a reference count, and it checks that
everything clears at once, that bias_on comes first, that fc and drv_on are never high together and
change on the same edge, and that the model is ready within 100 ns and stays within 0.5 dB of its final
output. The reset test (`tb/logic_reset_tb.sv`) runs the RTL and the synthesised netlist on the
sky130_fd_sc_hd Verilog models and counts outputs that are x or z after reset, with EN low and high.
Both report 0 in the CI run.

`flow/run.sh` takes the sequencer through the stock OpenROAD flow on sky130hd and times the routed
block with OpenSTA at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate, on the flow's extracted
parasitics. The SDC (`flow/sbpa_seq.sdc`) sets CLK at 64 MHz (15.625 ns) with 0.1 ns of uncertainty.
EN, FCCNT and PWR arrive 0.5 to 2.0 ns after a CLK rising edge. Each output drives 30 fF and must leave 4 ns
of the period for its level shifter. RST_N's release is bounded to 3.0 ns rather than timed against CLK,
because it is asynchronous.

| figure | value | corner |
|---|---|---|
| logic cells | 56 (8 flops, 1 clock gate, 30 gates and inverters, 17 clock and repair buffers), and 30 taps | |
| cell area | 647 um^2, 27 % of a 49 x 49 um core on a 60 x 60 um die | |
| worst setup slack | 2.150 ns, RST_N's release bound | slow |
| worst setup slack on CLK | 8.290 ns, bias_on to sl3's output port | slow |
| worst hold slack | 0.222 ns, the held PWR's own loop | fast |
| routing DRC and antenna violations | 0 | |

The slacks and violations are from the CI run of commit 31b95d3; the cell count
and area are from the flow run made while the RTL was written (`make flow`).

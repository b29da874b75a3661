# sbpa: 2.45 GHz differential class-AB power amplifier

sbpa is a hard IP power amplifier for the transmitter of a duty-cycled 2.4 GHz sensor radio, on SKY130
(sky130A). It delivers at least 15 dBm at 1 dB compression into 50 ohm at 2.45 GHz from a 3.0-3.6 V
supply over -40 to 85 C, and wakes from power-down to full output in under 100 ns.

A class-A differential cascode driver feeds a class-AB output stage of thin-oxide common-source devices
(M1) under thick-oxide cascodes (M2). Each cascode gate (g2) is self-biased from its own drain through
an Rb-Cb network, so the gate follows the drain and the drain swing is shared between M2 and M1. While
the amplifier wakes, a fast-charge switch ties each g2 to a charge-only copy of its DC level, and a
small synthesised sequencer orders the wake from EN. A replica mirror sets each side's quiescent current
from the radio's 10 uA reference.

The circuit is SPICE on the PDK's devices. The baluns and inductors are lumped models with a Q of 15 and
stand outside the drawn core. The output stage with its self-bias networks and replica mirror
(sbpa_core) is drawn in Magic from the PDK's generators. The driver, the bias block, the level shifters
and the sequencer (synthesised to sky130_fd_sc_hd cells) are schematics.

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

| block | contents |
|---|---|
| sbpa_inbal | input transformer balun, 50 ohm single-ended to the driver gates, centre tap carrying the driver's gate bias vcm (lumped) |
| sbpa_driver | differential cascode driver on a tail current source, 50 ohm input termination, drain resistor |
| sbpa_core | output stage of both sides with M1 in four switched slices, their interstage capacitors Cc, gate switches and gate-bias resistors, Rb-Cb networks and their switches, replica chain, charge chain, replica mirror (drawn) |
| sbpa_trap | second-harmonic trap from each drain to VSS and their common-mode damper (lumped inductors, MIM capacitors) |
| sbpa_outbal | output transformer balun, drains to 50 ohm, centre tap fed from VDD (lumped) |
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
| rst_n | input | vdig | asynchronous clear, active low |
| fccnt2, fccnt1, fccnt0 | input | vdig | fast-charge count FCCNT[2:0], held static |
| pwr1, pwr0 | input | vdig | output-power setting PWR[1:0]: 3 full power, 2, 1 and 0 about 3, 6 and 9 dB under it; sampled at the wake |

## Modes and the wake sequence

| mode | condition | bias_on | fc | drv_on | state of the amplifier |
|---|---|---|---|---|---|
| power-down | EN low or RST_N low | 0 | 0 | 0 | every bias path open, g2 and the bias nodes pulled to 0 V, IREF pin held by the keeper |
| clock wait | EN high, before the first CLK rising edge | 0 | 0 | 0 | as power-down, the radio's reference recharges the IREF pin |
| charge | FCCNT clock periods from the first edge | 1 | 1 | 0 | bias on, each g2 tied to the charge chain, driver off |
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
reference has little to recharge at wake. The keeper's current is part of the power-down figure. A
reference left running in sleep would add its 10 uA to the power-down current, and the 5 uA limit would
not be met.

## Electrical characteristics

Every figure in this section is from the CI run of 2026-12-21 on commit 604cfc7 (`.ci/run` on a clean
clone, which ran `signoff run` on both configurations of the project) unless it names another run. Figures marked **extracted** are on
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
| output power at 1 dB compression | 2.45 GHz | 17.75 | 19.86 | 19.89 | >= 15 | dBm | extracted |
| PAE at P1dB | | 31.4 | 39.2 | 42.6 | >= 20 | % | extracted |
| small-signal gain | -35 dBm in | 16.37 | 19.81 | 21.58 | >= 14 | dB | extracted |
| output power, woken by the sequencer | +3 dBm in | 18.97 | 20.63 | 21.07 | >= 15 | dBm | extracted |
| least mu, 0.1-10 GHz | run state | 1.019 | 1.027 | 1.040 | >= 1.0 | | extracted |
| sbpa_core alone, P1dB | through the driver's tank impedance | 19.72 | 21.06 | 21.68 | >= 15 | dBm | extracted |

At tt the least mu falls at 10 GHz, where the passive output balun sets it. In the band it is 1.20, and
at 2.45 GHz S11 is -26.8 dB and S21 19.7 dB (extracted, `signoff sim signoff/sbpa.toml stability
--corner tt` on the circuit of commit 08150a1). At ff_cold the gain droops 0.6-0.7 dB at mid drive
before compression (20.23 dB at -35 dBm and 19.49 dB at -2 dBm in the CI run's compression bench),
because M1's drain swings against its gate and the short device's drain-induced barrier lowering turns
that into gain loss.

### Stress

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| peak stress over rating | +8 dBm in, 3 dB or more past compression, power-down, wake, EN falling | 0.75 | 0.81 | 0.86 | <= 1.0 | | extracted |
| input-device gate oxide, \|Vgs\| / 1.95 V | same run | 0.70 | 0.78 | 0.83 | <= 1.0 | | extracted |

The stress ratio is the worst over time, both sides and both stages of the cascode's gate-drain voltage
over 5.0 V and the input device's larger of Vds and Vdg over 1.95 V.

### Wake and bias

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| EN to output within 0.5 dB of final | FCCNT = 2 at 64 MHz, +3 dBm, IREF starting at EN | 53.9 | 55.5 | 62.4 | <= 100 | ns | extracted |
| self-bias start-up, every bias node within 2 % | same run | 55.5 | 61.9 | 71.2 | <= 100 | ns | extracted |
| g2 at release, off its final value | same run, one-period running mean | 0.01 | 0.22 | 0.34 | <= 2 | % | extracted |
| replica loop phase margin | run state | 69.6 | 73.0 | 76.5 | >= 45 | degrees | extracted |
| level shifter delay, worst 50 % | VDD 3.0/3.6 V, VDIG 1.62/1.98 V, 2 pF load | 2.06 | 2.50 | 3.00 | <= 4 | ns | schematic |

### Supply

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| quiescent power | run, no RF, tt 3.3 V only | | 80.6 | | <= 120 | mW | extracted |
| power-down current, VDD + VDIG + IREF | 85 C, EN low, CLK running, reference off | 0.98 | 1.19 | 1.52 | <= 5 | uA | extracted |
| IREF pin voltage in power-down | 85 C, reference off | 0.69 | 0.71 | 0.73 | 0.5-1.5 | V | extracted |

### Mismatch

Eight fixed-seed mismatch samples at tt in the same CI run (extracted) gave the following.

| parameter | range over 8 samples | limit | unit |
|---|---|---|---|
| output power at 1 dB compression | 19.80 to 20.11 | >= 15 | dBm |
| stress ratio, compression bench to +8 dBm | 0.80 to 0.85 | <= 1.0 | |
| each side's quiescent current against 36 x the replica's | 1.5 to 6.0 | <= 15 | % |
| second harmonic at +3 dBm | -47.8 to -45.9 | <= -35 | dBc |

The crossings of the specified ranges that the five corners skip (slow and cold at 3.6 V, fast and hot
at 3.0 V, and passives against transistors at both ends) were run outside CI on the extracted core
(`make crossings`), and every row is met there (Crossings of the specification's ranges).

### Model and logic

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| model P1dB minus transistors | same corner, signed | -0.41 | -0.14 | +0.02 | within +-0.5 | dB | model against extracted |
| model P1dB | | 17.55 | 19.71 | 19.91 | >= 15 (own row) | dBm | model |
| two-tone IM3 at 6 dB back-off | total input power 6 dB under the input P1dB | -38.6 | -35.5 | -31.3 | <= -30 (stretch) | dBc | model |
| sequencer testbench failures | Icarus, RTL around the model | | 0 | | 0 | | RTL |
| unknown outputs after reset | Icarus, RTL and netlist | | 0 | | 0 | | RTL, netlist |
| worst setup slack | routed, slow and fast, 5 % derate | | 2.363 | | >= 0 | ns | routed |
| worst hold slack | routed, slow and fast, 5 % derate | | 0.235 | | >= 0 | ns | routed |
| routing DRC and antenna violations | routed | | 0 | | 0 | | routed |

## Curves

The curves are drawn by `make plots` at tt from `signoff sim signoff/sbpa.toml compression wake --corner
tt`, with sbpa_core extracted and the other blocks as schematics. Each plot's title names its run.

![Pout, gain and PAE against available input power at tt (extracted)](compression_tt.png)

![Wake at tt, FCCNT = 2 at 64 MHz, +3 dBm in: output power and the bias nodes' one-period means from EN (extracted)](wake_tt.png)

![sbpa_core as drawn, 450 x 266 um](sbpa_core_layout.png)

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
| M1, nfet_01v8 | 495 um, L 0.15, 144 fingers | 1.25 x Ipeak/Jpeak, so the lower density at Iq keeps the class-AB gain flat |
| M2, nfet_g5v0d10v5 | 1384 um, L 0.5, 144 fingers | carries Ipeak with its gate at the trough, 3.5 x M1 |
| Cc | 1.76 pF | 2.5 x M1's input capacitance, so M1's gate gets 0.71 of the driver's swing |
| Rcs | 2.93 kohm | M1's gate bias from vb1, Rcs (Cc + Cin) = 7.2 ns, well inside the charge |
| Cb | 8.56 pF, five 29.1 um MIM units | k = Cgd2 / (Cg2 + Cb) = 0.045 |
| Rb, Rg | 15.6 kohm, 1.74 kohm | g2 = vgr + 0.1 (VDD - vgr), 15 ns with g2's 9.6 pF |

These are the design values of `design/sizing.py` (`make sizing`, schematic sweeps at the corners
named), which writes them to `cir/sizing.spice` with the sweeps' record. The output balun's efficiency
into 112 ohm differential is 0.847 by the same script.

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
current, so both chains run at one density and vgrf equals vgr. g2 at the release is within 0.34 % of
its final value at every corner (extracted, CI run). The wake row counts from EN with the reference
starting at EN, and the release falls about 46 ns after EN on the wake bench, where EN rises 1 ns after
a clock edge.

### Replica mirror loop

The quiescent current is set by a replica of four fingers of each of M1 and M2 (1:36) at 200 uA of
iref_core. One finger each (1:144) gave each side's quiescent current a sigma of about 10 % under
mismatch. M2r's gate sits at vg2c, so M1r's drain matches M1's drain x. A thick follower (Msf) from
M2r's drain drives vbf, which is joined to vb1 in the top level, and vb1 feeds both M1 gates through
Rcs. vbf and vb1 are separate ports of sbpa_core, so the loop bench can break the loop with Tian's probe
without moving its DC point. Its phase margin is 69.6 degrees or more (extracted, CI run).

### Driver

The driver's two common-source devices (160 um each, about 4.1 mA a side at tt) share a tail current
source mirrored from IREF, 20.7 x Ik with Ik = 300 uA, about 6.2 mA at tt. Driven hard, the pair
switches the tail from side to side and each side's fundamental current saturates at (2/pi) Itail.
Through the tank (about 0.32 kohm a side: the Q-15 inductor, the 900 ohm differential drain resistor and
the output stage's gate bias in parallel) this is the driver's saturated swing, about 1.26 V a side. It
is set by the reference and a poly resistor, not by VDD or the transistors' process, and it caps M1's
gate at any drive. The tail also holds the stack's total current constant, so the pair's square-law
second harmonic no longer appears in common mode on M1's gates (it put about 13 % there with the sources
at VSS). 15 ohm of source degeneration straightens the pair's transfer up to the tail's limit.

vcasd is Ik into a diode stack of a cascode replica (MR2) over a tail replica (MTr), whose gate is the
tail's. MTr's drain hangs one Rm drop below its gate so that its Vds matches the tail's, because at L
0.15 um drain-induced barrier lowering would otherwise leave the tail about 30 % under its finger ratio.
vcm is a 1:16 replica of the CS devices over a poly resistor, which puts the tail node about 0.3 V above
VSS. The drain resistor is held at about 900 ohm because M1's drain-gate stress at ff_hot reaches 0.96
at 1 kohm, and Ik at 300 uA (not 360 uA) keeps M1 within its rating at +8 dBm at the cold, 3.6 V
crossings with high resistors.

### Bias block

The 10 uA reference enters a thick nfet diode. A 20 uA mirror on the pin feeds a pfet diode, which gives
the core's 200 uA (9.6:1, with 4 % from channel-length modulation) and, through one more mirror stage,
the driver's 100 uA mirror. That extra stage keeps the pin (about 10 kohm with 1.2 pF) from seeing the
driver's switches at wake. The driver's mirror feeds vcm (260 uA) and vcasd (300 uA) through pfet series
switches. The mirrors use L = 1 um so that the currents hold within a few % from 3.0 to 3.6 V.

While the driver is off and the bias is on, steering devices keep the switched mirror outputs at their
run voltages, so nothing is dumped onto vcm or vcasd when the driver turns on. For vcm a pfet twin of
the series switch steers the current to VSS. For vcasd, whose series switch works in triode, a twin
steers Ik into a dummy of the driver's vcasd stack. An earlier nfet to VSS left the output at 0.3 V, and
its step at driver-on kicked the mirror gate and slowed vcm and vcasd to 8-9 ns.

### Level shifters

Each of bias_on, fc and drv_on is shifted from VDIG to VDD by a cross-coupled thick pfet latch with
thick nfet pull-downs, followed by two-inverter buffers for each output, with no static current. The
sizing case is ss, -40 C, VDD 3.6 V with VDIG 1.62 V, where the pull-down has about 0.6 V of overdrive
against the pfet's 2.5 V. The latch pfets are therefore at minimum width and the pull-downs 8 um wide,
and one pull-down sinks 8.8 times the pfet's current there. The output stage of each buffer drives about
2 pF of switch gates in about 1 ns.

### Drawn core

sbpa_core is drawn by a Magic script from the PDK's generators and occupies 450 x 266 um (0.120 mm^2).
M1 and M2 are rows of units with the two sides mirror-symmetric and interleaved about the centre, and
the replica's fingers sit at the centre of the rows they copy. Cb and Cc are arrays of MIM units of at
most 30 um, written as repeated instances, and every resistor is at one of the generator's widths (0.69,
1.41 or 5.73 um). Each M2 unit has its own guard ring, because a shared ring left the tip implants of
neighbouring units too close. The extracted netlist has each device's parallel fingers merged into one
instance for each orientation, which agrees with the netlist finger by finger within 0.07 dB of gain.
The core passes DRC in Magic's full rules and KLayout's deck and matches its schematic in LVS (CI run).

### Tuning for the drawn wiring

The extraction adds about 0.43 pF on each drain and 0.14 pF at op and on through Cc. The output balun
and the driver's tank are tuned with these capacitances, which are named in `design/sizing.py`, so the
primary tuning is 0.155 pF and the driver's tank inductance 5.87 nH. The schematic of sbpa_core alone,
which carries no wire loads, is therefore detuned, and only the extracted core is judged.

## Model

`model/sbpa_model.sv` is a real-number SystemVerilog model of the amplifier. Its inputs are the input
amplitude a_in (the peak voltage of the available wave into 50 ohm, Pin = a_in^2 / 100 ohm), EN with the
sequencer's three outputs, VDD and temperature. Its outputs are the output amplitude a_out across the
50 ohm load, the supply current from VDD, a ready flag (a_out within 0.5 dB of its final value) and the
wake delay from EN to ready. It is two memoryless stages in cascade, the driver from a_in to the
differential amplitude a_if at op/on, and the output stage from a_if to a_out:

    a_if  = s(t) F(a_in; g_drv, A_drv, p_drv, d_drv, c_drv)
    a_out = F(a_if; g_st, A_st, p_st, d_st, c_st)
    F(x)  = y / (1 + (|y| / A)^(2p))^(1 / 2p),   y = g x (1 - d x^2 / (x^2 + c^2))

F is Rapp's law (gain g, saturated amplitude A, knee p) applied to a gain that steps by the share d
around the amplitude c, because the stage's gain droops before compression at ff_cold and expands at
ff_hot. Each stage also has Saleh's phase law, phi = alpha x^2 / (1 + beta x^2), which only the two-tone
figure uses. The driver's envelope s(t) is 0 until drv_on and then rises as 1 - exp(-(t - t_on - t_d) /
tau), so the wake delay is the clock wait and the FCCNT periods of the sequencer plus the driver's
measured turn-on. The supply current is the bias and core current while bias_on, plus the driver's
after drv_on, plus a linear and a square term in a_out. Power-down leakage is not modelled (0 A). Each
stage's g and A move with VDD and temperature by first-order coefficients, and the other parameters hold
at the corner where they were fitted.

The parameters come from block simulations that the `model` bench makes at each corner, with sbpa_core
extracted. The driver block is the input balun, the bias block, the driver and its tank, loaded by the
drawn core with its drains held at VDD. The stage block is the drawn core with its output balun into 50
ohm, fed by a current injected at op/on beside the quiet driver, so it sees the driver's own output
impedance. The core's input admittance changes with its output swing, which the driver block lacks, so
the driver block's interface voltage is carried over by the two blocks' measured admittances. Both blocks
also run 0.3 V and 30 C inside the corner's ranges for the coefficients. The bench then sweeps the model
in Icarus in 0.05 dB steps, finds its P1dB against its -35 dBm gain, and runs the whole path's own
compression search on transistors, which the fit never sees.

| corner | model P1dB, dBm | transistors' P1dB, dBm | difference, dB | IM3, dBc |
|---|---|---|---|---|
| tt | 19.71 | 19.86 | -0.14 | -35.5 |
| ss_hot | 17.55 | 17.75 | -0.20 | -31.3 |
| ss_cold | 19.71 | 19.78 | -0.07 | -34.3 |
| ff_cold | 18.97 | 19.38 | -0.41 | -38.6 |
| ff_hot | 19.91 | 19.90 | +0.02 | -37.5 |

These are from the CI run of commit 604cfc7 (model against extracted, each corner's own fit). The model's
small-signal gain agrees with the transistors' within 0.02 dB at every corner. ff_cold is the hardest
corner, because the gain lies 0.7-1.0 dB down over a wide range of drive there, so a small gain error
moves the 1 dB point far. With AM-AM alone the IM3 figures are 3-11 dB lower, so IM3 is an estimate
that rests on the fitted AM-PM.

The VDD and temperature terms were checked at tt against the transistors away from the fit point
(`signoff sim signoff/sbpa.toml compression --corner tt --at temp=85`, then `temp=-40`, extracted).
The tt model gives 18.96 dBm at 85 C against 19.10 dBm and 20.43 dBm at -40 C against 20.24 dBm. At
3.0 V it gives 18.94 dBm against 18.96 dBm (`--at vdd=3.0`, run while the model was built).

The model's default parameters are the typical corner's (`model/sbpa_model_tt.svh`, written by `make
model-defaults`). The sequencer's testbench uses them, and there the model is ready 36.1-51.4 ns after EN
at FCCNT = 2 and 64 MHz, depending on EN's phase against CLK (CI run). For EN 1 ns after a clock edge it
gives 50.6 ns against the transistors' 55.5 ns at tt. The model's turn-on is fitted on the driver block
at its lowest drive and leaves out what settles after the driver, so its wake reads about 5 ns short.

`make model-record` runs the whole path's AM-AM and AM-PM at tt in 24 levels against the model. Its
record is Model against the transistors at tt (`doc/model_sweep.md`, with `doc/model_tt.png`). AM-AM
agrees within about 0.1 dB. AM-PM peaks at about 9 degrees near 0 dBm in and then falls back, which
Saleh's law cannot follow, so the model's phase is about 4 degrees low near -1 dBm.

## Sequencer

The sequencer (`rtl/sbpa_seq.sv`) holds bias_on, fc and drv_on in three flops and counts the charge
in a 3-bit counter. Every flop is clocked through the latch clock gate enabled by EN and cleared by
RST_N and EN together. A state with bias_on alone, which a reset released inside the flops' recovery
window could leave, starts a new charge at the next edge.

The self-checking testbench (`tb/logic_tb.sv`) runs the RTL around the model in Icarus. It raises EN at
twelve phases of CLK, runs FCCNT = 0, 1, 2 and 7, drops EN in charge, in run and with CLK stopped,
raises EN again one period after it falls, asserts RST_N in charge, and forces fc's flop to miss the
first edge. At every CLK edge it compares the outputs with a reference count, and it checks that
everything clears at once, that bias_on comes first, that fc and drv_on are never high together and
change on the same edge, and that the model is ready within 100 ns and stays within 0.5 dB of its final
output. The reset test (`tb/logic_reset_tb.sv`) runs the RTL and the synthesised netlist on the
sky130_fd_sc_hd Verilog models and counts outputs that are x or z after reset, with EN low and high.
Both report 0 in the CI run.

`flow/run.sh` takes the sequencer through the stock OpenROAD flow on sky130hd and times the routed
block with OpenSTA at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate, on the flow's extracted
parasitics. The SDC (`flow/sbpa_seq.sdc`) sets CLK at 64 MHz (15.625 ns) with 0.1 ns of uncertainty.
EN and FCCNT arrive 0.5 to 2.0 ns after a CLK rising edge. Each output drives 30 fF and must leave 4 ns
of the period for its level shifter. RST_N's release is bounded to 3.0 ns rather than timed against CLK,
because it is asynchronous.

| figure | value | corner |
|---|---|---|
| logic cells | 45 (6 flops, 1 clock gate, 27 gates and inverters, 11 clock and repair buffers), and 30 taps | |
| cell area | 522 um^2, 22 % of a 49 x 49 um core on a 60 x 60 um die | |
| worst setup slack | 2.363 ns, RST_N's release bound | slow |
| worst setup slack on CLK | 8.563 ns, fc to its output port | slow |
| EN's recovery at the flops' clear | 13.54 ns | slow and fast |
| worst hold slack | 0.235 ns, the counter's own loop | fast |
| routing DRC and antenna violations | 0 | |

These are from the CI run of commit 604cfc7, where the flow took 61 s.

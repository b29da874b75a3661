# sbpa design failures: cause and fix

One short note per failure met while designing. Every figure here is schematic, from the run of the
bench that showed the failure at the time (`signoff sim signoff/sbpa.toml BENCH --corner CORNER`, or the
block benches `tb/blk_core.sp` and an earlier driver block bench where a note says block test); the
circuit has changed since, and the README's table holds the current figures.

## Level shifter and sequencer

- **Slow level-shifter latch.** The latch pfets were first 0.42/1.0 um; the weak pull-up of the
  internal node made the tt delay 2.75 ns. Cause: the long pfet, not the pull-down ratio. Fix: the
  0.5 um minimum length for the thick pfet, 2.22 ns at tt, still 8.8:1 pull-down to pull-up at ss,
  -40 C, 3.6 V with VDIG 1.62 V.
- **Clear missed in RTL simulation.** With `assign clr_n = rst_n & en`, a clear held from power-up
  made no edge in Icarus and the outputs stayed unknown. Fix: `always_comb`, which runs at time zero
  after the flops' process has started.
- **Two clear edges refused by synthesis.** `negedge rst_n or negedge en` in the flops' list is not
  synthesisable ("multiple edge sensitive events"). Fix: one combined asynchronous clear, rst_n & en.
- **Low-power isolation cell picked by synthesis.** abc mapped a buffer to
  sky130_fd_sc_hd__lpflow_isobufsrc_1, which needs a supply the sequencer does not have. Fix:
  `-dont_use *lpflow* -dont_use *probe*` in dfflibmap and abc.
- **Level-shifter bench printed a figure after a failed measure.** The first deck echoed
  `delay_ns = *1e9` when an output never flipped. Fix: the worst delay is computed as a vector and
  printed, so a failed measure prints nothing and the row fails.
- **Whole-sequencer transient stopped with the clock held.** With CLK still, ngspice stopped at
  EN's edge with "timestep too small". Fix: a maximum time step on every whole-circuit transient
  (50 ps, 5 ps where RF runs).

## Output stage (sbpa_core), its sizing and the output balun

- **Replica finger width.** M1r was first one 2.7 um finger against 5 um fingers in M1; the narrow
  device models differently and Iq came out 13.7 mA instead of 7.3 mA at ff_cold. Fix: M1 and M2 each
  have exactly M fingers and the replica is one finger of each: Iq within -5/+4 % of its design value.
- **Replica drain voltage.** A plain diode M1r sits at about 0.8 V on its drain while M1's drain x sits
  at 1.1-1.3 V; at L = 0.15 um the main device then carries 50-70 % more than the mirror ratio. Fix: a
  cascoded replica, M2r's gate at g2's copy, a follower closing the loop, so M1r's drain matches x.
- **M1 drain overstress before compression.** With k = 0.13 and g2 at 2.48 V, x reached 1.85 V at the
  drain peak (stress 0.95 at tt). Fix: a lower k (larger Cb) and g2's DC about 2.3 V, absorbed by the
  sizing's trough condition; the same point then gave 0.81.
- **Optimistic balun loss.** Q = 15 was first applied to each primary half's own inductance (efficiency
  0.89). Fix: the whole centre-tapped primary carries R = w 2 Lh (1 + kpp) / 15 and couples with k = 0.8:
  efficiency 0.847.
- **M1's gates overshot at wake in the block test.** With M2r's gate on vg2c, which the fast charge
  also loads, the replica loop stayed open during charge and the follower drove vb1 high: M1's gates
  went 70 % high, 31 % at release at ss_cold (block test with an ideal iref_core step). In the whole
  circuit the bias block's iref_core ramps over about 15 ns and the wake bench showed no such overshoot
  (bias settle 53-74 ns at every corner); kept as a watch item of the wake bench.
- **Gain dip at mid drive.** The whole path's gain fell 0.6-0.9 dB at mid drive (ff_cold), tripping the
  1 dB point at only 0.36 V of M1 gate swing (P1dB 15.9 dBm). Cause: x swings 1.1-1.3 times M1's gate,
  in opposite phase (g2 follows the drain with k = 0.125 in operation, not the 0.08 the sizing assumed,
  because x's swing couples into g2 through M2's Cgs; and M2 idles at only ~5 uA/um), and the short
  M1's drain-induced barrier lowering turns that swing into gain loss (M1's 2-D DC table fed with the
  simulated x reproduces -0.49 of the -0.51 dB). Fix: M1 at 1.25 times its minimum width (its own gain
  then rises slightly with drive) and the drain-only k set to 0.045 (about 0.07 in operation). The dip
  is now 0.5-0.7 dB; a larger Cb alone gave 0.1-0.15 dB, M1 at L = 0.25 um still dipped 0.46 dB.
- **Fast charge too slow after Cb doubled.** The charge of both g2 nodes (about 44 pC) came through the
  replica chain's 1.45 kohm at about 0.6 mA: g2 was 21 % short at release and the bias settled in 114 ns
  at ss_hot. Fix: chain 0.6 kohm (about 1.8 mA) with its diodes scaled to keep g2's DC: 62 ns.

- **Fast charge short at ss_hot.** After Cb was doubled, g2 was 3.0 % short of its final value at the
  release at ss_hot (the project's row `g2_release` holds it to 2 %). Cause: the replica chain was both the
  run reference and the fast charge's source; its source impedance (about 0.3 kohm with its diodes) into
  both g2 nodes (about 19 pF) left vg2c itself 2 % short after the 31 ns charge, and lowering the chain's
  resistance only cost run power. Fix: a charge-only chain of three copies of the replica chain, powered
  only while fc is high, at a third of the impedance and no run current: 0.3 % or less at every corner.
- **Charge chain 14 mV low.** The first copy scaled the chain's diodes exactly three times, but the run
  diodes also carry both g2 nodes' Rb-Rg current (about 7 %), so the copy ran at a lower density and g2
  came out of the charge 0.7 % low at ss_hot. Fix: the copy's diodes narrower by 1 + 2 R_chain/(Rb + Rg).

## Driver, bias and input balun

- **Driver swing limited only by the supply.** With vcasd fixed at 2.5 V and a high-impedance load the
  swing was limited by the rail and M1's gate reached 2.5 V. Fix: vcasd from a copy of the cascode at the
  rated peak current, so the cascode limits the current, and a drain resistor turns that limit into a
  cap on M1's gate.
- **Driver compressed early.** The input device's drain sat at 0.33-0.41 V, so it left saturation as soon
  as its gate rose (1 dB point at 0.51 V of M1 gate at ss_hot). Fix: a resistor under the vcasd copy
  raises that drain to 0.56-0.78 V.
- **iref_core settled in 36.6 ns.** Switching the nfet mirror drains at wake kicked the IREF pin by 40 mV
  through their gate-drain capacitance, and the pin (about 10 kohm with 1.2 pF) recovered with a 12 ns
  time constant. Fix: one small 20 uA mirror on the pin, the driver's bias chain behind an extra mirror
  stage: 13-18 ns.
- **iref_core 57 uA, not 50.** The L = 0.5 um pfet mirror had 2.6 V across its output against 1.05 V on its
  diode. Fix: L = 1 um and a 2.4:1 ratio: 48-51 uA over the corners.
- **Finger count changes the current.** One 160 um finger simulates 10 % more current than 32 fingers of
  5 um. The netlists use fingers as they would be drawn.
- **Driver tank tuned to 2.05 GHz.** The load inductance (11.5 nH) was set for the planned 0.41 pF at
  op/on; the real node carries about 0.59 pF (Cc in series with M1's gate, the CG's drain, the wire), so
  the driver peaked at 2.05 GHz, 2.3 dB down at the carrier. Fix: 7.2 nH, checked by an .ac run on op-on.
- **Pseudo-differential driver flattened M1's gate.** With its CS sources at VSS, each side's square-law
  second harmonic appeared in common mode at op/on: 11-13 % of the fundamental on M1's gates, phased to
  flatten M1's conduction peak, costing about 0.35 dB of gain before P1dB (P1dB 14.65 dBm, PAE 19.4 % at
  ss_hot). Fix: a tail current source from the reference, which also sets the saturated swing.
- **Driver bias current followed VDD.** L = 0.5 um pfet mirrors and a 10 um series switch dropping 0.25 V
  made it vary about +-16 % over 3.0-3.6 V. Fix: L = 1 um mirrors, a 40 um switch, and a level shift that
  matches the tail replica's Vds.
- **Charge dump at driver-on.** The series-switched pfet mirror outputs charged to VDD while off; at
  driver-on vcm and vcasd overshot by 0.27 / 0.18 V at ff_hot (stress 0.95, driver oxide 0.90). Fix:
  steering nfets to VSS while the driver is off.
- **Junction perimeters short of the gate edges.** The driver's and bias block's pd/ps left out the gate
  edges (a 160 um device had pd = 9.28 um); the kit's models take PD and PS with the gate edges
  (perimod = 1). Fix: the stripe formula 2 k (W/nf + 0.29) everywhere, and a netlist test that a
  perimeter is at least its gate edges.
- **Driver bias tail of 8-9 ns.** The steering nfets parked the switched mirror outputs at 0.3-0.7 V while
  the driver was off; their 1.7 V jump at driver-on kicked the mirror gate by 65 mV through Cgd, and its
  3-4 ns recovery was vcm's and vcasd's tail (7.4-9.4 ns to 2 %, budget 5 ns). Fix: pfet twins of the series
  switches steer the mirror currents into a dummy of the driver's bias stack, so the outputs rest at their
  run voltages: 3.5-5.5 ns.

## Benches

- **Transient stopped at a logic edge.** The whole-circuit wake deck stopped at t = 20 ns ("timestep too
  small", a different node each try) with a 5 ps maximum step: 20 ns is exactly 4000 steps, and the
  step cut to land on the reset source's breakpoint was ~1e-23 s. Fix: a 5.1 ps maximum step on every RF
  transient, which lands on no logic breakpoint.
- **Stress phase driven below P1dB + 3 dB.** At ff_hot P1dB's drive (+2.2 dBm) plus 3 dB exceeds the rated
  +3 dBm, so the stress phase at a fixed +3 dBm ran too low, and the post refused the run. Fix: the stress
  bench is a two-pass search (meas/stress.py) that runs again at P1dB's drive + 3 dB; the drive schedule
  goes to +6 dBm so that compression is found at every corner.
- **Deck run twice.** The powerdown and quiescent decks had both netlist .meas lines and a control block
  with `run`: ngspice ran the transient twice and printed two values (0.62 and 0.92 uA at ff_hot 85 C,
  the second run starting from the first's state). Fix: batch decks with no control block.

# sbpa design failures: cause and fix

One short note per failure met while designing. Every figure here is from the run of the bench that
showed the failure at the time (`signoff sim signoff/sbpa.toml BENCH --corner CORNER`, `make crossings`,
or the block benches `tb/blk_core.sp` and an earlier driver block bench where a note says block test).
It is schematic unless the note concerns the drawn core or says extracted, in which case sbpa_core is
extracted and the other blocks are schematics. The circuit has changed since, and the README's table
holds the current figures.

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
- **No way out of bias_on alone.** RST_N is asynchronous, and a release inside the flops' recovery
  window (0.35 ns at the slow corner) can set bias_on at a gated edge that fc's flop misses. The
  state bias_on = 1, fc = 0, drv_on = 0 matched no branch, so the amplifier stayed biased with its
  driver off until EN fell. Found by reading the RTL while its testbench was written, and shown by
  the bench's case that forces fc's flop low over the first edge. Fix: the first-edge branch also
  takes that state and starts a new charge, with fc and drv_on both set from FCCNT.
- **Flow slacks read as 0.000.** OpenSTA's `worst_slack` command returns seconds, so the script
  printed zero. Fix: the figures are read from `report_worst_slack -digits 3`, which prints ns.
- **Slow corner at the wrong temperature.** The flow's slow corner was first `ss_100C_1v60`. At
  1.60 V the cells are slower cold, and `ss_n40C_1v60` is 0.15 ns slower on the worst setup path.
  Fix: the slow corner is `ss_n40C_1v60`. `ff_n40C_1v95` stays the fast corner, the worse one for
  hold (0.170 against 0.186 ns at 100 C).
- **Low-power isolation cell picked by synthesis.** abc mapped a buffer to
  sky130_fd_sc_hd__lpflow_isobufsrc_1, which needs a supply the sequencer does not have. Fix:
  `-dont_use *lpflow* -dont_use *probe*` in dfflibmap and abc.
- **Level-shifter bench printed a figure after a failed measure.** The first deck echoed
  `delay_ns = *1e9` when an output never flipped. Fix: the worst delay is computed as a vector and
  printed, so a failed measure prints nothing and the row fails.
- **Whole-sequencer transient stopped with the clock held.** With CLK still, ngspice stopped at
  EN's edge with "timestep too small". Fix: a maximum time step on every whole-circuit transient
  (50 ps, 5 ps where RF runs).
- **Slice on with bias off.** The held output-power setting shares the sequencer's asynchronous clear,
  so a reset released inside the recovery window can let pwr_held take the first edge while bias_on,
  fc and drv_on miss it. Decoded from pwr_held alone, the slice controls would then turn on for a
  cycle with the amplifier unbiased. Found while the RTL was written, and shown by the testbench case
  that forces the three state flops low over the first edge (2 failures with the ungated decode).
  Fix: sl1, sl2 and sl3 are gated with bias_on.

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

- **Generic resistor closed form off by 1 %.** The sizing's check of the kit's resistor against its closed
  form failed (2581 against 2555 ohm at 1.41 x 10 um), because each generator width has its own model with
  a larger end term. Fix: the core's resistors use the width models the generator draws
  (res_high_po_0p69, _1p41, _5p73), and sizing.py fits a closed form for each width at tt.
- **Floating balun capacitor midpoint.** The output balun's primary tuning, two MIM capacitors in series
  across the drains with their bottom plates joined, left a node with no DC path, and the operating point
  failed (singular matrix at the midpoint). Fix: the midpoint is held at VDD (vcm in the input balun)
  through about 21 kohm of res_high_po.
- **Balun tuning follows the MIM corner.** With kit capacitors in place of ideal ones, ss_hot (capacitors
  high) lost 0.24 dB of P1dB and 0.65 dB of gain, and S11 at the four extreme corners rose to about
  -16 dB (-26.8 dB at tt). Removing the core's estimated wire loads cost another 0.2 dB. Not retuned: the
  margin to the rows stays above 2 dB.
- **Replica of one finger.** One finger each of M1 and M2 as the 1:144 replica gave each side's quiescent
  current a sigma of about 10 % under mismatch, both sides together (8 samples at tt: -9.5 to +18.8 %,
  against the project's bound of 15 %). Fix: four fingers of each (1:36) at 200 uA of iref_core, which
  costs 0.5 mW: -2.9 to +9.0 % (`iq`, schematic, 8 samples at tt).

## Output-power step and second-harmonic trap

These notes come from `signoff sim` runs of the compression and step benches on sbpa_core's schematic with
its wiring estimated from the earlier drawn core, unless a note says extracted.

- **Transmission-gate gate switches.** Each slice's gate switch was first a thick nfet and pfet in
  parallel, their gates on the level shifter's outputs. Gain fell 4 dB at ss_hot against the design
  without slices, and P1dB there fell to 13.6 dBm at a gate amplitude of 0.33 V. Cause: near the gate's
  peaks (1.0-1.6 V) the nfet, with VDD on its gate and body effect, pinches off, and the pfet is not on
  yet, so the switch clips the current peaks of a class-AB stage. Fix: an nfet alone whose gate is fed
  through 20 kohm, so it floats at 2.45 GHz and follows the channel (P1dB 16.5 dBm at ss_hot), 4 um
  of switch a finger of M1.
- **Driver loaded by the switches.** The switches' series resistance loads op/on with about
  1 kohm differential, as low as the 900 ohm drain resistor. Gain at 2.45 GHz fell 5 dB at tt. Fix:
  Rd raised to 2.4 kohm and the tank retuned for the switches' capacitance (4.4 nH), so gain sits
  within 1 dB of the design without slices at tt. Rd much higher left a sharp tank whose tuning
  moves with the MIM corners (gain 15.4 to 23.3 dB over the corners at 4.6 kohm).
- **Trap lifted the drain's peak.** With the traps alone, the cascode's gate-drain stress at ff_cold
  and +8 dBm rose from 0.86 to 1.01 at the same output power. Cause: above 2f0 each trap is inductive
  and resonates with the drains' common-mode capacitance near 4f0 (common-mode impedance 141 ohm there
  against 34 ohm without traps), and the drain carried 0.72 V of H4. Fix: a common-mode damper, a
  0.5 pF MIM from each drain to a midpoint and 20 ohm from there to VSS. The midpoint is quiet for the
  differential signal, so only the MIMs enter the balun's tuning (efficiency 0.794 against 0.808).
  Stress then 0.90 at ff_cold. A trap inductor of 1.0 or 2.2 nH instead left the stress at 1.00 and
  0.96.
- **Step spread over the corners.** The step at each setting depends on how far full power is
  compressed at +3 dBm: 2.5 dB at ss_cold (gain 21.8 dB), under 1 dB at ff_hot (gain 16.2 dB), while
  the lower settings stay nearly linear at every corner. The third attempt stepped the driver's tail
  with the setting (30, 27, 24 and 21 of its 30 units): the spread stayed (2.4 to 2.6 dB), because a
  lower tail moves every corner alike, and the driver's amplitude then changed by 2.1-2.6 dB against
  full power, outside its own row, so the tail stays fixed. What narrowed the spread was the off
  branches' capacitance: with the extracted core's gate wiring, Cd at 1.2 times the slice's Cin left
  the lower settings' tank detuned one way at ss and the other at ff (the driver's gain +1.0 dB at
  ss_hot and -0.9 dB at ff_cold at the lowest setting), which widened the step's spread; at 1.44 times
  the driver stays within 0.55 dB. Slices are whole replica units of 4 fingers, and no set then fits
  the -6 and -9 dB windows at every corner: the -9 dB setting's spread (1.96 dB) fills its window, and
  a finger count between two units would be needed for both.

  | slices (fingers of 144), core | tail | -3 dB setting | -6 dB setting | -9 dB setting |
  |---|---|---|---|---|
  | 52, 20, 28, 44, transmission gates, estimated wiring | fixed | -1.96 (tt only) | -4.24 (tt only) | -6.68 (tt only) |
  | 36, 16, 28, 64, estimated wiring | fixed | -4.40 to -2.01 | -7.73 to -4.93 | -10.55 to -7.68 |
  | 36, 16, 28, 64, estimated wiring | stepped | -5.02 to -2.61 | -9.15 to -6.59 | -12.99 to -10.55 |
  | 36, 16, 32, 60, estimated wiring | fixed | -4.01 to -1.74 | -7.72 to -4.92 | -10.54 to -7.68 |
  | 36, 16, 32, 60, extracted, Cd 1.2 Cin | fixed | -4.13 to -2.46 | -8.02 to -5.65 | -10.82 to -8.13 |
  | 36, 16, 32, 60, extracted, Cd 1.44 Cin | fixed | -4.24 to -2.83 | -8.03 to -6.20 | -10.83 to -8.75 |
  | 40, 20, 32, 52, extracted, Cd 1.44 Cin | fixed | -3.37 to -2.13 | -6.62 to -4.96 | -9.64 to -7.68 |

  The last set is the design's. A set of 38, 20, 34, 52 fingers, between replica units, could not be
  drawn by the layout script.

- **Lower settings no more efficient than full power backed off.** At +3 dBm a lower setting draws
  less DC than full power driven to the same output, but it still takes the rated 2 mW of drive, which
  is 10-15 % of its output at the lowest setting, and its few slices conduct over more than half a
  cycle when overdriven. The PAE difference was -1.6 to +0.3 points over the attempts above; stepping
  the driver's tail raised it by 0.2-0.3 points only.

- **Quiescent current high at the low settings under mismatch.** With M2r at 4 fingers throughout, the
  worse side's Iq came out 8.9 % over the replica's at PWR = 0 (tt, nominal), and 1.5 to 15.6 % over
  the 8 mismatch samples (schematic, slices of 40, 20, 32 and 52; 4.0 to 18.4 % extracted). At PWR = 0, M2 carries 40/144 of its
  full-power current, so its Vgs is lower than M2r's and x sits above xr, and Rb's fixed 60 uA is a
  larger share of a smaller Iq. A wider fixed M2r (8 fingers) brought PWR = 0 to 6.3 % but moved
  full power by -2.4 % and kept the gap between the settings. Fix: M2r trim segments of 10, 4 and 4
  fingers, each joining M2r while slice 1, 2 or 3 is off, so M2r has 22, 12, 8 and 4 fingers at
  PWR = 0 to 3. Full power is unchanged, and the nominal error is 2.7 to 5.5 % at every setting and
  corner. The segments' switches first sat in the drain, where an off segment's inverted channel
  loaded xr and the loop's phase margin fell to 44 degrees at ss_cold. In the source they cut it off,
  and the margin is 61.6 degrees. The trim was not drawn, and M2r stayed at 4 fingers with the row met
  at 14.99 % at PWR = 0.
- **Quiescent current over 15 % on a new draw.** The gates' fast-charge switches change the order of the
  extracted netlist, so the 8 fixed-seed samples are drawn afresh: sample 3 read 15.28 % at PWR = 0
  (clean-clone CI run of commit afe1a9c, extracted), with the nominal error unchanged at 8.70 %. The 4-finger
  M2r's margin had been that of one draw. Fix: M2r at 6 fingers, 1.5 times M1r's, which brings xr nearer x at
  the low settings: 13.59 % worst at PWR = 0 (12.54 % with 8 fingers, for 3 % less Iq at full power), full
  power's Iq 1.5 % lower (7.08-7.56 mA), the loop's phase margin 53.5 degrees at least and the gain 0.08 dB
  lower (`signoff sim signoff/sbpa.toml iq loop compression`, extracted).

## Third-harmonic trap and the band

These notes come from `signoff sim` runs of the harmonic bench (8 mismatch samples) and the compression
bench on the extracted core of commit 0529171 with the trap added in the schematic part of the circuit.
Without the third-harmonic trap, P1dB at ss_hot is 16.44 dBm and PAE 24.6 %; the trap may cost at most
0.2 dB and 1 point of these.

- **Trap tuned at the cap-high corner.** A 0.6 nH trap whose MIM resonates at 7.35 GHz at the kit's
  cap-high corner notches the slow corners, but at the fast corners the MIM sits 20 % lower and the notch
  12 % over 3f0: H3 at ff_cold reached -9.1 dBm under mismatch. A 0.35 nH trap there met H3 (-11.7 dBm at
  ff_cold) and cost 0.25 dB of P1dB and 1.5 points of PAE at ss_hot. Tuned at the typical MIM instead, the
  0.6 nH trap left ss_cold at -8.3 dBm. Fix: 0.45 nH with its notch set halfway between typical and
  cap-high, so the slow corners sit 2.5 % under 3f0 and the fast ones 9 % over it.
- **Balun windings retuned with the trap.** With the trap's capacitance in the balun's search, the best
  windings moved to 0.70 and 1.00 nH and the trap cost 0.24 dB of P1dB and 1.4 points of PAE at ss_hot,
  though the balun's own efficiency fell only from 0.794 to 0.778. The same circuit with a lossless trap
  inductor lost 0.15 dB and 0.75 points, so about half was the trap's resistance and half the new
  windings, whose harmonic terminations at the drains differ. Fix: the windings stay as tuned without the
  trap (0.75 and 1.15 nH) and the trap takes most of the secondary's capacitor: 0.17 dB and 0.94 points.
  Setting the notch a quarter of the way to cap-high gave ff_cold 1.6 dB more H3 margin but cost 1.02
  points.
- **Series blocker instead of a shunt trap.** A parallel L-C at 3f0 (0.5 nH) in series with RFOUT keeps
  the drains' 3f0 termination, but the whole load current flows through an inductor whose Q at f0 is 5
  when its Q is 15 at 3f0: 0.28 dB and 1.6 points at ss_hot, and ss_cold's H3 only -9.0 dBm. Not used.

## Wake in linear operation

These notes come from the wake bench (`signoff sim signoff/sbpa.toml wake`) and, where they say RF path, from
the model bench's deck of the RF path woken by ideal sequencer edges (`tb/model_wake.sp`), extracted core.

- **Wake slow in linear operation.** In power-down each slice's M1 gate is held at VSS, and at bias_on it
  charged toward vb1 through its Rcs alone, because the fast charge reached g2 only. With the slice's Cc, the
  gate switch's channel, the gate wiring and the 2 um switch in series with Rcs, that took about 21-23 ns at
  ss_hot, where Rcs (Cc + Cin) is 7.2 ns by the design values. At +3 dBm the compressed stage hid the gates'
  tail (87.3 ns at ss_hot), but at -20 dBm the output follows M1's transconductance: 118.0 ns at ss_hot and
  104.9 ns at ss_cold against 100 ns (bench run to EN + 250 ns on commit 77ec3f1). Fix: a 4 um fast-charge
  switch on fc_hv around each slice's Rcs, through the slice's own switch widened to 8 um so that only an on
  slice charges: 60.0-78.4 ns at -20 dBm and 53.1-59.6 ns at +3 dBm over the corners (wake bench, CI run
  of commit 5e51e1e).
- **Release kick.** With the gates fast-charged, the wake in linear operation ends when they recover from
  the release: the switch's channel charge and the driver's DC drop at op (17 mV at ss_hot) through Cc pull
  each gate about 20 mV under vb1 at every corner, and Rcs restores it in 8-20 ns, slowest at ss_hot. Tried
  and not used: a dummy of the switch on fc_hv_b on each gate took most of the kick back (68.6 against 75.5 ns
  at ss_hot, schematic RF path) but cost about 0.2 dB of the gate's drive, and Magic gave its shorted
  diffusion the whole node's area; an 8 um switch woke 2 ns slower; the fast path as a separate pair of
  switches from vb1, with Rcs's own switch left at 2 um, woke 2.4 ns slower at ss_hot for the same gain.
- **Wake bench's final taken too early.** The deck stopped at EN + 130 ns and took its final value from the
  last 8 periods. In linear operation the output there was still 0.24 dB under its settled value (ss_hot,
  -10 dBm, against a run to EN + 420 ns), so even the on time read short. Fix: the final is the last 48
  periods, and the 48 before them must agree within 0.05 dB or the run fails. After the fast charge the
  runs stop at EN + 170 ns, where the two windows agree within 0.014 dB at the worst corner (RF path).
- **Start-up row blind to the slowest gate.** The wake bench watched slice 0's gates alone. Slice 3's, with
  the largest Cc behind the smallest Rcs and the same 2 um switch, lagged most (52 against 20 mV under at
  80 ns, ss_hot, -10 dBm), and with it the start-up row read 108.4 ns at ss_hot. Fix: every slice's gate is
  written, and a gate counts where its slice's control is high at the end of the run.
- **Gain lost to the fast-charge switches.** Placed last in the slice row, the switches and the fc_hv track
  moved every gate riser against Cb: 7 fF more a side from the gates to VSS and 6 fF to g2, and 0.15 dB of
  gain at ss_hot before the tank was retuned. Fix: the switch next to the off branch's, which brought the
  gates' wiring back within 5 fF of before, and the sizing's wiring constants taken from the new extraction.
  0.13 dB of small-signal gain stays lost at every corner after the retune (15.63 against 15.77 dB at
  ss_hot, compression bench), put then on the switches' capacitance on the gates and on Rcs's far end;
  every row still held. Taken apart later at ff, 3.0 V, 85 C, the switches themselves cost only 0.02 dB
  there (see "Gain at 2.45 GHz at ff, 3.0 V, 85 C" under Crossings).

## Crossings

`make crossings` on the design with the third-harmonic trap and the finger slices (extracted core, nominal
devices) missed three figures that the five corners meet. They stay open in `signoff/pending`.

- **Stress over its rating at ff_rc_high.** At ff, 3.6 V, -40 C with high resistors and capacitors, slice
  0's M1 sees 1.036 of its 1.95 V drain-gate rating at +9 dBm, and the step bench's oxide ratio is 1.002.
  The design before the trap and the slices gave 0.994 and 0.993 there. The two changes were not separated
  by a run. Not fixed yet.
- **Band-edge gain at ff_hot_lv.** 13.69 dB at 2.400 GHz at ff, 3.0 V, 85 C with low resistors and
  capacitors, against 14 dB. The locked ff_hot corner (3.6 V) gives 15.13 dB there. Not fixed yet.
- **The -6 dB step at the cool, high-supply points.** -4.87 dB at ff_rc_high and -4.98 dB at tt, 3.45 V,
  0 C, where full power is least compressed at +3 dBm. The step's spread is the cause noted under "Step
  spread over the corners". Not fixed yet.
- **Gain at 2.45 GHz at ff, 3.0 V, 85 C.** The gain row's least case in the stated ranges, which no
  corner ran, fell from 14.36 to 14.09 dB (AC runs of the whole path at 2.45 GHz, extracted core) between
  the design before the gates' fast charge and the one after it and M2r's 6 fingers. Putting the old parts
  back one at a time in AC runs there: M2r at 6 fingers, which moved each side's Iq from 7.25 to 7.11 mA
  (design value 7.16), 0.13 dB; the tank retuned for the switches, 4.16 against 4.19 nH, 0.07 dB; the
  fast-charge switches themselves 0.02 dB and the rest of the new drawing 0.04 dB. Fix: the tank back at
  4.19 nH (`C_OP_SWITCH` 0.218 pF), chosen against ss_hot's PAE at 2.4835 GHz, which falls about 0.25
  points for each 0.03 nH. Iq stays at its design value and the switches stay for the wake. The gain
  there is 14.36 dB on the compression bench (14.29 before), and the tank also raised the 2.400 GHz
  gain at ff_hot_lv from 13.42 to 13.55 dB, lowered ff_rc_high's stress from 1.034 to 1.026 and
  brought its -6 dB step into its window (-5.01 dB; `make crossings` on this design). The out-of-reach
  rows moved by less than a tenth: the -9 dB step from -9.52 to -9.58 dB at ss_hot and the step's PAE
  from -1.40 to -1.43 points there (CI run of commit 31b95d3).
- **Gain at 2.45 GHz read low by the stability bench.** Its S21 and S11 at 2.45 GHz came from a line
  between the 50-a-decade sweep's points at 2.40 and 2.51 GHz: 13.80 dB for the gain at ff, 3.0 V,
  85 C against 14.09 dB at 2.45 GHz itself. Fix: both are read at a point of the band's 5 MHz sweep.

## Layout and extraction of sbpa_core

- **hvntm.2 between cascode units.** Abutted nfet_g5v0d10v5 units sharing one guard ring left their tip
  implants 0.54 um apart, because Magic grows HVNTM 0.185 um from each diffusion and cuts it at the p+
  ring. Fix: a ring for each unit, 0.6 um apart.
- **nwell.8.** The thick pfets' own n-wells were closer than 2 um at a 2.4 um gap between rings. Fix:
  3.0 um gaps.
- **LVS saw res_generic_po.** After `drc style drc(full)` Magic kept the DRC's CIF output style, so the
  GDS lost the high-poly resistor markers. Fix: the GDS is written before the full-rule DRC.
- **vb1 shorted to vss.** M1r's gate via stack sat on the guard ring's metal 1. Fix: the stack moved
  inside the ring.
- **xp and xn collided on metal 3.** M1's drops rising into the middle channel and M2's falling into it
  crossed at the same x. Fix: each M2 source drop takes the nearest x clear of M1's drops.
- **Replica source strap cut short.** Drawn for one finger, M2r's source strap ran only between its one
  source strip and the xr drop, which would leave the outer strips of a four-finger replica open. Fix:
  the strap spans the first to the last source strip.
- **Asymmetric coupling into bias nets.** Adjacent RF tracks and spines gave dn to iref_core 24 fF, g1p
  to vb1 21 fF and g1n to vg2c 20 fF. Fix: shield tracks and gaps, each side's resistors at its own end
  of the lower row: 8 fF or less.
- **Every finger extracted as a transistor.** Magic writes each finger of a generator device as its own
  transistor (667 in the core), which made a bench of the core alone 7 times slower (120.6 s against
  16.3 s at tt). Fix: layout/merge.py merges parallel fingers of one orientation into one instance with
  summed w, nf and junctions and keeps every capacitor; P1dB agrees within 0.04 dB.
- **Merging both orientations into one instance.** It simulated 0.14 dB less gain than the netlist
  finger by finger. Fix: one instance for each drain and source orientation (0.07 dB).
- **Merge fed its own output.** With `extracted` set, `signoff extract` returns the project's netlist,
  not Magic's. Fix: `make extract` clears that key (`-D merged=`) and writes Magic's netlist elsewhere.
- **Bench wrong without the kit's init file.** Without the kit's `spinit` (`ngbehavior=hsa`), ngspice
  picks BSIM4 bins by total W, not W/nf, so 144 fingers of 3.44 um draw 20 % more current at Vgs
  0.78 V. Own runs load the kit's init file.
- **Drawn core detuned both tanks.** The output balun and the driver tank had been tuned with only small
  wire estimates. The extraction adds about 0.43 pF on each drain (202 fF of it between M2's drain and
  source straps) and 0.14 pF at op/on through Cc, so both tanks moved to 2.16-2.24 GHz and the gain at tt
  fell from 20.74 to 17.72 dB (compression bench, extracted core). Fix: the extraction's capacitances are
  named constants in design/sizing.py, which derives cb_p (0.428 to 0.155 pF) and the driver's tank
  inductance (7.2 to 5.87 nH); the driver's drain resistor went from 800 to 900 ohm. Extracted gain at tt
  20.38 dB, 17.01 dB at ff_hot.
- **Core bench never compressed.** It still fed iref_core 50 uA after the replica went to 1:36, which
  left the stage at a quarter of its quiescent current, and its drive stopped at +8 dBm. Fix: 200 uA and
  a schedule of its own to +13 dBm; its post refuses a run whose top level is under P1dB's drive + 3 dB.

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

- **IREF pin left out of the power-down figure.** The input diode conducted in power-down, so the radio's
  reference had to keep sinking 10.2 uA into the pin: 10.9 uA at ff_hot 85 C counting the pin, against
  5 uA. Fix: the radio gates its reference in sleep and starts it at EN, and a 0.3-0.9 uA keeper from VDD
  (three 0.42/20 um thick pfets in series, off in run) feeds the input diode in power-down, so the pin
  rests about 0.2 V under its run voltage and the reference restores it before the bias turns on.
- **Pin held by a separate diode.** A first keeper disconnected the input diode and held the pin with a
  small diode of its own: the pin sat 80 mV above its run value at tt and rose another 0.15 V before
  bias-on, so iref_core overshot at wake. Replaced by the keeper above.

- **M1 overstressed at the crossings.** At ff and ss, -40 C, 3.6 V with high resistors and capacitors
  (`make crossings`), M1's drain-to-gate reached 1.09 and 1.02 of its rating at the stress bench's
  +8 dBm, 8 dB past compression, though 0.93 and 0.91 at +4 dBm. Cause: the driver's saturated swing,
  its tail current times the poly drain resistor, rises with the resistor corner, and the drain
  resistor had just gone from 800 to 900 ohm. The resistor back at 800 ohm gave 1.04 and left ff_hot's
  compression search short. Fix: the driver's bias current Ik from 360 to 300 uA (the tail from about
  7.5 to 6.2 mA at tt), 0.98 and 0.91 there, at a cost of 0.6 dB of gain (16.4 dB at ff_hot).

## Benches

- **Setting named after a function.** The decks' output-power setting was first `.param pwr`; the stepped
  envelope's `pwr(10, pin/10)` then read the parameter and the levels were wrong (gain 6.3 dB at
  tt). Fix: the parameter is `setting`.
- **Start-up file replaced.** The step bench's own runs first wrote a `.spiceinit` into their folders to
  set one thread; ngspice reads only the first `.spiceinit` it finds, so signoff's start-up file was
  skipped and the kit's models failed to load. Fix: the runs keep signoff's start-up file, which
  already sets one thread.
- **Stress columns merged by name.** The step post read the output stage's `s_` and the driver's `d_`
  columns into one dictionary by the rest of their names, so `d_cas_p` replaced `s_cas_p`. Found by
  its test with a known worst column. Fix: the names keep their prefixes.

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
- **Wake bench too slow for CI.** It ran 408 ns at a 5.1 ps step with the sequencer at transistor level:
  over 6 min alone at tt and about 1,500 s a corner in a clean clone's CI. Fix: it starts from the
  operating point with RST_N low, EN rises 21.6 ns later, the run stops at EN + 130 ns, and every RF
  transient steps at 10.2 ps (40 points a period; against 5.1 ps the gain moves 0.03 dB at tt). Against a
  run to EN + 260 ns the figures move by at most 0.04 ns and 0.015 %.
- **Compression stopped short at ff_hot again.** With the slices, P1dB's drive at ff_hot is 5.1-5.8 dBm,
  so +8 dBm was not 3 dB past it (the compression and step benches refused the run). Fix: the top
  level and the absolute maximum input are +9 dBm.
- **CI too long with the slices.** The sliced core, the three more level shifters and the traps made
  each whole-path transient about twice as costly (the extracted compression deck 49 s alone at tt
  against 25 s with the schematic), and `make test` in the working tree took 14 min 46 s against the 8 min
  47 s of the clean-clone CI run before.
  Fix: the stepped RF transients step at 13.6 ps (30 points a period; against 10.2 ps the gain moves
  0.035 dB and P1dB 0.008 dB at tt, extracted), the harmonic bench stops at 40 ns (its output within
  0.01 dB of a 60 ns run), the model bench leaves its VDD and temperature block runs to `make
  model-defaults`, the lowest setting's wake runs at its slowest corner only, and the two
  configurations, the tests and the sizing check run side by side. The wake deck gains nothing from a
  coarser step (2 min 32 s against 2 min 38 s alone), because its sequencer's cells set its cost.
- **CI over 13 minutes with the model's settings.** A clean clone's `.ci/run` printed 25 min 7 s, where the
  commit before printed 21 min 36 s on the same day on this machine (8 min 38 s in an earlier session). The
  model bench runs five more simulations a corner. The spec group is bound by the machine's throughput: its
  runs kept all 8 cores busy but for the last minute, so only less simulation, or the same simulation done
  faster, helps. Run alone by hand at tt on the decks of 1c82ab1's CI run (extracted core): the wake deck
  alone took 218 s, and 166-183 s with KLU for 15,007 time points at 3.15 Newton iterations each, 74 % of it in
  device evaluation (2.55 ms an iteration, against 0.78 ms on the RF path alone in the model's wake deck), so
  the sequencer's cells and the whole circuit set its cost. Tried and not used: a 200 or 500 ps step limit on
  the power-down deck (2.4-3 times faster, VDIG current moved 7-11 %); drive levels of 40 periods instead of
  60 (compression decks of a KLU run of f5dc760, extracted core, by hand: P1dB -0.03 to -0.05 dB and PAE -0.13
  to -0.18 points at tt, ss_hot and ff_cold: the levels are not settled at 40); ngspice's device bypass (the
  wake deck 22 % faster, its output moved up to 25 mV). Fix: ngspice's KLU solver for every bench (`[spice]
  options`), whose waves on the compression and wake decks at tt lie within 0.3 mV of the default solver's at
  12-16 % less time; the model bench's eight simulations all at once (on 8 cores, twelve compression runs side
  by side gave the same runs an hour as eight), which took the fault group from 131 to 104 s; and the rows
  with the longest runs first, which left the spec group's last minute to short runs. A clean clone of commit
  3080c77 then printed 17 min 22 s (spec group 877 s), and one of c9afc17, the design before the model's
  settings, 18 min 42 s (spec group 918 s) right after it; a later pair printed 20 min 27 s (054b180,
  documents only after 3080c77) and 22 min 3 s (c9afc17). Still over 13 minutes on this machine that day. On
  2026-12-23 the same machine printed 10 min 48 s for commit 5e51e1e, whose wake runs are longer, so the item
  is closed.
- **P1dB moved with the drive levels.** A straight line between levels 3 dB apart lies under a compressing
  gain curve, so P1dB read low by up to 0.43 dB and moved 0.3-0.4 dB when the levels moved. Fix: the
  1 dB crossing on the parabola through three levels, within 0.06 dB of a 1 dB-step run.
- **Compression stopped short at ff_hot.** P1dB's drive there is about 4.1 dBm, so the +6 dBm top level
  was not 3 dB past it. Fix: a +8 dBm top level, which is also the stress bench's drive through
  power-down and wake, so the stress bench needs a single pass at every corner.
- **No in-band point for mu.** The 50-points-a-decade sweep has points at 2.399 and 2.512 GHz and none in
  2.4-2.5 GHz. Fix: a second linear sweep of 21 points over the band.
- **Quiescent window inside the wake.** Averaging from EN + 62 ns gave 84.3 mW against 85.6 mW settled at
  tt. Fix: the average runs from EN + 93 to 124 ns.
- **Block bench without compatibility mode.** `tb/blk_core.sp` run by hand stopped with "incomplete
  netlist" at the 1384 um M2. Fix: `set ngbehavior=hsa` in the run's `.spiceinit`, as the sizing script
  already sets.

## Model

- **Lower settings on full power's law.** With only the stage's gain scaled by the setting, the stage
  blocks at PWR = 2, 1 and 0 were fitted within 0.31, 0.81 and 1.41 dB (`signoff sim signoff/sbpa.toml model
  --corner tt` on the work tree before d7acc7c, extracted core), and the model's output at PWR = 1
  and +3 dBm read 0.75 dB under the transistors at tt. Uncompressed by the load line, a lower setting
  shows the class-AB gain rise (up to 1.3 dB at PWR = 0 and +3 dBm) that compression hides at full power.
  Fix: each lower setting has its own droop and corner on three levels of its own stage block: fits
  within 0.09 dB and -0.31 dB at PWR = 1 at tt (the same bench, then the CI run of 6821ed9).
- **Wake 5 ns short.** The turn-on was fitted on the driver block at -35 dBm with the bias settled. On
  the RF path at +3 dBm with drv_on rising on a settled bias, the output is within 0.5 dB 6.5 ns after
  drv_on (a turn-on deck in the model bench at tt, extracted core, since replaced); in the wake it takes
  about 14 ns (`signoff sim signoff/sbpa.toml wake --corner tt`, extracted), because the output creeps the last half decibel while the
  reference and g2 settle from bias_on. Fix: the turn-on and a slow rise from bias_on are fitted on the RF
  path woken by the sequencer's edges at the rated drive (`tb/model_wake.sp`): 60.0 ns against the
  transistors' 60.4 ns at tt (CI run of 6821ed9, model against extracted).
- **Wake fitted at the rated drive only.** The output's slow rise was fitted at +3 dBm, where the
  compressed stage hides the bias's settling, so in linear operation the model read the wake 11-20 ns
  short of the transistors after the gates' fast charge (RF path, tt and ss_hot). A shortfall on the
  stage's gain inside Rapp's law, fitted at -20 dBm, then read ss_hot 16 ns long at +3 dBm. Fix: the slow
  rise is fitted at -20 dBm, its share at +3 dBm on the same time constant, and the share fades with the
  input amplitude between them: within -2.5 to -0.5 ns at +3 dBm and -1.2 to +0.3 ns at -20 dBm over the
  five corners (model bench, CI run of commit 5e51e1e, extracted).
- **AM-PM low, not fixed.** On this design the whole path's phase rises 7.5 degrees by 0 dBm in
  (`make model-record`, extracted core), while the phase laws fitted on the two blocks give 2.3 degrees. The blocks'
  phases do not add up to the path's, and the model's IM3 reads optimistic by an amount not measured.
  Open.
- **Power-down deck in a command bench.** The model bench's netlist holds the project's cells only, so
  the power-down deck found no sequencer cells. Fix: the bench includes the kit's sky130_fd_sc_hd netlist
  in that deck.

- **Model P1dB off by up to 0.87 dB at ff_cold.** The driver block holds the core's drains at VDD,
  so the core's input admittance lacks the change its output swing makes, and the driver block's
  interface voltage was 0.06-0.28 dB off the whole path's, with a sign that changed by corner. Fix:
  both block decks sense the core's input current, and the driver block's interface voltage is
  carried over to the path by the two admittances (`interface_in_path` in `meas/model.py`), from
  block runs only.
- **A plain Rapp law missed ff_hot by -0.56 dB.** It met ff_cold only by cancelling errors. The
  stage's gain droops (ff_cold, -0.4 dB) or expands (ff_hot, +0.2 dB) at mid drive, which Rapp's law
  cannot show. Fix: a signed gain step ahead of Rapp's knee in each block's law.
- **IM3 6 dB too good.** The first figures used AM-AM only, while the driver's phase moves 8 degrees
  before P1dB. Fix: a Saleh phase law for each block, fitted by a grid over its beta rather than by
  the biased linearised fit.
- **Temperature not mapped.** The first model held every parameter at the corner's temperature
  whatever its temp input was. Fix: each block also runs 30 C inside the range, which gives
  first-order temperature terms of its gain and saturated amplitude. The tt fit mapped to 85 C and
  -40 C then gave P1dB within 0.2 dB of the transistors there (`signoff sim signoff/sbpa.toml
  compression --corner tt --at temp=85`, then `temp=-40`).

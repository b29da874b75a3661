# sbpa design failures: cause and fix

One short note per failure met while designing, newest last. Figures are schematic unless stated.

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

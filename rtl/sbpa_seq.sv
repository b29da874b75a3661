// sbpa_seq -- wake sequencer of the sbpa power amplifier (logic supply vdig, 1.8 V).
//
// Modes (outputs bias_on, fc, drv_on):
//   power-down  EN low or RST_N low: 0 0 0, cleared at once without a clock (asynchronous clear)
//   charge      first CLK edge after EN rises, for FCCNT cycles: 1 1 0
//   run         1 0 1; fc falls and drv_on rises on the same edge
// FCCNT = 0 skips charge: the first edge gives 1 0 1. Datasheet count: FCCNT = 2 at 64 MHz,
// so the charge lasts 2 x 15.6 ns.
//
// EN is synchronous to CLK and rises just after a CLK rising edge; the first charge edge is the
// next CLK rising edge. Every flop is clocked through a latch-based clock gate enabled by EN, so
// with EN low no flop's clock pin toggles while CLK runs (power-down current).

module sbpa_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [2:0] fccnt,
  output logic       bias_on,
  output logic       fc,
  output logic       drv_on
);

  logic       gclk;   // gated clock: pulses only while EN is high
  logic       clr_n;  // asynchronous clear, active low
  logic [2:0] cnt;    // charge cycles left after the current one

  // always_comb (not assign): it runs at time zero after the flops' process has started, so a
  // clear held from power-up reaches them as an edge in simulation too
  always_comb clr_n = rst_n & en;

  sbpa_seq_ckgate u_ckgate (.clk(clk), .en(en), .gclk(gclk));

  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) begin
      bias_on <= 1'b0;
      fc      <= 1'b0;
      drv_on  <= 1'b0;
      cnt     <= 3'd0;
    end else if (!bias_on) begin
      // first edge after EN: bias on; charge for FCCNT cycles, or straight to run
      bias_on <= 1'b1;
      if (fccnt == 3'd0) begin
        drv_on <= 1'b1;
      end else begin
        fc  <= 1'b1;
        cnt <= fccnt - 3'd1;
      end
    end else if (fc) begin
      if (cnt == 3'd0) begin
        // release the fast-charge switches and turn the driver on, on the same edge
        fc     <= 1'b0;
        drv_on <= 1'b1;
      end else begin
        cnt <= cnt - 3'd1;
      end
    end
  end

endmodule

// Latch-based clock gate: the enable is taken while CLK is low and held while it is high, so
// an EN change just after a rising edge gives no short pulse. Synthesis uses the kit cell
// sky130_fd_sc_hd__dlclkp_1 (same function); simulation uses the behavioural form.
module sbpa_seq_ckgate (
  input  logic clk,
  input  logic en,
  output logic gclk
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_dlclkp (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  logic en_q;
  always_latch begin
    if (!clk) en_q <= en;
  end
  assign gclk = clk & en_q;
`endif
endmodule

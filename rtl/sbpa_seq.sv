module sbpa_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [2:0] fccnt,
  input  logic [1:0] pwr,
  output logic       bias_on,
  output logic       fc,
  output logic       drv_on,
  output logic       sl1,
  output logic       sl2,
  output logic       sl3
);

  logic       gclk;
  logic       clr_n;
  logic [2:0] cnt;  // charge cycles left after this one
  logic [1:0] pwr_held;

  // This is always_comb rather than assign because it runs at time zero after the flops'
  // process has started, so a clear held from power-up reaches them as an edge in simulation.
  always_comb clr_n = rst_n & en;

  sbpa_seq_ckgate u_ckgate (.clk(clk), .en(en), .gclk(gclk));

  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) begin
      bias_on  <= 1'b0;
      fc       <= 1'b0;
      drv_on   <= 1'b0;
      cnt      <= 3'd0;
      pwr_held <= 2'd0;
    end else if (!bias_on || (!fc && !drv_on)) begin
      // first edge after en
      // bias_on alone is taken as a start too: a reset released inside the flops' recovery
      // window can set bias_on at an edge that fc's flop misses, and that state had no way out.
      bias_on  <= 1'b1;
      fc       <= fccnt != 3'd0;
      drv_on   <= fccnt == 3'd0;
      cnt      <= fccnt - 3'd1;
      pwr_held <= pwr;
    end else if (fc) begin
      if (cnt == 3'd0) begin
        // release and driver on, same edge
        fc     <= 1'b0;
        drv_on <= 1'b1;
      end else begin
        cnt <= cnt - 3'd1;
      end
    end
  end

  // slice controls
  // These are gated with bias_on so that a pwr_held flop which takes an edge that bias_on's flop
  // misses (a reset released inside the recovery window) cannot turn a slice on in power-down.
  assign sl1 = bias_on & (pwr_held != 2'd0);
  assign sl2 = bias_on & pwr_held[1];
  assign sl3 = bias_on & (pwr_held == 2'd3);

endmodule

// The enable is latched while clk is low, so an en change just after a rising edge gives no
// short pulse. Synthesis maps it to sky130_fd_sc_hd__dlclkp_1.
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

`timescale 1ns/10fs

module logic_reset_tb;

  localparam real PERIOD = 15.625;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [2:0] fccnt = 3'd2;
  logic [1:0] pwr = 2'd3;
  wire        bias_on, fc, drv_on;
  wire        sl1, sl2, sl3;

  int    unknown_outputs = 0;
  string phase;

  sbpa_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en), .fccnt(fccnt), .pwr(pwr),
    .bias_on(bias_on), .fc(fc), .drv_on(drv_on), .sl1(sl1), .sl2(sl2), .sl3(sl3)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  task automatic sample_outputs(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #5.0;
      if ($isunknown(bias_on)) report_unknown("bias_on", bias_on);
      if ($isunknown(fc))      report_unknown("fc", fc);
      if ($isunknown(drv_on))  report_unknown("drv_on", drv_on);
      if ($isunknown(sl1))     report_unknown("sl1", sl1);
      if ($isunknown(sl2))     report_unknown("sl2", sl2);
      if ($isunknown(sl3))     report_unknown("sl3", sl3);
    end
  endtask

  task automatic report_unknown(input string name, input logic value);
    unknown_outputs++;
    $display("UNKNOWN %s is %b at %.3f ns (%s)", name, value, $realtime, phase);
  endtask

  initial begin
    // reset with EN low, then released
    phase = "RST_N low, EN low";
    sample_outputs(3);
    #1.0;
    rst_n = 1'b1;
    phase = "RST_N released, EN low";
    sample_outputs(4);

    // EN high after reset
    @(posedge clk);
    #1.0;
    en = 1'b1;
    phase = "EN high after reset";
    sample_outputs(6);

    // reset with EN high, then released
    @(posedge clk);
    #1.0;
    rst_n = 1'b0;
    phase = "RST_N low, EN high";
    sample_outputs(3);
    #1.0;
    rst_n = 1'b1;
    phase = "RST_N released, EN high";
    sample_outputs(6);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

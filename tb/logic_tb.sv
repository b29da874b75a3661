`timescale 1ns/10fs

module logic_tb;

  localparam real PERIOD = 15.625;
  localparam real WAKE_LIMIT_NS = 100.0;
  localparam real SETTLE_DB = 0.5;
  localparam real TOLERANCE = 0.001;
  localparam real STEP_DB = 3.0;
  localparam real TAIL_NS = 80.0;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [2:0] fccnt = 3'd2;
  logic [1:0] pwr = 2'd3;
  wire        bias_on, fc, drv_on;
  wire        sl1, sl2, sl3;

  real  a_in;
  real  a_out, idd, wake_ns;
  wire  ready;

  int    failures = 0;
  string case_name = "power-up reset";
  bit    edge_checks = 1'b1;

  sbpa_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en), .fccnt(fccnt), .pwr(pwr),
    .bias_on(bias_on), .fc(fc), .drv_on(drv_on), .sl1(sl1), .sl2(sl2), .sl3(sl3)
  );

  sbpa_model model (
    .a_in(a_in), .en(en), .bias_on(bias_on), .fc(fc), .drv_on(drv_on), .sl1(sl1), .sl2(sl2), .sl3(sl3),
    .vdd(3.3), .temp(27.0),
    .a_out(a_out), .idd(idd), .ready(ready), .wake_ns(wake_ns)
  );

  // 64 MHz clock, held low while stopped
  always #(PERIOD / 2.0) clk = clk_run ? ~clk : 1'b0;

  task automatic check(input string name, input bit pass, input string detail);
    if (!pass) begin
      failures++;
      $display("FAIL %s (%s) at %.3f ns: %s", name, case_name, $realtime, detail);
    end
  endtask

  function automatic bit same_time(input real a, input real b);
    return a - b < TOLERANCE && b - a < TOLERANCE;
  endfunction

  // reference sequence
  wire  clear_n = rst_n & en;
  int   edges = 0;
  logic [2:0] ref_count = 3'd0;
  logic [1:0] ref_pwr = 2'd0;
  real  t_edge = -1.0;

  always @(posedge clear_n) edges = 0;

  always @(posedge clk) begin
    t_edge = $realtime;
    if (clear_n === 1'b1) begin
      edges++;
      if (edges == 1) begin
        ref_count = fccnt;
        ref_pwr = pwr;
      end
    end
  end

  function automatic logic [2:0] expected_state(input int k, input logic [2:0] count);
    if (k == 0) return 3'b000;
    if (count != 3'd0 && k <= count) return 3'b110;
    return 3'b101;
  endfunction

  // sl1 sl2 sl3 for a held setting
  function automatic logic [2:0] slices(input logic [1:0] setting);
    return {setting >= 2'd1, setting >= 2'd2, setting == 2'd3};
  endfunction

  function automatic logic [2:0] expected_slices(input int k, input logic [1:0] setting);
    return k == 0 ? 3'b000 : slices(setting);
  endfunction

  always @(posedge clk) begin
    #0.6;
    if (edge_checks) check("state", {bias_on, fc, drv_on} === expected_state(clear_n === 1'b1 ? edges : 0, ref_count),
          $sformatf("edge %0d after release, bias_on fc drv_on %b%b%b, expected %b", edges,
                    bias_on, fc, drv_on, expected_state(clear_n === 1'b1 ? edges : 0, ref_count)));
    if (edge_checks) check("slices", {sl1, sl2, sl3} === expected_slices(clear_n === 1'b1 ? edges : 0, ref_pwr),
          $sformatf("edge %0d after release, sl1 sl2 sl3 %b%b%b, expected %b (PWR %0d at the first edge)",
                    edges, sl1, sl2, sl3, expected_slices(clear_n === 1'b1 ? edges : 0, ref_pwr), ref_pwr));
  end

  // output events
  real t_bias_rise = -1.0, t_fc_rise = -1.0, t_fc_fall = -1.0, t_drv_rise = -1.0;

  always @(posedge bias_on) t_bias_rise = $realtime;
  always @(posedge fc)      t_fc_rise = $realtime;
  always @(posedge drv_on)  t_drv_rise = $realtime;

  // cleared at once, no clock needed
  always @(negedge clear_n) begin
    #TOLERANCE;
    check("clear_at_once", {bias_on, fc, drv_on, sl1, sl2, sl3} === 6'b000000,
          $sformatf("rst_n %b en %b, bias_on fc drv_on %b%b%b, sl1 sl2 sl3 %b%b%b", rst_n, en,
                    bias_on, fc, drv_on, sl1, sl2, sl3));
  end

  // order
  always @(bias_on or fc or drv_on or sl1 or sl2 or sl3) begin : order
    real t_change;
    t_change = $realtime;
    #TOLERANCE;
    check("fc_drv_exclusive", !(fc === 1'b1 && drv_on === 1'b1), "fc and drv_on both high");
    check("bias_first", bias_on === 1'b1 || (fc === 1'b0 && drv_on === 1'b0),
          $sformatf("bias_on %b with fc %b drv_on %b", bias_on, fc, drv_on));
    check("slices_with_bias", bias_on === 1'b1 || {sl1, sl2, sl3} === 3'b000,
          $sformatf("bias_on %b with sl1 sl2 sl3 %b%b%b", bias_on, sl1, sl2, sl3));
    if (clear_n === 1'b1 && edge_checks)
      check("on_clock_edge", same_time(t_change, t_edge),
            $sformatf("outputs changed %.3f ns after the last CLK edge", t_change - t_edge));
  end

  always @(negedge fc) begin : release_edge
    real t_fall;
    t_fall = $realtime;
    t_fc_fall = t_fall;
    #TOLERANCE;
    if (clear_n === 1'b1 && edge_checks)
      check("release_with_driver", drv_on === 1'b1 && same_time(t_drv_rise, t_fall),
            $sformatf("fc fell with drv_on %b, drv_on last rose at %.3f ns", drv_on, t_drv_rise));
  end

  always @(posedge drv_on) begin : driver_edge
    real t_rise;
    t_rise = $realtime;
    #TOLERANCE;
    check("driver_with_release",
          same_time(t_fc_fall, t_rise) || (ref_count == 3'd0 && same_time(t_bias_rise, t_rise)),
          $sformatf("drv_on rose, fc last fell at %.3f ns, bias_on last rose at %.3f ns",
                    t_fc_fall, t_bias_rise));
  end

  // sequence timing from the release of the clear
  task automatic check_sequence(input real t_release, input int count);
    real t_first, t_run;
    int  cycles;

    @(posedge clk);
    t_first = $realtime;
    t_run = t_first + count * PERIOD;
    #((count + 2) * PERIOD);

    check("bias_on_at_first_edge", same_time(t_bias_rise, t_first),
          $sformatf("bias_on rose at %.3f ns, first CLK edge after release at %.3f ns",
                    t_bias_rise, t_first));
    if (count == 0) begin
      check("no_charge_at_zero", t_fc_rise < t_release, "fc rose with FCCNT 0");
    end else begin
      check("fc_at_first_edge", same_time(t_fc_rise, t_first),
            $sformatf("fc rose at %.3f ns, first CLK edge at %.3f ns", t_fc_rise, t_first));
      cycles = $rtoi((t_fc_fall - t_fc_rise) / PERIOD + 0.5);
      check("charge_length", t_fc_fall > t_fc_rise && same_time(t_fc_fall - t_fc_rise, count * PERIOD),
            $sformatf("charge lasted %0d cycles (%.3f ns), FCCNT %0d", cycles,
                      t_fc_fall - t_fc_rise, count));
    end
    check("run_after_charge", same_time(t_drv_rise, t_run),
          $sformatf("drv_on rose at %.3f ns, expected %.3f ns", t_drv_rise, t_run));
  endtask

  // model output power after EN
  real t_ready = -1.0;
  always @(posedge ready) t_ready = $realtime;

  // full power's settled output at the rated drive, from the first wake
  real a_full = 0.0;

  task automatic check_wake(input real t_en);
    real a_final, a_low, a_high, delta_db;
    int  steps;

    #(WAKE_LIMIT_NS - ($realtime - t_en));
    check("ready_in_time", ready === 1'b1 && t_ready >= t_en && t_ready - t_en <= WAKE_LIMIT_NS,
          $sformatf("ready %b, last rose %.3f ns after EN", ready, t_ready - t_en));
    check("model_wake_ns", wake_ns <= WAKE_LIMIT_NS && same_time(wake_ns, t_ready - t_en),
          $sformatf("model wake_ns %.3f, ready rose %.3f ns after EN", wake_ns, t_ready - t_en));

    a_low = a_out;
    a_high = a_out;
    for (steps = 0; steps < 400; steps++) begin
      #0.5;
      if (a_out < a_low) a_low = a_out;
      if (a_out > a_high) a_high = a_out;
    end
    a_final = a_out;

    if (a_final <= 0.0 || a_low <= 0.0) begin
      check("output_settled", 1'b0, $sformatf("a_out %.4g V at EN + 100 ns, final %.4g V", a_low, a_final));
    end else begin
      delta_db = 20.0 * $log10(a_high / a_final);
      if (20.0 * $log10(a_final / a_low) > delta_db) delta_db = 20.0 * $log10(a_final / a_low);
      check("output_settled", delta_db <= SETTLE_DB,
            $sformatf("a_out strays %.3f dB from its final %.4g V after EN + 100 ns", delta_db, a_final));
      $display("wake (%s): ready %.2f ns after EN, a_out %.3f V (%.2f dBm), within %.3f dB from EN + 100 ns",
               case_name, t_ready - t_en, a_final, 10.0 * $log10(a_final * a_final / 100.0 / 1.0e-3), delta_db);
      if (a_full == 0.0 && pwr == 2'd3) a_full = a_final;
    end
  endtask

  // Once ready, and past the output's slow tail, the output must sit nearest the held setting's nominal step
  // of 3 dB a setting below full power.
  task automatic check_output(input logic [1:0] setting);
    real step_db;
    int  steps, nearest;

    for (steps = 0; steps < 600 && ready !== 1'b1; steps++) #0.5;
    if (ready !== 1'b1 || a_full <= 0.0 || a_out <= 0.0) begin
      check("output_step", 1'b0, $sformatf("ready %b, a_out %.4g V, full power's %.4g V", ready, a_out, a_full));
    end else begin
      #TAIL_NS;
      step_db = 20.0 * $log10(a_out / a_full);
      nearest = $rtoi(-step_db / STEP_DB + 0.5);
      check("output_step", nearest == 3 - setting,
            $sformatf("output %.2f dB against full power, nearest the step of PWR %0d, held PWR %0d", step_db,
                      3 - nearest, setting));
      $display("output (%s): %.2f dB against full power at PWR %0d", case_name, step_db, setting);
    end
  endtask

  task automatic raise_en(input real offset, output real t_en);
    @(posedge clk);
    #offset;
    en = 1'b1;
    t_en = $realtime;
  endtask

  task automatic check_slices(input string name, input logic [1:0] setting);
    check(name, {sl1, sl2, sl3} === slices(setting),
          $sformatf("sl1 sl2 sl3 %b%b%b, expected %b for PWR %0d", sl1, sl2, sl3, slices(setting), setting));
  endtask

  task automatic drop_en_after(input int cycles, input real offset);
    repeat (cycles) @(posedge clk);
    #offset;
    en = 1'b0;
  endtask

  real offsets[12] = '{0.25, 1.0, 2.5, 4.0, 5.5, 7.0, 7.9, 9.5, 11.0, 12.5, 14.0, 15.5};
  int  counts[4] = '{0, 1, 2, 7};
  int  setting_counts[3] = '{0, 2, 7};

  initial begin : stimulus
    real t_en, t_release;

    a_in = $sqrt(2.0 * 50.0 * 2.0e-3);

    // reset with the clock running
    repeat (3) @(posedge clk);
    #3.0;
    check("reset_outputs", {bias_on, fc, drv_on, sl1, sl2, sl3} === 6'b000000, "outputs not 0 in reset");
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // EN at every phase of CLK, datasheet count
    fccnt = 3'd2;
    foreach (offsets[i]) begin
      case_name = $sformatf("FCCNT 2, EN %.2f ns after CLK", offsets[i]);
      raise_en(offsets[i], t_en);
      fork
        check_sequence(t_en, 2);
        check_wake(t_en);
      join
      drop_en_after(1, 3.0);
      repeat (3) @(posedge clk);
    end

    // every count
    foreach (counts[i]) begin
      case_name = $sformatf("FCCNT %0d", counts[i]);
      fccnt = counts[i];
      raise_en(1.0, t_en);
      check_sequence(t_en, counts[i]);
      drop_en_after(1, 1.0);
      repeat (3) @(posedge clk);
    end

    // EN dropped in charge
    case_name = "EN dropped in charge";
    fccnt = 3'd7;
    raise_en(1.0, t_en);
    drop_en_after(3, 5.0);
    repeat (4) @(posedge clk);

    // EN dropped in run, raised again one cycle later
    case_name = "EN raised one cycle after falling";
    fccnt = 3'd2;
    raise_en(1.0, t_en);
    check_sequence(t_en, 2);
    drop_en_after(1, 1.0);
    #PERIOD;
    en = 1'b1;
    t_en = $realtime;
    fork
      check_sequence(t_en, 2);
      check_wake(t_en);
    join
    drop_en_after(1, 1.0);
    repeat (3) @(posedge clk);

    // EN dropped with the clock stopped
    case_name = "EN dropped with CLK stopped";
    raise_en(1.0, t_en);
    check_sequence(t_en, 2);
    @(negedge clk);
    clk_run = 1'b0;
    #40.0;
    en = 1'b0;
    #50.0;
    check("cleared_without_clock", {bias_on, fc, drv_on, sl1, sl2, sl3} === 6'b000000,
          "outputs not 0 with CLK stopped");
    clk_run = 1'b1;
    repeat (3) @(posedge clk);

    // RST_N asserted in charge, released with EN high
    case_name = "RST_N asserted in charge";
    fccnt = 3'd7;
    raise_en(1.0, t_en);
    repeat (2) @(posedge clk);
    #3.0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1.0;
    rst_n = 1'b1;
    t_release = $realtime;
    check_sequence(t_release, 7);
    drop_en_after(1, 1.0);
    repeat (3) @(posedge clk);

    // every setting at three counts
    foreach (setting_counts[j]) begin
      for (int setting = 0; setting < 4; setting++) begin
        case_name = $sformatf("PWR %0d, FCCNT %0d", setting, setting_counts[j]);
        pwr = setting;
        fccnt = setting_counts[j];
        raise_en(1.0, t_en);
        check_sequence(t_en, setting_counts[j]);
        check_slices("slices_in_run", setting);
        check_output(setting);
        drop_en_after(1, 1.0);
        #1.0;
        check("slices_cleared", {sl1, sl2, sl3} === 3'b000, "slice controls not 0 after EN fell");
        repeat (3) @(posedge clk);
      end
    end

    // PWR changed in charge and in run, then taken at the next wake
    case_name = "PWR changed in charge and in run";
    pwr = 2'd1;
    fccnt = 3'd7;
    raise_en(1.0, t_en);
    fork
      check_sequence(t_en, 7);
      begin
        repeat (3) @(posedge clk);
        #2.0;
        pwr = 2'd2;
        #1.0;
        check_slices("slices_held_in_charge", 2'd1);
      end
    join
    #2.0;
    pwr = 2'd3;
    repeat (3) @(posedge clk);
    #1.0;
    check_slices("slices_held_in_run", 2'd1);
    check_output(2'd1);
    drop_en_after(1, 1.0);
    case_name = "PWR taken at the next wake";
    #PERIOD;
    en = 1'b1;
    t_en = $realtime;
    check_sequence(t_en, 7);
    check_slices("slices_new_wake", 2'd3);
    check_output(2'd3);
    drop_en_after(1, 1.0);
    repeat (3) @(posedge clk);

    // RST_N asserted in run, PWR changed under reset
    case_name = "RST_N asserted in run";
    pwr = 2'd3;
    fccnt = 3'd2;
    raise_en(1.0, t_en);
    check_sequence(t_en, 2);
    check_slices("slices_before_reset", 2'd3);
    @(posedge clk);
    #3.0;
    rst_n = 1'b0;
    #1.0;
    check("slices_in_reset", {sl1, sl2, sl3} === 3'b000, "slice controls not 0 with RST_N low");
    pwr = 2'd1;
    repeat (2) @(posedge clk);
    #1.0;
    check("slices_in_reset", {sl1, sl2, sl3} === 3'b000, "slice controls not 0 with RST_N low");
    rst_n = 1'b1;
    t_release = $realtime;
    check_sequence(t_release, 2);
    check_slices("slices_after_reset", 2'd1);
    drop_en_after(1, 1.0);
    repeat (3) @(posedge clk);

    // A reset released inside the flops' recovery window can set bias_on at an edge that fc's flop
    // misses. That flop is forced low over the first edge to give the same state.
    case_name = "fc's flop misses the first edge";
    fccnt = 3'd2;
    pwr = 2'd2;
    edge_checks = 1'b0;
    raise_en(1.0, t_en);
    @(posedge clk);
    #0.2;
    force dut.fc = 1'b0;
    #0.2;
    release dut.fc;
    check("missed_edge_state", {bias_on, fc, drv_on} === 3'b100,
          $sformatf("bias_on fc drv_on %b%b%b after the missed edge", bias_on, fc, drv_on));
    check_slices("missed_edge_slices", 2'd2);
    @(posedge clk);
    #0.6;
    check("missed_edge_recharge", {bias_on, fc, drv_on} === 3'b110,
          $sformatf("bias_on fc drv_on %b%b%b one edge later, expected a new charge", bias_on, fc, drv_on));
    repeat (2) @(posedge clk);
    #0.6;
    check("missed_edge_run", {bias_on, fc, drv_on} === 3'b101,
          $sformatf("bias_on fc drv_on %b%b%b after the new charge, expected run", bias_on, fc, drv_on));
    check_slices("missed_edge_run_slices", 2'd2);
    check("missed_edge_ready", ready === 1'b0 || t_ready > t_en,
          "ready before the driver turned on");
    #(WAKE_LIMIT_NS - ($realtime - t_en));
    check("missed_edge_wake", ready === 1'b1 && t_ready - t_en <= WAKE_LIMIT_NS,
          $sformatf("ready %b, last rose %.3f ns after EN", ready, t_ready - t_en));
    drop_en_after(1, 1.0);
    repeat (3) @(posedge clk);

    // The same release can let the held setting take the first edge while bias_on, fc and drv_on
    // miss it. Their flops are forced low over that edge, and the slices must stay off until the
    // start at the next edge.
    case_name = "state flops miss the first edge";
    pwr = 2'd3;
    raise_en(1.0, t_en);
    @(posedge clk);
    #0.2;
    force dut.bias_on = 1'b0;
    force dut.fc = 1'b0;
    force dut.drv_on = 1'b0;
    #0.2;
    release dut.bias_on;
    release dut.fc;
    release dut.drv_on;
    check("missed_start_state", {bias_on, fc, drv_on, sl1, sl2, sl3} === 6'b000000,
          $sformatf("bias_on fc drv_on %b%b%b, sl1 sl2 sl3 %b%b%b after the missed edge",
                    bias_on, fc, drv_on, sl1, sl2, sl3));
    @(posedge clk);
    #0.6;
    check("missed_start_charge", {bias_on, fc, drv_on} === 3'b110,
          $sformatf("bias_on fc drv_on %b%b%b one edge later, expected the charge", bias_on, fc, drv_on));
    check_slices("missed_start_slices", 2'd3);
    drop_en_after(3, 1.0);
    repeat (3) @(posedge clk);
    edge_checks = 1'b1;

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20us;
    $display("FAIL timeout: the stimulus did not finish");
    failures++;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

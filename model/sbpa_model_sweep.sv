`timescale 1ns / 1ps

// settled model over the amplitudes of +drive=FILE, one line of +out=FILE each, at +pwr=N; the wake from EN
// to ready is taken at the first amplitude of the file, bias_on and drv_on +bias=NS and +run=NS after EN
module sbpa_model_sweep;

  real a_in = 0.0;
  real vdd = 3.3;
  real temp = 27.0;
  logic en = 1'b0;
  logic bias_on = 1'b0;
  logic fc = 1'b0;
  logic drv_on = 1'b0;
  logic sl1 = 1'b1;
  logic sl2 = 1'b1;
  logic sl3 = 1'b1;
  integer setting = 3;
  real a_out, idd, wake_ns;
  logic ready;

  sbpa_model dut (.*);

  string drive_name, out_name;
  integer drive_file, out_file, count;
  real value;
  real bias_after = 14.625;
  real run_after = 45.875;

  initial begin
    if (!$value$plusargs("drive=%s", drive_name) || !$value$plusargs("out=%s", out_name)) begin
      $display("error: +drive=FILE and +out=FILE are needed");
      $finish;
    end
    if ($value$plusargs("vdd=%f", value)) vdd = value;
    if ($value$plusargs("temp=%f", value)) temp = value;
    if ($value$plusargs("pwr=%d", setting)) {sl1, sl2, sl3} = {setting >= 1, setting >= 2, setting >= 3};
    if ($value$plusargs("bias=%f", value)) bias_after = value;
    if ($value$plusargs("run=%f", value)) run_after = value;
    drive_file = $fopen(drive_name, "r");
    out_file = $fopen(out_name, "w");
    if (drive_file == 0 || out_file == 0) begin
      $display("error: cannot open %s or %s", drive_name, out_name);
      $finish;
    end

    // wake at the first amplitude, then wait well past the driver's turn-on
    if ($fscanf(drive_file, "%f\n", value) != 1) begin
      $display("error: %s holds no amplitude", drive_name);
      $finish;
    end
    a_in = value;
    $rewind(drive_file);
    #1 en = 1'b1;
    #(bias_after) bias_on = 1'b1;
    #(run_after - bias_after) drv_on = 1'b1;
    #500;
    if (!ready) begin
      $display("error: the model is not ready 500 ns after drv_on");
      $finish;
    end
    $display("wake_ns = %.6f", wake_ns);
    a_in = 0.0;
    #1;

    count = 0;
    while ($fscanf(drive_file, "%f\n", value) == 1) begin
      a_in = value;
      #1 $fwrite(out_file, "%.9e %.9e %.9e %.9e\n", a_in, a_out, idd, dut.phase_deg);
      count = count + 1;
    end
    $fclose(drive_file);
    $fclose(out_file);
    $display("points = %0d", count);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

// Defaults are the typical corner's fitted values. Compile with -I model (or -grelative-include).
`ifndef SBPA_MODEL_PARAMETERS
`include "sbpa_model_tt.svh"
`endif

module sbpa_model #(
  // driver, input amplitude to the interface amplitude at op/on; the droop is half done at corner
  parameter real gain_drv = `SBPA_GAIN_DRV,
  parameter real sat_drv = `SBPA_SAT_DRV,
  parameter real knee_drv = `SBPA_KNEE_DRV,
  parameter real droop_drv = `SBPA_DROOP_DRV,
  parameter real corner_drv = `SBPA_CORNER_DRV,
  parameter real phase_alpha_drv = `SBPA_PHASE_ALPHA_DRV,
  parameter real phase_beta_drv = `SBPA_PHASE_BETA_DRV,

  // output stage, interface amplitude to the amplitude across 50 ohm
  parameter real gain_stage = `SBPA_GAIN_STAGE,
  parameter real sat_stage = `SBPA_SAT_STAGE,
  parameter real knee_stage = `SBPA_KNEE_STAGE,
  parameter real droop_stage = `SBPA_DROOP_STAGE,
  parameter real corner_stage = `SBPA_CORNER_STAGE,
  parameter real phase_alpha_stage = `SBPA_PHASE_ALPHA_STAGE,
  parameter real phase_beta_stage = `SBPA_PHASE_BETA_STAGE,

  // output stage at each lower setting: its gain as a share of full power's, and its own droop
  parameter real share_pwr2 = `SBPA_SHARE_PWR2,
  parameter real droop_pwr2 = `SBPA_DROOP_PWR2,
  parameter real corner_pwr2 = `SBPA_CORNER_PWR2,
  parameter real share_pwr1 = `SBPA_SHARE_PWR1,
  parameter real droop_pwr1 = `SBPA_DROOP_PWR1,
  parameter real corner_pwr1 = `SBPA_CORNER_PWR1,
  parameter real share_pwr0 = `SBPA_SHARE_PWR0,
  parameter real droop_pwr0 = `SBPA_DROOP_PWR0,
  parameter real corner_pwr0 = `SBPA_CORNER_PWR0,

  // supply current, A and A per V of output amplitude; iq_slice is a switched slice's quiescent current
  parameter real idd_bias = `SBPA_IDD_BIAS,
  parameter real idd_drv = `SBPA_IDD_DRV,
  parameter real idd_linear = `SBPA_IDD_LINEAR,
  parameter real idd_square = `SBPA_IDD_SQUARE,
  parameter real iq_slice1 = `SBPA_IQ_SLICE1,
  parameter real iq_slice2 = `SBPA_IQ_SLICE2,
  parameter real iq_slice3 = `SBPA_IQ_SLICE3,

  // power-down current, A, mostly the IREF keeper and the logic, so held at every temperature
  parameter real idd_off = `SBPA_IDD_OFF,

  // driver turn-on after drv_on, and the output's shortfall while the bias settles from bias_on, ns; the
  // shortfall fades with the drive (a_in at half share, V), as a class-AB stage's output comes to follow its
  // swing rather than its bias
  parameter real delay_drv = `SBPA_DELAY_DRV,
  parameter real tau_drv = `SBPA_TAU_DRV,
  parameter real slow_share = `SBPA_SLOW_SHARE,
  parameter real tau_slow = `SBPA_TAU_SLOW,
  parameter real slow_fade = `SBPA_SLOW_FADE,

  // the corner the values above were fitted at, and the first-order departures from it
  parameter real vdd_fit = `SBPA_VDD_FIT,
  parameter real temp_fit = `SBPA_TEMP_FIT,
  parameter real gain_drv_per_volt = `SBPA_GAIN_DRV_PER_VOLT,
  parameter real sat_drv_per_volt = `SBPA_SAT_DRV_PER_VOLT,
  parameter real gain_stage_per_volt = `SBPA_GAIN_STAGE_PER_VOLT,
  parameter real sat_stage_per_volt = `SBPA_SAT_STAGE_PER_VOLT,
  parameter real gain_drv_per_kelvin = `SBPA_GAIN_DRV_PER_KELVIN,
  parameter real sat_drv_per_kelvin = `SBPA_SAT_DRV_PER_KELVIN,
  parameter real gain_stage_per_kelvin = `SBPA_GAIN_STAGE_PER_KELVIN,
  parameter real sat_stage_per_kelvin = `SBPA_SAT_STAGE_PER_KELVIN,

  // update step of the outputs while the driver turns on, ns
  parameter real step = 0.01
) (
  input  real  a_in,     // V peak into a matched 50 ohm load, Pin = a_in^2 / 100 ohm
  input  logic en,
  input  logic bias_on,
  input  logic fc,       // changes nothing: the cascode gates are taken as charged when drv_on rises
  input  logic drv_on,
  input  logic sl1,      // slice controls, the sequencer's held PWR as a thermometer code
  input  logic sl2,
  input  logic sl3,
  input  real  vdd,      // V
  input  real  temp,     // degrees C
  output real  a_out,    // V peak across 50 ohm, Pout = a_out^2 / 100 ohm
  output real  idd,      // A from VDD in run; in power-down VDD, VDIG and IREF together
  output logic ready,    // a_out within 0.5 dB of its final value for the present inputs
  output real  wake_ns   // EN's last rise to ready's rise; 0 from EN's rise until ready rises
);

  localparam real ready_share = 0.94406;  // 10 ** (-0.5 / 20)
  localparam real settle_time = delay_drv + (20.0 * tau_drv > 8.0 * tau_slow ? 20.0 * tau_drv : 8.0 * tau_slow);
  localparam integer settle_steps = 2 * settle_time / step + 2;

  // output phase against small signal, degrees (AM-PM); not a port, read by the sweep bench
  real phase_deg = 0.0;

  real ramp = 0.0;
  real t_en = 0.0;
  real t_drv_on = 0.0;
  real t_bias_on = 0.0;
  logic bias_was_on = 1'b0;
  logic en_was = 1'b0;
  logic drv_was_on = 1'b0;
  logic ready_was = 1'b0;

  initial begin
    a_out = 0.0;
    idd = 0.0;
    ready = 1'b0;
    wake_ns = 0.0;
  end

  // One block's amplitude law, odd in x: a linear gain that steps down by the share droop around the
  // amplitude corner, compressed by Rapp's law to the saturated amplitude sat with knee sharpness knee.
  function automatic real compress(input real x, input real gain, input real sat, input real knee,
                                   input real droop, input real corner);
    real linear, size;
    linear = gain * x * (1.0 - droop * x * x / (x * x + corner * corner));
    size = linear < 0.0 ? -linear : linear;
    return linear / (1.0 + (size / sat) ** (2.0 * knee)) ** (0.5 / knee);
  endfunction

  // Saleh's phase law, degrees
  function automatic real phase(input real x, input real alpha, input real beta);
    return alpha * x * x / (1.0 + beta * x * x);
  endfunction

  // Each block's gain and saturated amplitude follow VDD and temperature to first order. The other
  // parameters hold at the corner they were fitted at.
  function automatic real shifted(input real value, input real per_volt, input real per_kelvin);
    return value * (1.0 + per_volt * (vdd - vdd_fit) + per_kelvin * (temp - temp_fit));
  endfunction

  // The driver's envelope scales with its bias as that turns on (share). A negative a_in is the
  // envelope at the opposite phase, so a two-tone envelope passes through with its sign.
  function automatic real interface_amplitude(input real drive, input real share);
    return share * compress(drive, shifted(gain_drv, gain_drv_per_volt, gain_drv_per_kelvin),
                            shifted(sat_drv, sat_drv_per_volt, sat_drv_per_kelvin), knee_drv, droop_drv, corner_drv);
  endfunction

  // Fewer M1 fingers scale the output stage's gain but not its saturated swing, which the load line sets.
  // Uncompressed by the load, a lower setting shows more of the class-AB gain rise, so it has its own droop.
  function automatic real chain(input real drive, input real share);
    real gain, droop, corner;
    case ({sl1, sl2, sl3})
      3'b111: begin gain = 1.0; droop = droop_stage; corner = corner_stage; end
      3'b110: begin gain = share_pwr2; droop = droop_pwr2; corner = corner_pwr2; end
      3'b100: begin gain = share_pwr1; droop = droop_pwr1; corner = corner_pwr1; end
      default: begin gain = share_pwr0; droop = droop_pwr0; corner = corner_pwr0; end
    endcase
    return compress(interface_amplitude(drive, share), gain * shifted(gain_stage, gain_stage_per_volt, gain_stage_per_kelvin),
                    shifted(sat_stage, sat_stage_per_volt, sat_stage_per_kelvin), knee_stage, droop, corner);
  endfunction

  function automatic real quiescent();
    return idd_bias - (sl1 ? 0.0 : iq_slice1) - (sl2 ? 0.0 : iq_slice2) - (sl3 ? 0.0 : iq_slice3);
  endfunction

  function automatic real turn_on(input real since);
    return since < delay_drv ? 0.0 : 1.0 - $exp(-(since - delay_drv) / tau_drv);
  endfunction

  // The share is fitted after the driver's turn-on at FCCNT = 2, and can exceed 1 when extrapolated back to
  // bias_on, so the output is held at zero rather than turned negative at a short count.
  function automatic real slow_rise(input real since, input real drive);
    real rise;
    rise = 1.0 - slow_share * $exp(-since / tau_slow) / (1.0 + drive * drive / (slow_fade * slow_fade));
    return rise > 0.0 ? rise : 0.0;
  endfunction

  // Outputs from the present inputs and the time since drv_on rose. Edges are stamped here, so the
  // blocks that call this need no order among themselves.
  task update;
    real now, probe, settled, present, slow;
    now = $realtime;
    if (en && !en_was) begin
      t_en = now;
      wake_ns = 0.0;
    end
    if (drv_on && !drv_was_on) t_drv_on = now;
    if (en && bias_on && !bias_was_on) t_bias_on = now;
    en_was = en;
    drv_was_on = drv_on;
    bias_was_on = en && bias_on;

    if (!(en && bias_on)) begin
      ramp = 0.0;
      a_out = 0.0;
      phase_deg = 0.0;
      idd = idd_off;
      ready = 1'b0;
    end else begin
      ramp = drv_on ? turn_on(now - t_drv_on) : 0.0;
      slow = slow_rise(now - t_bias_on, a_in);
      a_out = slow * chain(a_in, ramp);
      phase_deg = phase(a_in, phase_alpha_drv, phase_beta_drv)
                + phase(interface_amplitude(a_in, ramp), phase_alpha_stage, phase_beta_stage);
      idd = quiescent() + ramp * idd_drv + idd_linear * (a_out < 0.0 ? -a_out : a_out) + idd_square * a_out * a_out;

      // with no drive, the small-signal envelope decides
      probe = a_in == 0.0 ? 1e-6 : (a_in < 0.0 ? -a_in : a_in);
      settled = chain(probe, 1.0);
      present = slow * chain(probe, ramp);
      ready = drv_on && present >= ready_share * settled;
    end

    if (ready && !ready_was) wake_ns = now - t_en;
    ready_was = ready;
  endtask

  always @(a_in or en or bias_on or fc or drv_on or sl1 or sl2 or sl3 or vdd or temp) update();

  always @(posedge drv_on) begin : settle
    integer count;
    update();
    for (count = 0; count < settle_steps && $realtime < t_drv_on + settle_time; count = count + 1) begin
      #(step);
      update();
    end
    update();
  end

endmodule

`timescale 1ps / 1fs

package pa60_envelope;
  localparam real PI = 3.14159265358979;

  // rapp limiter: a_out = g a / (1 + (g a / a_sat)^(2p))^(1/(2p))
  function automatic real rapp(input real amplitude, input real gain, input real saturation,
                               input real smoothness);
    real drive;
    drive = gain * amplitude;
    return drive / $pow(1.0 + $pow(drive / saturation, 2.0 * smoothness), 1.0 / (2.0 * smoothness));
  endfunction

  // even polynomial: c2 r^2 + c4 r^4 + c6 r^6 + c8 r^8, with r = x / scale held at 1 beyond the fitted range
  function automatic real even(input real x, input real scale, input real c2, input real c4, input real c6,
                               input real c8);
    real r2;
    r2 = (x < scale) ? (x / scale) * (x / scale) : 1.0;
    return r2 * (c2 + r2 * (c4 + r2 * (c6 + r2 * c8)));
  endfunction

  function automatic real magnitude(input real i, input real q);
    return $sqrt(i * i + q * q);
  endfunction

  function automatic real angle(input real i, input real q);
    return (i == 0.0 && q == 0.0) ? 0.0 : $atan2(q, i);
  endfunction
endpackage


// driver: a_d = rapp(a_in; g1 exp(kd dv), a_sat1, p1) (1 + e u / (1 + u)), u = (a_in / a_e)^2,
// phase phi1 + even(a_in) + kp1 dv
// The driver's gain rises before it compresses, and the output pair's bias shift dv loads the interstage.
module pa60_driver
  import pa60_envelope::*, pa60_fit::*;
(
  input  real in_i,
  input  real in_q,
  input  real bias_shift,
  output real out_i,
  output real out_q
);
  real drive, expansion, amplitude, phase;

  always @* begin
    drive = magnitude(in_i, in_q);
    expansion = (drive / DRIVER_KNEE) * (drive / DRIVER_KNEE);
    amplitude = rapp(drive, DRIVER_GAIN * $exp(DRIVER_GAIN_SLOPE * bias_shift), DRIVER_SATURATION,
                     DRIVER_SMOOTHNESS) * (1.0 + DRIVER_EXPANSION * expansion / (1.0 + expansion));
    phase = angle(in_i, in_q) + PI / 180.0 * (DRIVER_PHASE + DRIVER_PHASE_SLOPE * bias_shift
            + even(drive, INPUT_SWING, DRIVER_PHASE_2, DRIVER_PHASE_4, DRIVER_PHASE_6, 0.0));
    out_i = amplitude * $cos(phase);
    out_q = amplitude * $sin(phase);
  end
endmodule


// output pair: a_k = g2 a_d / (1 + (g2 a_d / a_knee)^(2p2))^(q/(2p2)), a_out = rapp(a_k; 1, a_sat2, h),
// g2 = g2q exp(kg dv), a_knee = a_kq exp(kk dv), phase phi2 + even(a_d) + kp2 dv
// Past its knee the gain falls as a_d^-q while the pair is current-limited, and the limiter clips the
// collector swing. dv is the shift of vb_out from its trimmed idle value, and the knee follows the
// quiescent current that the bias dac sets against it.
module pa60_output_pair
  import pa60_envelope::*, pa60_fit::*;
(
  input  real in_i,
  input  real in_q,
  input  real bias_shift,
  output real out_i,
  output real out_q
);
  real drive, gain, knee, limited, amplitude, phase;

  always @* begin
    drive = magnitude(in_i, in_q);
    gain = PAIR_GAIN * $exp(PAIR_GAIN_SLOPE * bias_shift);
    knee = PAIR_KNEE * $exp(PAIR_KNEE_SLOPE * bias_shift);
    limited = gain * drive / $pow(1.0 + $pow(gain * drive / knee, 2.0 * PAIR_SMOOTHNESS),
                                  PAIR_SLOPE / (2.0 * PAIR_SMOOTHNESS));
    amplitude = rapp(limited, 1.0, PAIR_SATURATION, PAIR_HARDNESS);
    phase = angle(in_i, in_q) + PI / 180.0 * (PAIR_PHASE + PAIR_PHASE_SLOPE * bias_shift
            + even(drive, DRIVER_SWING, PAIR_PHASE_2, PAIR_PHASE_4, PAIR_PHASE_6, 0.0));
    out_i = amplitude * $cos(phase);
    out_q = amplitude * $sin(phase);
  end
endmodule


// adaptive bias: dv = dv_dac + sag(a_d) + adaptive_en lift(a_out)
// The sag is the output pair's rectified base current drawn through vb_out, and the lift is the
// detector's current on the output swing. The shift is updated once a clock from the last
// amplitudes, a fixed-point iteration of the loop, so a drive level must be held for several clocks.
// The model has no time constant.
module pa60_adaptive_bias
  import pa60_envelope::*, pa60_fit::*;
(
  input  logic clock,
  input  logic adaptive_en,
  input  real  drive,
  input  real  amplitude,
  input  real  quiescent_shift,
  output real  bias_shift
);
  real sag, lift;

  initial bias_shift = 0.0;

  always @(posedge clock) begin
    sag = even(drive, DRIVER_SWING, SAG_2, SAG_4, SAG_6, SAG_8);
    lift = even(amplitude, PAIR_SWING, LIFT_2, LIFT_4, LIFT_6, 0.0);
    bias_shift <= quiescent_shift + sag + (adaptive_en ? lift : 0.0);
  end
endmodule


// bias dac: dv_dac = s1 n + s2 n^2, idle currents c0 + c1 n + c2 n^2, with n = code - trimmed code
module pa60_bias_dac
  import pa60_fit::*;
(
  input  logic [4:0] code,
  output real        quiescent_shift,
  output real        pair_idle,
  output real        rest_idle
);
  real offset;

  always @* begin
    offset = $itor(code) - $itor(CODE_TRIM);
    quiescent_shift = offset * (DAC_SHIFT_1 + offset * DAC_SHIFT_2);
    pair_idle = PAIR_IDLE + offset * (PAIR_IDLE_1 + offset * PAIR_IDLE_2);
    rest_idle = REST_IDLE + offset * (REST_IDLE_1 + offset * REST_IDLE_2);
  end
endmodule


// supply: i = i_rest + i_d0 + even(a_d) + i_p0 + even(a_out)
module pa60_supply
  import pa60_envelope::*, pa60_fit::*;
(
  input  real driver_amplitude,
  input  real output_amplitude,
  input  real pair_idle,
  input  real rest_idle,
  output real current
);
  always @* begin
    current = rest_idle
              + DRIVER_IDLE + even(driver_amplitude, DRIVER_SWING, DRIVER_CURRENT_2, DRIVER_CURRENT_4, 0.0, 0.0)
              + pair_idle + even(output_amplitude, PAIR_SWING, PAIR_CURRENT_2, PAIR_CURRENT_4, 0.0, 0.0);
  end
endmodule


// Amplitudes are peak volts: the incident wave at rf_in into 50 ohm, the driver's differential
// collector swing, and rf_out into 50 ohm. The fitted values come from the package pa60_fit, which
// the model bench writes into its run folder.
module pa60_model
  import pa60_envelope::*;
(
  input  logic       clock,
  input  real        in_i,
  input  real        in_q,
  input  logic [4:0] code,
  input  logic       adaptive_en,
  output real        out_i,
  output real        out_q,
  output real        supply_current,
  output real        bias_shift
);
  real stage_i, stage_q, quiescent_shift, pair_idle, rest_idle;

  pa60_driver driver (.in_i, .in_q, .bias_shift, .out_i(stage_i), .out_q(stage_q));

  pa60_output_pair output_pair (.in_i(stage_i), .in_q(stage_q), .bias_shift, .out_i, .out_q);

  pa60_adaptive_bias adaptive_bias (
    .clock, .adaptive_en, .drive(magnitude(stage_i, stage_q)), .amplitude(magnitude(out_i, out_q)),
    .quiescent_shift, .bias_shift
  );

  pa60_bias_dac bias_dac (.code, .quiescent_shift, .pair_idle, .rest_idle);

  pa60_supply supply (
    .driver_amplitude(magnitude(stage_i, stage_q)), .output_amplitude(magnitude(out_i, out_q)),
    .pair_idle, .rest_idle, .current(supply_current)
  );
endmodule

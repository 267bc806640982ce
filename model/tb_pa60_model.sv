`timescale 1ps / 1fs

module tb_pa60_model;
  import pa60_envelope::*, pa60_fit::*;

  localparam real LOAD_OHMS = 50.0;
  localparam real SWEEP_LOW_DBM = -40.0;
  localparam real SWEEP_HIGH_DBM = 6.0;
  localparam real SWEEP_STEP_DB = 0.25;
  localparam int SETTLE_CLOCKS = 64;
  localparam real TONE_LOW_DBM = -50.0;
  localparam real TONE_HIGH_DBM = -10.0;
  localparam real TONE_STEP_DB = 1.0;
  // the tones sit one bin either side of the carrier, so the products fall three bins out
  localparam int WINDOW = 256;
  localparam int SAMPLE_CLOCKS = 8;

  logic clock = 1'b0;
  logic [4:0] code;
  logic adaptive_en;
  real in_i = 0.0, in_q = 0.0;
  real out_i, out_q, supply_current, bias_shift;

  pa60_model dut (.clock, .in_i, .in_q, .code, .adaptive_en, .out_i, .out_q, .supply_current, .bias_shift);

  function automatic real amplitude_of(input real dbm);
    return $sqrt(2.0 * LOAD_OHMS * 1e-3 * $pow(10.0, dbm / 10.0));
  endfunction

  function automatic real dbm_of(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * LOAD_OHMS) / 1e-3);
  endfunction

  function automatic int clipped(input int value);
    return value < 0 ? 0 : (value > 31 ? 31 : value);
  endfunction

  task automatic tick(input int count);
    repeat (count) begin
      #1 clock = 1'b1;
      #1 clock = 1'b0;
    end
  endtask

  // drive sweep: am-am, am-pm, supply and pae at one code and loop mode
  task automatic sweep(input string name, input int sweep_code, input logic loop);
    int fd, steps;
    real pin, pout, phase, pdc, pae;
    fd = $fopen(name, "w");
    if (fd == 0) $fatal(1, "cannot open %s", name);
    $fdisplay(fd, "# code adaptive pin_dbm pout_dbm gain_db phase_deg pdc_w pae_pct bias_shift_v supply_a");
    code = sweep_code[4:0];
    adaptive_en = loop;
    steps = $rtoi((SWEEP_HIGH_DBM - SWEEP_LOW_DBM) / SWEEP_STEP_DB + 0.5);
    for (int k = 0; k <= steps; k++) begin
      pin = SWEEP_LOW_DBM + k * SWEEP_STEP_DB;
      in_i = amplitude_of(pin);
      in_q = 0.0;
      tick(SETTLE_CLOCKS);
      pout = dbm_of(magnitude(out_i, out_q));
      phase = 180.0 / PI * (angle(out_i, out_q) - angle(in_i, in_q));
      if (phase > 180.0) phase -= 360.0;
      if (phase <= -180.0) phase += 360.0;
      pdc = VDD * supply_current;
      pae = 100.0 * 1e-3 * ($pow(10.0, pout / 10.0) - $pow(10.0, pin / 10.0)) / pdc;
      $fdisplay(fd, "%0d %0d %.6f %.6f %.6f %.5f %.6e %.5f %.6e %.6e", sweep_code, loop, pin, pout,
                pout - pin, phase, pdc, pae, bias_shift, supply_current);
    end
    $fclose(fd);
  endtask

  // two tones of equal power, one window settling and one written for each tone level
  task automatic two_tone(input string name);
    int fd, levels;
    real level, amplitude;
    fd = $fopen(name, "w");
    if (fd == 0) $fatal(1, "cannot open %s", name);
    $fdisplay(fd, "# tone_dbm sample in_i in_q out_i out_q");
    code = CODE_TRIM[4:0];
    adaptive_en = 1'b1;
    levels = $rtoi((TONE_HIGH_DBM - TONE_LOW_DBM) / TONE_STEP_DB + 0.5);
    for (int k = 0; k <= levels; k++) begin
      level = TONE_LOW_DBM + k * TONE_STEP_DB;
      amplitude = amplitude_of(level);
      for (int pass = 0; pass < 2; pass++)
        for (int n = 0; n < WINDOW; n++) begin
          in_i = 2.0 * amplitude * $cos(2.0 * PI * n / WINDOW);
          in_q = 0.0;
          tick(SAMPLE_CLOCKS);
          if (pass == 1)
            $fdisplay(fd, "%.3f %0d %.9e %.9e %.9e %.9e", level, n, in_i, in_q, out_i, out_q);
        end
    end
    $fclose(fd);
  endtask

  initial begin
    sweep("sweep_trim.txt", CODE_TRIM, 1'b1);
    sweep("sweep_low.txt", clipped(CODE_TRIM - 4), 1'b1);
    sweep("sweep_high.txt", clipped(CODE_TRIM + 4), 1'b1);
    sweep("sweep_open.txt", CODE_TRIM, 1'b0);
    two_tone("two_tone.txt");
    $finish;
  end
endmodule

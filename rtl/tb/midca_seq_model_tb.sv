// Self-checking testbench of the sequencer around the real-number model of the core.

`timescale 1ns/1fs

module midca_seq_model_tb;

  localparam real HALF_PERIOD = 500.0 / 25.6;   // ns, exact in fs
  localparam real VCM         = 0.9;
  localparam real VREF        = 0.6;
  localparam real RAW_STEP    = VREF / 2048.0;
  localparam real LSB         = VREF / 512.0;
  localparam real TIME_LIMIT  = 5.0e6;          // ns

  // CONVERTER

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic speed = 1'b0;
  logic track, valid, ovr;
  logic [9:0] dout;

  real vin = 0.0;
  real vinp, vinn;
  assign vinp = VCM + vin / 2.0;
  assign vinn = VCM - vin / 2.0;

  always #(HALF_PERIOD) clk = ~clk;

  midca_model converter (
    .vdd(1.8), .vss(0.0), .vinp, .vinn, .vrefp(VCM + VREF / 2.0), .vrefn(VCM - VREF / 2.0), .vcm(VCM),
    .clk, .rst_n, .speed, .dout, .valid, .ovr, .track
  );

  // switch controls and comparator outputs inside the model
  logic hi, lo;
  logic s_trk, s_rst2, s_smp2, s_fb4, s_c3l, s_c3s, s_rst1, s_smp1, s_fbc1, s_fbc2;
  logic s_c1a_up, s_c1a_dn, s_c1b_up, s_c1b_dn, s_c2a_up, s_c2a_dn, s_c2b_up, s_c2b_dn;
  logic s_phi_a, s_phi_b, s_latch, s_init, s_slow;
  assign {hi, lo} = {converter.hi, converter.lo};
  assign {s_trk, s_rst2, s_smp2, s_fb4, s_c3l, s_c3s, s_rst1, s_smp1, s_fbc1, s_fbc2}
       = {converter.s_trk, converter.s_rst2, converter.s_smp2, converter.s_fb4, converter.s_c3l,
          converter.s_c3s, converter.s_rst1, converter.s_smp1, converter.s_fbc1, converter.s_fbc2};
  assign {s_c1a_up, s_c1a_dn, s_c1b_up, s_c1b_dn, s_c2a_up, s_c2a_dn, s_c2b_up, s_c2b_dn}
       = {converter.s_c1a_up, converter.s_c1a_dn, converter.s_c1b_up, converter.s_c1b_dn,
          converter.s_c2a_up, converter.s_c2a_dn, converter.s_c2b_up, converter.s_c2b_dn};
  assign {s_phi_a, s_phi_b, s_latch, s_init, s_slow}
       = {converter.s_phi_a, converter.s_phi_b, converter.s_latch, converter.s_init, converter.s_slow};

  logic [37:0] observed;
  assign observed = {hi, lo, dout, ovr, valid, track, s_slow, s_init, s_latch, s_phi_b, s_phi_a,
                     s_c2b_dn, s_c2b_up, s_c2a_dn, s_c2a_up, s_c1b_dn, s_c1b_up, s_c1a_dn, s_c1a_up,
                     s_fbc2, s_fbc1, s_smp1, s_rst1, s_c3s, s_c3l, s_fb4, s_smp2, s_rst2, s_trk};

  // RESULTS

`include "check.svh"

  task automatic finish;
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("checks = %0d", passed + failed);
    $finish;
  endtask

  // REFERENCE ARITHMETIC

  function automatic int code_of(input int raw);
    int code;
    code = 512 + int'($floor((raw + 2) / 4.0));
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // Input-referred error of the core with the model's parameters, in raw
  // steps. The last digit leaves half a step plus its threshold shift, and a
  // cycle's gain, offset, cubic and settling errors reach the input halved
  // once per cycle, which sums to twice one cycle's error. amp1 settles for
  // 7 clk of p2 at 100 kS/s and 31 clk at 25 kS/s.
  function automatic real error_bound();
    real shift, cycle, lag;
    shift = larger(magnitude(converter.core.threshold_hi - VREF / 4.0), magnitude(converter.core.threshold_lo + VREF / 4.0));
    lag   = larger($exp(-14.0 * HALF_PERIOD / converter.core.tau_fast), $exp(-62.0 * HALF_PERIOD / converter.core.tau_slow));
    cycle = 0.0;
    for (int d = 0; d < 3; d++)
      cycle = larger(cycle, VREF * magnitude(1.0 - converter.core.gain[d] / 2.0) + magnitude(converter.core.offset[d]) / 2.0);
    cycle += magnitude(converter.core.cubic) * VREF * VREF * VREF / 2.0 + VREF * lag;
    return 0.5 + 2.0 * shift / VREF
           + (2.0 * cycle + magnitude(converter.core.track_gain - 1.0) * VREF + magnitude(converter.core.track_offset)) / RAW_STEP
           + 1.0e-6;
  endfunction

  real bound;   // raw steps

  // Codes and overrange that the input alone allows: every raw within the
  // bound of vin / RAW_STEP, clamped to the eleven digits. With ideal
  // parameters this is round(512 + vin / LSB), except that inputs from 3/8
  // to 1/2 LSB above a code round up, because raw is rounded to a quarter LSB
  // before the code is.
  task automatic known_answer(input real v, input logic [9:0] code, input logic overrange, input string what);
    int raw_low, raw_high;
    raw_low  = int'($ceil(v / RAW_STEP - bound));
    raw_high = int'($floor(v / RAW_STEP + bound));
    raw_low  = raw_low < -2047 ? -2047 : raw_low > 2047 ? 2047 : raw_low;
    raw_high = raw_high < -2047 ? -2047 : raw_high > 2047 ? 2047 : raw_high;
    check(code >= code_of(raw_low) && code <= code_of(raw_high),
          $sformatf("%s: dout %0d, the input allows %0d to %0d", what, code, code_of(raw_low), code_of(raw_high)));
    if (raw_low == 2047 || raw_high == -2047)
      check(overrange === 1'b1, $sformatf("%s: ovr %b beyond full scale", what, overrange));
    else if (raw_low > -2047 && raw_high < 2047)
      check(overrange === 1'b0, $sformatf("%s: ovr %b inside full scale", what, overrange));
  endtask

  // CONVERSION MONITOR
  // Each conversion is recorded from trk falling to trk rising again, which
  // is when its code comes out. The digits are the comparators' decisions
  // at each latch strobe, and the speed is the one the sequence asked for
  // as the conversion started.

  real sampled_input;

  always @(negedge s_trk)
    sampled_input = vin;

  logic previous_trk     = 1'b1;
  bit   converting       = 1'b0;
  bit   next_slow        = 1'b0;
  bit   record_slow;
  real  record_input;
  int   strobes;
  int   digits [1:11];
  int   record_clks;
  int   completed        = 0;    // since reset
  bit   previous_slow;
  int   unknowns         = 0;
  int   reference_errors = 0;
  int   stray_valids     = 0;
  int   stray_strobes    = 0;
  int   digit_seen [1:11][3];
  int   checked_fast     = 0;
  int   checked_slow     = 0;

  // last result, for the sequence
  event converted;
  real  result_input;
  logic result_valid;
  logic result_ovr;
  logic [9:0] result_dout;

  initial
    for (int k = 1; k <= 11; k++)
      for (int d = 0; d < 3; d++)
        digit_seen[k][d] = 0;

  // A half on vrefp counts +1, on vrefn -1, and the two must add up to twice
  // the digit of the cycle. Outside its phase no reference switch is closed.
  function automatic bit reference_right(input logic closed, input logic a_up, a_dn, b_up, b_dn, input int digit);
    if (!closed)
      return !(a_up || a_dn || b_up || b_dn);
    return (a_up ^ a_dn) && (b_up ^ b_dn) && int'(a_up) - int'(a_dn) + int'(b_up) - int'(b_dn) == 2 * digit;
  endfunction

  task automatic conversion_end;
    int  raw, expected_length;
    bit  all_high, all_low, expected_valid;
    string what;

    if (record_slow)
      what = $sformatf("25 kS/s conversion of %.6f V", record_input);
    else
      what = $sformatf("100 kS/s conversion of %.6f V", record_input);
    raw      = 0;
    all_high = 1'b1;
    all_low  = 1'b1;
    for (int k = 1; k <= 11; k++) begin
      raw      = raw + digits[k] * (1 << (11 - k));
      all_high = all_high && digits[k] == 1;
      all_low  = all_low && digits[k] == -1;
    end

    // trk is low from phase 2 to c = 0 of the next phase 0
    expected_length = 30 * (record_slow ? 32 : 8) + 1;
    expected_valid  = completed > 0 && record_slow == previous_slow;

    check(strobes == 11, $sformatf("%s: %0d latch strobes, expected 11", what, strobes));
    check(record_clks == expected_length,
          $sformatf("%s: trk low for %0d clk, expected %0d", what, record_clks, expected_length));
    check(valid === expected_valid, $sformatf("%s: valid %b, expected %b", what, valid, expected_valid));
    if (expected_valid && valid === 1'b1) begin
      check(dout === 10'(code_of(raw)), $sformatf("%s: dout %0d, the digits give %0d (raw %0d)", what, dout, code_of(raw), raw));
      check(ovr === (all_high || all_low), $sformatf("%s: ovr %b, the digits give %b (raw %0d)", what, ovr, all_high || all_low, raw));
      known_answer(record_input, dout, ovr, what);
      for (int k = 1; k <= 11; k++)
        digit_seen[k][digits[k] + 1]++;
      if (record_slow)
        checked_slow++;
      else
        checked_fast++;
    end

    completed++;
    previous_slow = record_slow;
    result_input  = record_input;
    result_valid  = valid;
    result_ovr    = ovr;
    result_dout   = dout;
    -> converted;
  endtask

  always @(negedge clk) begin
    if ($isunknown(observed)) begin
      if (unknowns < 5)
        $display("unknown outputs at %.1f ns: %b", $realtime, observed);
      unknowns++;
    end

    if (rst_n !== 1'b1) begin
      converting = 1'b0;
      completed  = 0;
      next_slow  = speed;
      if (valid !== 1'b0)
        stray_valids++;
    end else begin
      if (previous_trk === 1'b1 && s_trk === 1'b0) begin
        converting   = 1'b1;
        record_input = sampled_input;
        record_slow  = next_slow;
        strobes      = 0;
        record_clks  = 0;
      end

      if (converting && s_trk === 1'b0) begin
        record_clks++;
        if (strobes > 0 && strobes < 11
            && !(reference_right(s_fbc2, s_c1a_up, s_c1a_dn, s_c1b_up, s_c1b_dn, digits[strobes])
                 && reference_right(s_fbc1, s_c2a_up, s_c2a_dn, s_c2b_up, s_c2b_dn, digits[strobes]))) begin
          if (reference_errors < 5)
            $display("reference controls at %.1f ns do not apply digit %0d of %0d", $realtime, strobes, digits[strobes]);
          reference_errors++;
        end
      end

      if (s_latch === 1'b1) begin
        if (converting && strobes < 11) begin
          strobes++;
          digits[strobes] = hi ? 1 : !lo ? -1 : 0;
        end else begin
          stray_strobes++;
        end
      end

      if (previous_trk === 1'b0 && s_trk === 1'b1 && converting) begin
        next_slow = speed;
        conversion_end();
      end else if (valid !== 1'b0) begin
        stray_valids++;
      end
    end

    previous_trk = s_trk;
  end

  // SEQUENCE TASKS

  // Sets the input while the sampler tracks and waits for the code of the
  // conversion that samples it. With a new speed, speed changes 40 clk into
  // that conversion.
  task automatic convert(input real v, input int new_speed = -1);
    if (s_trk !== 1'b1)
      @(posedge s_trk);
    vin = v;
    if (new_speed >= 0) begin
      @(negedge s_trk);
      repeat (40) @(negedge clk);
      speed = new_speed[0];
    end
    @(converted);
    check(result_input == v, $sformatf("result of %.6f V came for %.6f V", v, result_input));
  endtask

  task automatic expect_code(input real v, input int code, input bit overrange, input string what);
    convert(v);
    check(result_valid === 1'b1, $sformatf("%s: valid %b", what, result_valid));
    check(result_dout === 10'(code), $sformatf("%s: dout %0d, expected %0d", what, result_dout, code));
    check(result_ovr === overrange, $sformatf("%s: ovr %b, expected %b", what, result_ovr, overrange));
  endtask

  task automatic overloads(input string mode);
    expect_code(0.65, 1023, 1'b1, {mode, " +0.65 V"});
    expect_code(-0.65,   0, 1'b1, {mode, " -0.65 V"});
  endtask

  // Raw is rounded to a quarter LSB and then half up to the code, so the code
  // steps 3/8 LSB above the last one, where round(512 + vin / LSB) steps at
  // 1/2 LSB. Inputs 0.3, 0.45 and 0.7 LSB above code 512 + n give 512 + n,
  // 512 + n + 1 and 512 + n + 1 while the known answers are tighter than a raw
  // step. Looser ones are judged by the monitor alone.
  task automatic tie_input(input int n, input real fraction, input int step);
    convert((n + fraction) * LSB);
    if (bound < 1.0)
      check(result_dout === 10'(512 + n + step),
            $sformatf("%.2f LSB above code %0d: dout %0d, expected %0d", fraction, 512 + n, result_dout, 512 + n + step));
  endtask

  task automatic ties(input int n);
    tie_input(n, 0.3, 0);
    tie_input(n, 0.45, 1);
    tie_input(n, 0.7, 1);
  endtask

  // With ideal parameters, every digit but the last is +1 (or -1) just inside
  // full scale, and all eleven are a little nearer to it, which sets ovr.
  task automatic full_scale;
    convert(0.5994);
    convert(-0.5995);
    convert(0.5999);
    convert(-0.5999);
  endtask

  task automatic sweep(input int count);
    for (int i = 0; i < count; i++)
      convert(-0.5873 + 1.1746 * i / (count - 1));
  endtask

  // Resets for 5 clk from 100 clk into a conversion, off the clk edges.
  task automatic reset_in_conversion(input string mode);
    int strobes_before;
    if (s_trk !== 1'b1)
      @(posedge s_trk);
    vin = 0.25;
    @(negedge s_trk);
    repeat (100) @(negedge clk);
    strobes_before = strobes;
    #7 rst_n = 1'b0;
    #1 check(s_trk === 1'b1 && s_init === 1'b1 && valid === 1'b0 && s_latch === 1'b0,
             {mode, ": track configuration at once on reset"});
    repeat (5) @(negedge clk);
    check(strobes_before > 0 && strobes_before < 11, $sformatf("%s: reset after %0d strobes", mode, strobes_before));
    #3 rst_n = 1'b1;
  endtask

  // SEQUENCE

  initial begin
    string file_name;

    // The model stops the run with an error when +params= names no file or a
    // file that lacks a parameter.
    void'($value$plusargs("params=%s", file_name));
    if (!$test$plusargs("noiseless")) begin
      check(1'b0, "the known answers need +noiseless");
      finish();
    end

    #(10.0 * HALF_PERIOD);
    bound = error_bound();
    $display("parameters %s: known answers within %.3f raw steps", file_name, bound);
    check(bound < 16.0, $sformatf("known answers within %.3f raw steps, too loose to judge the code", bound));
    rst_n = 1'b1;

    // first conversion after reset
    convert(0.1);
    check(result_valid === 1'b0, "first conversion after reset: valid low");

    // 100 kS/s
    overloads("100 kS/s");
    ties(0);
    ties(-1);
    ties(300);
    ties(-400);
    full_scale();
    sweep(25);

    // to 25 kS/s in mid-conversion
    convert(0.2, 1);
    check(result_valid === 1'b1, "conversion running at the change to 25 kS/s: valid");
    convert(0.2);
    check(result_valid === 1'b0, "first conversion at 25 kS/s: valid low");

    // 25 kS/s
    overloads("25 kS/s");
    ties(0);
    ties(-200);
    full_scale();
    sweep(7);

    // reset in mid-conversion at 25 kS/s
    reset_in_conversion("25 kS/s");
    convert(-0.3);
    check(result_valid === 1'b0, "first conversion after reset at 25 kS/s: valid low");
    convert(-0.3);
    check(result_valid === 1'b1, "second conversion after reset at 25 kS/s: valid");

    // back to 100 kS/s in mid-conversion
    convert(0.45, 0);
    check(result_valid === 1'b1, "conversion running at the change to 100 kS/s: valid");
    convert(0.45);
    check(result_valid === 1'b0, "first conversion back at 100 kS/s: valid low");
    convert(0.45);
    check(result_valid === 1'b1, "second conversion back at 100 kS/s: valid");

    // reset in mid-conversion at 100 kS/s
    reset_in_conversion("100 kS/s");
    convert(0.35);
    check(result_valid === 1'b0, "first conversion after reset at 100 kS/s: valid low");
    overloads("100 kS/s after reset");

    // TOTALS

    check(unknowns == 0, $sformatf("%0d samples with unknown outputs", unknowns));
    check(stray_valids == 0, $sformatf("valid high away from a conversion end on %0d clk", stray_valids));
    check(reference_errors == 0, $sformatf("reference controls wrong on %0d clk", reference_errors));
    check(stray_strobes == 0, $sformatf("%0d latch strobes outside the eleven of a conversion", stray_strobes));
    for (int k = 1; k <= 11; k++)
      check(digit_seen[k][0] > 0 && digit_seen[k][1] > 0 && digit_seen[k][2] > 0,
            $sformatf("digit %0d took -1, 0 and +1 in %0d, %0d and %0d checked conversions",
                      k, digit_seen[k][0], digit_seen[k][1], digit_seen[k][2]));
    check(checked_fast >= 40 && checked_slow >= 12,
          $sformatf("%0d codes checked at 100 kS/s and %0d at 25 kS/s", checked_fast, checked_slow));
    finish();
  end

  initial begin
    #(TIME_LIMIT);
    check(1'b0, "time-out");
    finish();
  end

endmodule

// Self-checking testbench of the sequencer around an ideal cyclic residue.

`timescale 1ns/1ps

module midca_seq_tb;

  localparam real PERIOD     = 1000.0 / 25.6;   // ns
  localparam real VREF       = 0.6;
  localparam real RAW_STEP   = VREF / 2048.0;
  localparam real LSB        = VREF / 512.0;
  localparam real SATURATION = 1.2;              // amp2 output swing
  localparam int  ANY        = 9999;             // raw or code left unchecked

  // CLOCK AND DEVICE

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic speed = 1'b0;
  logic hi    = 1'b0;
  logic lo    = 1'b1;

  logic trk, rst2, smp2, fb4, c3l, c3s, rst1, smp1, fbc1, fbc2;
  logic c1a_up, c1a_dn, c1b_up, c1b_dn, c2a_up, c2a_dn, c2b_up, c2b_dn;
  logic phi_a, phi_b, latch, init, slow, track, valid, ovr;
  logic [9:0] dout;

  always #(PERIOD / 2.0) clk = ~clk;

  midca_seq dut (.*);

  // Same order as the d_cosim output vector, bits 0 to 23.
  logic [23:0] controls;
  assign controls = {track, slow, init, latch, phi_b, phi_a,
                     c2b_dn, c2b_up, c2a_dn, c2a_up, c1b_dn, c1b_up, c1a_dn, c1a_up,
                     fbc2, fbc1, smp1, rst1, c3s, c3l, fb4, smp2, rst2, trk};

  function automatic string name_of(input int bit_index);
    case (bit_index)
      0: return "trk";     1: return "rst2";    2: return "smp2";    3: return "fb4";
      4: return "c3l";     5: return "c3s";     6: return "rst1";    7: return "smp1";
      8: return "fbc1";    9: return "fbc2";   10: return "c1a_up"; 11: return "c1a_dn";
     12: return "c1b_up"; 13: return "c1b_dn"; 14: return "c2a_up"; 15: return "c2a_dn";
     16: return "c2b_up"; 17: return "c2b_dn"; 18: return "phi_a";  19: return "phi_b";
     20: return "latch";  21: return "init";   22: return "slow";   23: return "track";
      default: return "?";
    endcase
  endfunction

  localparam logic [23:0] TRACK_CONFIGURATION = 24'hA4_00C3;   // trk rst2 rst1 smp1 phi_a init track

  // RESULTS

`include "check.svh"

  // ANALOG MODEL

  real vin         = 0.0;
  real offset_hi   = 0.0;   // comparator offsets, V
  real offset_lo   = 0.0;
  real residue     = 0.0;   // amp2 output
  real held        = 0.0;   // amp2 output as sampled on C1 and C2
  real amplified   = 0.0;   // amp1 output in p2

  function automatic real clip(input real v);
    return v > SATURATION ? SATURATION : v < -SATURATION ? -SATURATION : v;
  endfunction

  // A half on vrefp counts +1/2, on vrefn -1/2.
  function automatic real reference(input logic a_up, a_dn, b_up, b_dn);
    return 0.5 * ((a_up ? 1.0 : 0.0) - (a_dn ? 1.0 : 0.0) + (b_up ? 1.0 : 0.0) - (b_dn ? 1.0 : 0.0));
  endfunction

  // Controls are read as they stood during the clk that this edge ends.
  always @(posedge clk) begin
    if (smp1)
      held = residue;
    if (trk)
      residue = clip(vin);
    if (smp2 && fbc2)
      amplified = 2.0 * held - reference(c1a_up, c1a_dn, c1b_up, c1b_dn) * VREF;
    if (c3l && fbc1)
      residue = clip(0.5 * (amplified + 2.0 * held - reference(c2a_up, c2a_dn, c2b_up, c2b_dn) * VREF));
  end

  // COMPARATORS AND DIGIT RECORD

  int digit_count = 0;
  int raw_running = 0;
  int raw_last    = 0;
  bit raw_ready   = 1'b0;

  always @(posedge latch) begin
    #5;
    hi = residue > VREF / 4.0 + offset_hi;
    lo = residue > -VREF / 4.0 + offset_lo;
    digit_count++;
    raw_running = 2 * raw_running + (hi ? 1 : !lo ? -1 : 0);
    if (digit_count == 11) begin
      raw_last  = raw_running;
      raw_ready = 1'b1;
    end
  end

  always @(negedge trk or negedge rst_n) begin
    digit_count = 0;
    raw_running = 0;
    raw_ready   = 1'b0;
  end

  function automatic int code_of(input int raw);
    int code;
    code = 512 + ((raw + 2) >>> 2);
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  function automatic int ideal_code(input real v);
    return code_of(0) + int'($floor(v / LSB + 0.5));
  endfunction

  // PHASE TABLE MODEL

  function automatic bit closed_in(input int control, input int p);
    bit tracking, p1, p2, p3;
    tracking = p <= 1;
    p1 = p >= 2 && p % 3 == 2;
    p2 = p >= 3 && p % 3 == 0;
    p3 = p >= 4 && p % 3 == 1;
    case (control)
      0:       return tracking;             // trk
      1:       return tracking || p2;       // rst2
      2:       return p2;                   // smp2
      3:       return p1 || p3;             // fb4
      4, 5:    return p2 || p3;             // c3l, c3s
      6, 7:    return tracking || p1;       // rst1, smp1
      8:       return p3;                   // fbc1
      9:       return p2;                   // fbc2
      18:      return p % 2 == 0;           // phi_a
      19:      return p % 2 == 1;           // phi_b
      default: return 1'b0;
    endcase
  endfunction

  function automatic bit switch_state(input int control, input int p, input int c, input int length);
    bit early;
    early = control == 1 || control == 5 || control == 6;
    if (!closed_in(control, p))
      return 1'b0;
    if (c == 0)
      return closed_in(control, (p + 31) % 32);
    if (early && c == length - 1)
      return closed_in(control, (p + 1) % 32);
    return 1'b1;
  endfunction

  function automatic logic [23:0] table_state(input int p, input int c, input bit model_slow, input int digit);
    logic [23:0] state;
    int length;
    length = model_slow ? 32 : 8;
    state  = '0;
    for (int i = 0; i < 24; i++)
      state[i] = switch_state(i, p, c, length);
    state[10] = switch_state(9, p, c, length) && digit != -1;   // c1a_up
    state[11] = switch_state(9, p, c, length) && digit == -1;
    state[12] = switch_state(9, p, c, length) && digit == 1;    // c1b_up
    state[13] = switch_state(9, p, c, length) && digit != 1;
    state[14] = switch_state(8, p, c, length) && digit != -1;   // c2a_up
    state[15] = switch_state(8, p, c, length) && digit == -1;
    state[16] = switch_state(8, p, c, length) && digit == 1;    // c2b_up
    state[17] = switch_state(8, p, c, length) && digit != 1;
    state[20] = (p % 3 == 2 || p == 31) && c == length / 2;     // latch
    state[21] = 1'b0;                                            // init
    state[22] = model_slow;
    state[23] = state[0];                                        // track
    return state;
  endfunction

  bit       model_on    = 1'b0;
  int       model_phase = 0;
  int       model_count = 0;
  bit       model_slow  = 1'b0;
  int       cycle_digit = 0;
  bit [2:0] speed_seen  = '0;   // speed at the last three clk edges, newest in bit 0
  int       mismatches [24];
  int       table_clks  = 0;
  int       reset_clks  = 0;
  int       reset_errors = 0;

  always @(posedge clk)
    speed_seen = {speed_seen[1:0], speed};

  initial
    for (int i = 0; i < 24; i++)
      mismatches[i] = 0;

  // The model starts on the first clk with init low, which is c = 1 of
  // phase 0, and takes speed as the two-flop synchroniser delivers it.
  always @(negedge clk) begin
    logic [23:0] expected;
    if (!rst_n || init) begin
      model_on = 1'b0;
      reset_clks++;
      if (controls[21:0] !== TRACK_CONFIGURATION[21:0] || track !== 1'b1 || valid !== 1'b0)
        reset_errors++;
    end else begin
      if (!model_on) begin
        model_on    = 1'b1;
        model_phase = 0;
        model_count = 1;
      end else begin
        model_count = model_count + 1;
        if (model_count == (model_slow ? 32 : 8)) begin
          model_count = 0;
          model_phase = (model_phase + 1) % 32;
        end
      end
      if (model_phase == 0 && model_count == 1)
        model_slow = speed_seen[2];

      table_clks++;
      expected = table_state(model_phase, model_count, model_slow, cycle_digit);
      for (int i = 0; i < 24; i++)
        if (controls[i] !== expected[i]) begin
          if (mismatches[i] < 3)
            $display("table: %s is %b in phase %0d, c = %0d", name_of(i), controls[i], model_phase, model_count);
          mismatches[i]++;
        end

      if (latch && model_phase % 3 == 2)
        cycle_digit = hi ? 1 : !lo ? -1 : 0;
    end
  end

  // PROPERTY MONITORS

  int exclusive_errors  = 0;   // trk, smp2 and fb4
  int overlap_errors    = 0;   // fbc1 with fbc2, smp1 with either, phi_a with phi_b
  int reference_errors  = 0;   // one-hot per half, none outside the phase
  int early_errors      = 0;   // early switch opens one clk before its partner
  int early_events      = 0;
  int slow_errors       = 0;   // slow changes only as trk closes
  int latch_errors      = 0;   // latch lasts one clk
  logic [23:0] previous = '0;

  function automatic bit one_hot_halves(input logic a_up, a_dn, b_up, b_dn);
    return (a_up ^ a_dn) && (b_up ^ b_dn);
  endfunction

  always @(negedge clk) begin
    if (rst_n && !init) begin
      if (int'(trk) + int'(smp2) + int'(fb4) > 1)
        exclusive_errors++;
      if ((fbc1 && fbc2) || (smp1 && (fbc1 || fbc2)) || (phi_a && phi_b))
        overlap_errors++;

      if (fbc2 ? !one_hot_halves(c1a_up, c1a_dn, c1b_up, c1b_dn) : (c1a_up | c1a_dn | c1b_up | c1b_dn))
        reference_errors++;
      if (fbc1 ? !one_hot_halves(c2a_up, c2a_dn, c2b_up, c2b_dn) : (c2a_up | c2a_dn | c2b_up | c2b_dn))
        reference_errors++;

      // rst1 with smp1, rst2 with trk or smp2, c3s with c3l
      if (previous[6] && !rst1) begin
        early_events++;
        if (!smp1) early_errors++;
      end
      if (previous[7] && !smp1 && previous[6])
        early_errors++;
      if (previous[1] && !rst2) begin
        early_events++;
        if (!(trk || smp2)) early_errors++;
      end
      if (((previous[0] && !trk) || (previous[2] && !smp2)) && previous[1])
        early_errors++;
      if (previous[5] && !c3s) begin
        early_events++;
        if (!c3l) early_errors++;
      end
      if (previous[4] && !c3l && previous[5])
        early_errors++;

      if (previous[22] != slow && !(trk && (!previous[0] || previous[21])))
        slow_errors++;
      if (previous[20] && latch)
        latch_errors++;
    end
    previous = controls;
  end

  // CONVERSION LENGTH

  int clks_since_start = 0;
  int last_length      = 0;

  always @(posedge clk)
    clks_since_start++;

  always @(posedge trk) begin
    last_length      = clks_since_start;
    clks_since_start = 0;
  end

  // CONVERSIONS

  bit         result_valid;
  logic [9:0] result_code;
  bit         result_ovr;
  int         result_raw;
  bit         result_ready;

  // Sets the input while the sampler tracks and returns the result strobe of
  // that conversion, which comes as the next conversion starts.
  task automatic convert(input real v, input int new_speed);
    if (!trk)
      @(posedge trk);
    vin = v;
    @(negedge trk);
    if (new_speed >= 0) begin
      repeat (40) @(negedge clk);
      speed = new_speed[0];
    end
    @(posedge trk);
    @(negedge clk);
    result_valid = valid;
    result_code  = dout;
    result_ovr   = ovr;
    result_raw   = raw_last;
    result_ready = raw_ready;
    @(negedge clk);
    check(!valid, "valid lasts one clk");
  endtask

  task automatic expect_code(input real v, input int raw, input int code, input bit overrange,
                             input bit strobe, input string what, input int new_speed = -1);
    convert(v, new_speed);
    check(result_ready, {what, ": eleven digits taken"});
    if (raw != ANY)
      check(result_raw == raw, $sformatf("%s: raw %0d, expected %0d", what, result_raw, raw));
    check(result_code == code_of(result_raw),
          $sformatf("%s: dout %0d, raw %0d gives %0d", what, result_code, result_raw, code_of(result_raw)));
    if (code != ANY)
      check(result_code == code, $sformatf("%s: dout %0d, expected %0d", what, result_code, code));
    check(result_ovr == overrange, $sformatf("%s: ovr %b, expected %b", what, result_ovr, overrange));
    check(result_valid == strobe, $sformatf("%s: valid %b, expected %b", what, result_valid, strobe));
  endtask

  // A fifth of a raw step above the input that gives exactly r.
  function automatic real raw_input(input int r);
    return (r + 0.2) * RAW_STEP;
  endfunction

  task automatic ties(input string mode);
    expect_code(raw_input(0),  0,  512, 1'b0, 1'b1, {mode, " raw 0"});
    expect_code(raw_input(1),  1,  512, 1'b0, 1'b1, {mode, " raw 1"});
    expect_code(raw_input(2),  2,  513, 1'b0, 1'b1, {mode, " raw 2"});
    expect_code(raw_input(3),  3,  513, 1'b0, 1'b1, {mode, " raw 3"});
    expect_code(raw_input(-1), -1, 512, 1'b0, 1'b1, {mode, " raw -1"});
    expect_code(raw_input(-2), -2, 512, 1'b0, 1'b1, {mode, " raw -2"});
    expect_code(raw_input(-3), -3, 511, 1'b0, 1'b1, {mode, " raw -3"});
  endtask

  task automatic overloads(input string mode);
    expect_code(0.65,  2047, 1023, 1'b1, 1'b1, {mode, " +0.65 V"});
    expect_code(-0.65, -2047,   0, 1'b1, 1'b1, {mode, " -0.65 V"});
  endtask

  // SEQUENCE

  initial begin
    int release_edges;

    // power-up reset
    #2 rst_n = 1'b0;
    repeat (6) @(negedge clk);
    check(trk && rst1 && smp1 && rst2 && phi_a && !phi_b && init && !valid,
          "track configuration in reset");
    rst_n = 1'b1;
    release_edges = 0;
    while (init) begin
      @(posedge clk);
      #1 release_edges++;
    end
    check(release_edges == 3, $sformatf("init falls %0d clk edges after release, expected 3", release_edges));

    // first conversion after reset
    expect_code(0.1, ANY, ideal_code(0.1), 1'b0, 1'b0, "first after reset");

    // 100 kS/s
    ties("fast");
    expect_code(0.0,      0, 512,  1'b0, 1'b1, "fast zero input");
    expect_code(0.5705,   ANY, 999,  1'b0, 1'b1, "fast +0.5705 V");
    expect_code(-0.5705,  ANY, 25,   1'b0, 1'b1, "fast -0.5705 V");
    expect_code(0.5994,   2046, 1023, 1'b0, 1'b1, "fast +full scale");
    expect_code(-0.5995, -2046, 1,    1'b0, 1'b1, "fast -full scale");
    expect_code(0.5999,   2047, 1023, 1'b1, 1'b1, "fast +0.5999 V");
    expect_code(-0.5999, -2047, 0,    1'b1, 1'b1, "fast -0.5999 V");
    overloads("fast");
    check(last_length == 256, $sformatf("fast conversion %0d clk, expected 256", last_length));

    // redundancy against comparator offsets
    offset_hi = 0.1;
    offset_lo = -0.08;
    for (int i = 0; i < 5; i++) begin
      real v;
      v = -0.55 + 0.27 * i;
      expect_code(v, ANY, ANY, 1'b0, 1'b1, $sformatf("offset comparators %.3f V", v));
      check(result_code >= ideal_code(v) - 1 && result_code <= ideal_code(v) + 1,
            $sformatf("offset comparators %.3f V: dout %0d, ideal %0d", v, result_code, ideal_code(v)));
    end
    offset_hi = 0.0;
    offset_lo = 0.0;

    // to 25 kS/s in mid-conversion
    expect_code(0.2, ANY, ideal_code(0.2), 1'b0, 1'b1, "conversion running at the change", 1);
    check(last_length == 256, $sformatf("conversion at the change %0d clk, expected 256", last_length));
    expect_code(0.2, ANY, ideal_code(0.2), 1'b0, 1'b0, "first at 25 kS/s");
    check(slow, "slow after the change");
    check(last_length == 1024, $sformatf("slow conversion %0d clk, expected 1024", last_length));

    // 25 kS/s
    expect_code(raw_input(2),  2,  513, 1'b0, 1'b1, "slow raw 2");
    expect_code(raw_input(-3), -3, 511, 1'b0, 1'b1, "slow raw -3");
    expect_code(0.5705, ANY, 999, 1'b0, 1'b1, "slow +0.5705 V");
    overloads("slow");

    // back to 100 kS/s
    expect_code(-0.3, ANY, ideal_code(-0.3), 1'b0, 1'b1, "slow conversion running at the change", 0);
    check(last_length == 1024, $sformatf("conversion at the change %0d clk, expected 1024", last_length));
    expect_code(-0.3, ANY, ideal_code(-0.3), 1'b0, 1'b0, "first back at 100 kS/s");
    check(!slow, "fast after the change");
    expect_code(-0.3, ANY, ideal_code(-0.3), 1'b0, 1'b1, "second back at 100 kS/s");

    // reset in mid-conversion, with 25 kS/s selected
    speed = 1'b1;
    @(negedge trk);
    repeat (100) @(negedge clk);
    #7 rst_n = 1'b0;
    #1 check(trk && rst1 && smp1 && rst2 && phi_a && !phi_b && init && !valid && !latch
             && !fb4 && !smp2 && !c3l && !c3s && !fbc1 && !fbc2 && !slow,
             "track configuration at once on reset");
    repeat (5) @(negedge clk);
    check(controls[21:0] === TRACK_CONFIGURATION[21:0], "track configuration held in reset");
    rst_n = 1'b1;
    expect_code(0.3, ANY, ideal_code(0.3), 1'b0, 1'b0, "first after reset in mid-conversion");
    check(slow, "slow taken at the first start after reset");
    expect_code(0.3, ANY, ideal_code(0.3), 1'b0, 1'b1, "second after reset in mid-conversion");
    overloads("slow after reset");

    // TOTALS

    for (int i = 0; i < 24; i++)
      check(mismatches[i] == 0, $sformatf("phase table: %s differs on %0d of %0d clk", name_of(i), mismatches[i], table_clks));
    check(table_clks > 10000, $sformatf("phase table checked on %0d clk", table_clks));
    check(reset_errors == 0, $sformatf("track configuration in reset: %0d of %0d clk wrong", reset_errors, reset_clks));
    check(exclusive_errors == 0, $sformatf("trk, smp2 and fb4 overlap on %0d clk", exclusive_errors));
    check(overlap_errors == 0, $sformatf("feedback, sampling or CMFB phases overlap on %0d clk", overlap_errors));
    check(reference_errors == 0, $sformatf("reference controls wrong on %0d clk", reference_errors));
    check(early_errors == 0 && early_events > 100,
          $sformatf("early switches: %0d errors in %0d openings", early_errors, early_events));
    check(slow_errors == 0, $sformatf("slow changed away from a conversion start %0d times", slow_errors));
    check(latch_errors == 0, $sformatf("latch longer than one clk %0d times", latch_errors));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5_000_000;
    check(1'b0, "time-out");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

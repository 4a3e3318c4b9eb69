// Real-number model of the MIDCA analog core, driven by the sequencer's switch controls.

`timescale 1ns/1fs

module midca_core_model (
  input  real  vdd,
  input  real  vss,
  input  real  vinp,
  input  real  vinn,
  input  real  vrefp,
  input  real  vrefn,
  input  real  vcm,
  input  logic s_trk,
  input  logic s_rst2,
  input  logic s_smp2,
  input  logic s_fb4,
  input  logic s_c3l,
  input  logic s_c3s,
  input  logic s_rst1,
  input  logic s_smp1,
  input  logic s_fbc1,
  input  logic s_fbc2,
  input  logic s_c1a_up,
  input  logic s_c1a_dn,
  input  logic s_c1b_up,
  input  logic s_c1b_dn,
  input  logic s_c2a_up,
  input  logic s_c2a_dn,
  input  logic s_c2b_up,
  input  logic s_c2b_dn,
  input  logic s_phi_a,
  input  logic s_phi_b,
  input  logic s_latch,
  input  logic s_init,
  input  logic s_slow,
  output logic hi,
  output logic lo
);

  // PARAMETERS
  // Read from the file named by +params=, one "name value" a line, as written
  // by the characterisation at the corner. Every one must be present.

  real track_gain, track_offset;                // x = track_gain vin + track_offset
  real gain[3], offset[3];                      // per digit -1, 0, +1 (index d + 1)
  real cubic;                                   // V^-2
  real threshold_hi, threshold_lo;              // comparator trip points, V
  real tau_fast, tau_slow;                      // amp1 settling, ns
  real swing;                                   // amp output clip, V differential
  real sigma_track, sigma_sample, sigma_release, sigma_c3;   // V rms differential

  // The track, p1 and p2 errors are characterised as they reach the held
  // input or the residue. C3's is the voltage left across C3.
  localparam real C3_GAIN = 0.5;   // C3 / C4

  function automatic real lookup(input string file_name, input string key);
    int    file, found;
    string name;
    real   value;
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "model parameters: cannot open %s", file_name);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found == 2 && name == key) begin
        $fclose(file);
        return value;
      end
    end
    $fclose(file);
    $fatal(1, "model parameters: %s has no %s", file_name, key);
    return 0.0;
  endfunction

  bit noiseless;
  longint unsigned state;

  initial begin
    string file_name;
    int seed;
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "model parameters: no +params=FILE");
    track_gain    = lookup(file_name, "track_gain");
    track_offset  = lookup(file_name, "track_offset");
    gain[0]       = lookup(file_name, "gain_m1");
    gain[1]       = lookup(file_name, "gain_0");
    gain[2]       = lookup(file_name, "gain_p1");
    offset[0]     = lookup(file_name, "offset_m1");
    offset[1]     = lookup(file_name, "offset_0");
    offset[2]     = lookup(file_name, "offset_p1");
    cubic         = lookup(file_name, "cubic");
    threshold_hi  = lookup(file_name, "threshold_hi");
    threshold_lo  = lookup(file_name, "threshold_lo");
    tau_fast      = lookup(file_name, "tau_fast_ns");
    tau_slow      = lookup(file_name, "tau_slow_ns");
    swing         = lookup(file_name, "swing");
    sigma_track   = lookup(file_name, "sigma_track");
    sigma_sample  = lookup(file_name, "sigma_sample");
    sigma_release = lookup(file_name, "sigma_release");
    sigma_c3      = lookup(file_name, "sigma_c3");
    noiseless     = $test$plusargs("noiseless");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    state = 64'h9E37_79B9_7F4A_7C15 ^ longint'(seed);
  end

  // NOISE
  // xorshift64* and Box-Muller, so that a seed gives the same draws in every simulator

  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545_F491_4F6C_DD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal(input real sigma);
    real u1, u2;
    if (noiseless)
      return 0.0;
    u1 = uniform();
    u2 = uniform();
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real clip(input real v);
    return v > swing ? swing : v < -swing ? -swing : v;
  endfunction

  // STATE

  real residue  = 0.0;   // amp2 output
  real held     = 0.0;   // amp2 output as sampled on C1 and C2
  real released = 0.0;   // charge error of amp2's summing node, as V at its output
  int  digit    = 0;
  real p2_start = 0.0;
  real p2_length = 0.0;

  // A half on vrefp counts +1/2, on vrefn -1/2.
  function automatic int reference_digit(input logic a_up, a_dn, b_up, b_dn);
    return (int'(a_up) - int'(a_dn) + int'(b_up) - int'(b_dn)) / 2;
  endfunction

  // TRACK AND HOLD

  always @(negedge s_trk)
    residue = clip(track_gain * (vinp - vinn) + track_offset + normal(sigma_track));

  always @(posedge s_init)
    residue = 0.0;

  // X2 STAGE AND AVERAGE

  always @(negedge s_smp1)
    held = residue + normal(sigma_sample);

  always @(posedge s_fbc2) begin
    digit    = reference_digit(s_c1a_up, s_c1a_dn, s_c1b_up, s_c1b_dn);
    p2_start = $realtime;
  end

  always @(negedge s_fbc2)
    p2_length = $realtime - p2_start;

  always @(negedge s_rst2)
    released = normal(sigma_release);

  // amp1 settles from reset in p2 (v1a) and from v1a in p3 (v1b), each with
  // a single pole, and the averaging stage takes their mean. p3 lasts as
  // long as p2.
  always @(posedge s_fbc1) begin
    real target, lag, v1a, v1b;
    target  = gain[digit + 1] * held - digit * (vrefp - vrefn) + offset[digit + 1]
              + cubic * held * held * held;
    lag     = $exp(-p2_length / (s_slow ? tau_slow : tau_fast));
    v1a     = target * (1.0 - lag);
    v1b     = target + (v1a - target) * lag;
    residue = clip(0.5 * (v1a + v1b) + released);
  end

  always @(negedge s_c3s)
    if (s_c3l)
      residue = clip(residue + C3_GAIN * normal(sigma_c3));

  // COMPARATORS

  always @(posedge s_latch) begin
    hi = residue > threshold_hi;
    lo = residue > threshold_lo;
  end

  initial begin
    hi = 1'b0;
    lo = 1'b1;
  end

endmodule

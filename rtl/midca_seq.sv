// Conversion sequencer of the MIDCA cyclic converter.

module midca_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       speed,
  input  logic       hi,
  input  logic       lo,

  output logic       trk,
  output logic       rst2,
  output logic       smp2,
  output logic       fb4,
  output logic       c3l,
  output logic       c3s,
  output logic       rst1,
  output logic       smp1,
  output logic       fbc1,
  output logic       fbc2,
  output logic       c1a_up,
  output logic       c1a_dn,
  output logic       c1b_up,
  output logic       c1b_dn,
  output logic       c2a_up,
  output logic       c2a_dn,
  output logic       c2b_up,
  output logic       c2b_dn,
  output logic       phi_a,
  output logic       phi_b,
  output logic       latch,
  output logic       init,
  output logic       slow,
  output logic       track,
  output logic       valid,
  output logic       ovr,
  output logic [9:0] dout
);

  // PHASE SETS

  function automatic logic [31:0] cycle_phases(input int offset);
    logic [31:0] phases;
    phases = '0;
    for (int k = 1; k <= 10; k++)
      phases[3 * k + offset] = 1'b1;
    return phases;
  endfunction

  localparam logic [31:0] TRACKING = 32'h0000_0003;
  localparam logic [31:0] P1       = cycle_phases(-1);
  localparam logic [31:0] P2       = cycle_phases(0);
  localparam logic [31:0] P3       = cycle_phases(1);
  localparam logic [31:0] EVEN     = 32'h5555_5555;
  localparam logic [31:0] STROBED  = P1 | 32'h8000_0000;

  // The comparators are strobed at c = L/2. Their kick-back moves the
  // residue, so both strobe edges must come well before rst1 opens at the
  // end of c = L - 2, where amp1 takes its sample of the residue.
  localparam logic [4:0] STROBE_FAST = 5'd4;    // L = 8
  localparam logic [4:0] STROBE_SLOW = 5'd16;   // L = 32

  // A switch closed in phase p closes at c = 1 unless it was closed in p - 1.
  // It opens after c = L - 1, or after c = L - 2 if early, unless it stays
  // closed in p + 1.
  function automatic logic closed(input logic [31:0] phases, input logic [4:0] p,
                                  input logic gap, input logic last, input logic early);
    logic [4:0] previous, following;
    previous  = p - 5'd1;
    following = p + 5'd1;
    return phases[p] && (!gap || phases[previous]) && !(early && last && !phases[following]);
  endfunction

  // SYNCHRONISERS

  logic reset_meta, run;
  logic speed_meta, speed_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {run, reset_meta} <= 2'b00;
    else        {run, reset_meta} <= {reset_meta, 1'b1};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {speed_sync, speed_meta} <= 2'b00;
    else        {speed_sync, speed_meta} <= {speed_meta, speed};

  // PHASE AND CLK COUNTERS

  logic [4:0] phase;   // 0 to 31
  logic [4:0] count;   // c, 0 to L - 1
  logic       last;    // c = L - 1
  logic       start;   // c = 0 of phase 0
  logic [4:0] phase_next;
  logic [4:0] count_next;

  assign last  = count == (slow ? 5'd31 : 5'd7);
  assign start = run && phase == 5'd0 && count == 5'd0;

  always_comb begin
    phase_next = phase;
    count_next = count + 5'd1;
    if (!run) begin
      phase_next = '0;
      count_next = '0;
    end else if (last) begin
      phase_next = phase + 5'd1;
      count_next = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= '0;
      count <= '0;
    end else begin
      phase <= phase_next;
      count <= count_next;
    end

  // SPEED AND CONVERSION FLAGS

  logic fresh;     // no conversion started since reset
  logic discard;   // running conversion gives no valid

  // slow changes only on leaving c = 0 of phase 0, so L is fixed for a whole
  // conversion and the bias never moves while a residue is held.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slow    <= 1'b0;
      fresh   <= 1'b1;
      discard <= 1'b1;
    end else if (start) begin
      slow    <= speed_sync;
      fresh   <= 1'b0;
      discard <= fresh || speed_sync != slow;
    end

  // DIGITS

  logic signed [1:0]  digit;
  logic               half_a_up;   // digit of the cycle, as reference controls
  logic               half_b_up;
  logic signed [11:0] raw;

  assign digit = hi ? 2'sd1 : !lo ? -2'sd1 : 2'sd0;

  // latch is high for one clk, so it enables the capture at the edge that
  // ends the strobe.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      half_a_up <= 1'b0;
      half_b_up <= 1'b0;
      raw       <= '0;
    end else if (latch) begin
      if (P1[phase]) begin
        half_a_up <= digit != -2'sd1;
        half_b_up <= digit == 2'sd1;
      end
      raw <= (phase == 5'd2 ? 12'sd0 : raw <<< 1) + 12'(digit);
    end

  // CORRECTION

  logic signed [12:0] rounded;
  logic signed [12:0] code_wide;
  logic        [9:0]  code;
  logic               overrange;

  assign rounded   = (13'(raw) + 13'sd2) >>> 2;
  assign code_wide = 13'sd512 + rounded;
  assign code      = code_wide < 0 ? 10'd0 : code_wide > 13'sd1023 ? 10'd1023 : code_wide[9:0];
  assign overrange = raw == 12'sd2047 || raw == -12'sd2047;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dout  <= '0;
      ovr   <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= start && !fresh && !discard;
      if (start && !fresh) begin
        dout <= code;
        ovr  <= overrange;
      end
    end

  // SWITCH CONTROLS

  logic gap_next;
  logic last_next;
  logic strobe_next;
  logic amplify_next;   // closed in p2
  logic average_next;   // closed in p3

  // In reset the state is held at phase 0 with no gap, which is the track
  // configuration. last_next may use the present slow because slow only
  // changes on entering c = 1.
  assign gap_next  = run && count_next == 5'd0;
  assign last_next = run && count_next == (slow ? 5'd31 : 5'd7);
  assign strobe_next = run && count_next == (slow ? STROBE_SLOW : STROBE_FAST);

  assign amplify_next = closed(P2, phase_next, gap_next, last_next, 1'b0);
  assign average_next = closed(P3, phase_next, gap_next, last_next, 1'b0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trk    <= 1'b1;
      rst2   <= 1'b1;
      smp2   <= 1'b0;
      fb4    <= 1'b0;
      c3l    <= 1'b0;
      c3s    <= 1'b0;
      rst1   <= 1'b1;
      smp1   <= 1'b1;
      fbc1   <= 1'b0;
      fbc2   <= 1'b0;
      c1a_up <= 1'b0;
      c1a_dn <= 1'b0;
      c1b_up <= 1'b0;
      c1b_dn <= 1'b0;
      c2a_up <= 1'b0;
      c2a_dn <= 1'b0;
      c2b_up <= 1'b0;
      c2b_dn <= 1'b0;
      phi_a  <= 1'b1;
      phi_b  <= 1'b0;
      latch  <= 1'b0;
      init   <= 1'b1;
    end else begin
      trk    <= closed(TRACKING,      phase_next, gap_next, last_next, 1'b0);
      rst2   <= closed(TRACKING | P2, phase_next, gap_next, last_next, 1'b1);
      smp2   <= amplify_next;
      fb4    <= closed(P1 | P3,       phase_next, gap_next, last_next, 1'b0);
      c3l    <= closed(P2 | P3,       phase_next, gap_next, last_next, 1'b0);
      c3s    <= closed(P2 | P3,       phase_next, gap_next, last_next, 1'b1);
      rst1   <= closed(TRACKING | P1, phase_next, gap_next, last_next, 1'b1);
      smp1   <= closed(TRACKING | P1, phase_next, gap_next, last_next, 1'b0);
      fbc1   <= average_next;
      fbc2   <= amplify_next;

      c1a_up <= amplify_next &&  half_a_up;
      c1a_dn <= amplify_next && !half_a_up;
      c1b_up <= amplify_next &&  half_b_up;
      c1b_dn <= amplify_next && !half_b_up;
      c2a_up <= average_next &&  half_a_up;
      c2a_dn <= average_next && !half_a_up;
      c2b_up <= average_next &&  half_b_up;
      c2b_dn <= average_next && !half_b_up;

      phi_a  <= closed(EVEN,  phase_next, gap_next, last_next, 1'b0);
      phi_b  <= closed(~EVEN, phase_next, gap_next, last_next, 1'b0);
      latch  <= STROBED[phase_next] && strobe_next;
      init   <= !run;
    end

  assign track = trk;

endmodule

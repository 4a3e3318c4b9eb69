// MIDCA macro for the chip's simulations: the sequencer around the real-number model of the core.

`timescale 1ns/1fs

module midca_model (
  input  real        vdd,
  input  real        vss,
  input  real        vinp,
  input  real        vinn,
  input  real        vrefp,
  input  real        vrefn,
  input  real        vcm,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       speed,
  output logic [9:0] dout,
  output logic       valid,
  output logic       ovr,
  output logic       track
);

  logic hi, lo;
  logic s_trk, s_rst2, s_smp2, s_fb4, s_c3l, s_c3s, s_rst1, s_smp1, s_fbc1, s_fbc2;
  logic s_c1a_up, s_c1a_dn, s_c1b_up, s_c1b_dn, s_c2a_up, s_c2a_dn, s_c2b_up, s_c2b_dn;
  logic s_phi_a, s_phi_b, s_latch, s_init, s_slow;

  midca_seq sequencer (
    .clk, .rst_n, .speed, .hi, .lo,
    .trk(s_trk), .rst2(s_rst2), .smp2(s_smp2), .fb4(s_fb4), .c3l(s_c3l), .c3s(s_c3s),
    .rst1(s_rst1), .smp1(s_smp1), .fbc1(s_fbc1), .fbc2(s_fbc2),
    .c1a_up(s_c1a_up), .c1a_dn(s_c1a_dn), .c1b_up(s_c1b_up), .c1b_dn(s_c1b_dn),
    .c2a_up(s_c2a_up), .c2a_dn(s_c2a_dn), .c2b_up(s_c2b_up), .c2b_dn(s_c2b_dn),
    .phi_a(s_phi_a), .phi_b(s_phi_b), .latch(s_latch), .init(s_init), .slow(s_slow),
    .track, .valid, .ovr, .dout
  );

  midca_core_model core (
    .vdd, .vss, .vinp, .vinn, .vrefp, .vrefn, .vcm,
    .s_trk, .s_rst2, .s_smp2, .s_fb4, .s_c3l, .s_c3s, .s_rst1, .s_smp1, .s_fbc1, .s_fbc2,
    .s_c1a_up, .s_c1a_dn, .s_c1b_up, .s_c1b_dn, .s_c2a_up, .s_c2a_dn, .s_c2b_up, .s_c2b_dn,
    .s_phi_a, .s_phi_b, .s_latch, .s_init, .s_slow, .hi, .lo
  );

endmodule

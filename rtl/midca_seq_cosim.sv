// Sequencer with its ports packed into vectors for ngspice's d_cosim.

`timescale 1ns/1ns

// The Icarus shim of d_cosim keeps 32 bits a port, so the 36 output bits are
// split over two ports. Declared high part first, they take the same node
// order in the instance as one vector out[35:0].
module midca_seq_cosim (
  input  logic [4:0]   in,
  output logic [35:32] out_high,
  output logic [31:0]  out
);

  logic [35:0] controls;

  midca_seq sequencer (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .speed  (in[2]),
    .hi     (in[3]),
    .lo     (in[4]),
    .trk    (controls[0]),
    .rst2   (controls[1]),
    .smp2   (controls[2]),
    .fb4    (controls[3]),
    .c3l    (controls[4]),
    .c3s    (controls[5]),
    .rst1   (controls[6]),
    .smp1   (controls[7]),
    .fbc1   (controls[8]),
    .fbc2   (controls[9]),
    .c1a_up (controls[10]),
    .c1a_dn (controls[11]),
    .c1b_up (controls[12]),
    .c1b_dn (controls[13]),
    .c2a_up (controls[14]),
    .c2a_dn (controls[15]),
    .c2b_up (controls[16]),
    .c2b_dn (controls[17]),
    .phi_a  (controls[18]),
    .phi_b  (controls[19]),
    .latch  (controls[20]),
    .init   (controls[21]),
    .slow   (controls[22]),
    .track  (controls[23]),
    .valid  (controls[24]),
    .ovr    (controls[25]),
    .dout   (controls[35:26])
  );

  assign out_high = controls[35:32];
  assign out      = controls[31:0];

endmodule

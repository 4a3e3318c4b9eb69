// Reset test of the sequencer that fails on any unknown output.

`timescale 1ns/1ps

module midca_seq_reset_tb;

  localparam real PERIOD = 1000.0 / 25.6;   // ns

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic speed = 1'bx;
  logic hi    = 1'bx;
  logic lo    = 1'bx;

  logic trk, rst2, smp2, fb4, c3l, c3s, rst1, smp1, fbc1, fbc2;
  logic c1a_up, c1a_dn, c1b_up, c1b_dn, c2a_up, c2a_dn, c2b_up, c2b_dn;
  logic phi_a, phi_b, latch, init, slow, track, valid, ovr;
  logic [9:0] dout;

  always #(PERIOD / 2.0) clk = ~clk;

  midca_seq dut (.*);

  logic [35:0] outputs;
  assign outputs = {dout, ovr, valid, track, slow, init, latch, phi_b, phi_a,
                    c2b_dn, c2b_up, c2a_dn, c2a_up, c1b_dn, c1b_up, c1a_dn, c1a_up,
                    fbc2, fbc1, smp1, rst1, c3s, c3l, fb4, smp2, rst2, trk};

  // RESULTS

`include "check.svh"

  // UNKNOWN MONITOR

  bit started  = 1'b0;
  int samples  = 0;
  int unknowns = 0;

  task automatic sample;
    samples++;
    if ($isunknown(outputs)) begin
      if (unknowns < 5)
        $display("unknown outputs at %0t ns: %b", $time, outputs);
      unknowns++;
    end
  endtask

  // Sampled just after each rising edge and at each falling edge.
  always @(posedge clk) begin
    started = 1'b1;
    #1 sample();
  end

  always @(negedge clk)
    if (started)
      sample();

  // SEQUENCE

  initial begin
    int unknowns_in_reset;

    // power-up with every input but clk unknown
    repeat (20) @(negedge clk);
    check(samples > 0, "outputs sampled in reset");
    unknowns_in_reset = unknowns;
    check(unknowns_in_reset == 0, $sformatf("%0d unknown samples in reset", unknowns_in_reset));
    check(init === 1'b1 && trk === 1'b1 && valid === 1'b0, "reset state");

    // two conversions at 100 kS/s
    speed = 1'b0;
    hi    = 1'b0;
    lo    = 1'b1;
    #3 rst_n = 1'b1;
    repeat (600) @(negedge clk);

    // reset in mid-conversion, then a slow start
    #5 rst_n = 1'b0;
    #1 sample();
    speed = 1'b1;
    repeat (10) @(negedge clk);
    rst_n = 1'b1;
    repeat (1200) @(negedge clk);

    check(unknowns == unknowns_in_reset,
          $sformatf("%0d unknown samples after release", unknowns - unknowns_in_reset));
    check(init === 1'b0 && slow === 1'b1, "running at 25 kS/s after the second reset");
    $display("unknown output samples: %0d of %0d", unknowns, samples);
    $display("x_outputs = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #1_000_000;
    check(1'b0, "time-out");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

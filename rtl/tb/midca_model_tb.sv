// Converter runs of the sequencer around the real-number core model.

`timescale 1ns/1fs

module midca_model_tb;

  localparam real HALF_PERIOD = 500.0 / 25.6;   // ns, exact in fs
  localparam real VCM         = 0.9;
  localparam real VREF        = 0.6;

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

  // CONVERSIONS
  // Each code is read at the strobe that follows its conversion and written
  // with the input that the conversion sampled and its speed.

  int out_file;

  task automatic convert(output bit strobe, output int code, output bit overrange,
                         output real input_value, output bit was_slow);
    if (!track)
      @(posedge track);
    @(negedge track);
    input_value = vin;
    was_slow    = converter.s_slow;
    @(posedge track);
    @(negedge clk);
    strobe    = valid;
    code      = int'(dout);
    overrange = ovr;
  endtask

  // SEQUENCE
  // +ramp: a linear ramp from +from to +to over +count conversions at 100 kS/s.
  // +tone: +count conversions of a +amplitude sine of +cycles periods in
  // 4096 conversions, read on the falling clk edge before each sample.
  // +list: a file of "input speed" lines, each converted until a valid code
  // at that speed comes out.

  initial begin
    string mode, out_name, list_name;
    int    count, written, code, cycles, list_file;
    real   from, to, amplitude, input_value, period;
    bit    strobe, overrange, was_slow;

    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", out_name))
      $fatal(1, "usage: +mode=ramp|tone|list +out=FILE");
    out_file = $fopen(out_name, "w");
    if (out_file == 0)
      $fatal(1, "cannot write %s", out_name);

    #(10.0 * HALF_PERIOD) rst_n = 1'b1;
    written = 0;

    if (mode == "ramp" || mode == "tone") begin
      if (!$value$plusargs("count=%d", count) || count < 1)
        $fatal(1, "no +count=N");
      period = 512.0 * HALF_PERIOD;
      if (mode == "ramp" && (!$value$plusargs("from=%f", from) || !$value$plusargs("to=%f", to)))
        $fatal(1, "ramp: no +from= or +to=");
      if (mode == "tone" && (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("cycles=%d", cycles)))
        $fatal(1, "tone: no +amplitude= or +cycles=");
      fork
        forever @(negedge clk)
          vin = mode == "ramp" ? from + (to - from) * ($realtime - 1.5 * period) / (count * period)
                               : amplitude * $sin(6.283185307179586 * cycles * $realtime / (4096.0 * period));
      join_none
      // one discarded conversion after reset
      convert(strobe, code, overrange, input_value, was_slow);
      while (written < count) begin
        convert(strobe, code, overrange, input_value, was_slow);
        if (!strobe)
          $fatal(1, "%s: conversion %0d gave no valid code", mode, written);
        $fwrite(out_file, "%.9f %0d %0d %0d\n", input_value, code, overrange, was_slow);
        written++;
      end
    end else if (mode == "list") begin
      real value;
      int  wanted, found, tries;
      if (!$value$plusargs("list=%s", list_name))
        $fatal(1, "list: no +list=FILE");
      list_file = $fopen(list_name, "r");
      if (list_file == 0)
        $fatal(1, "cannot read %s", list_name);
      while (!$feof(list_file)) begin
        found = $fscanf(list_file, "%f %d\n", value, wanted);
        if (found != 2)
          $fatal(1, "list: unreadable line %0d", written + 1);
        vin   = value;
        speed = wanted[0];
        tries = 0;
        do begin
          convert(strobe, code, overrange, input_value, was_slow);
          tries++;
          if (tries > 4)
            $fatal(1, "list: no valid code at speed %0d for input %0d", wanted, written + 1);
        end while (!(strobe && was_slow == wanted[0] && input_value == value));
        $fwrite(out_file, "%.9f %0d %0d %0d\n", input_value, code, overrange, was_slow);
        written++;
      end
      $fclose(list_file);
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end

    $fclose(out_file);
    $display("conversions written: %0d", written);
    $finish;
  end

endmodule

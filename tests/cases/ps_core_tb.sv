// Self-checking testbench of ps_core against a behavioural comparator.

`timescale 1ns / 1ps

module ps_core_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic cmp = 1'b1;
  logic tmode = 1'b0;
  logic atest_en = 1'b0;
  logic ph_charge, ph_share, ph_rdis, ph_dis, tmode_q, atest_en_q;
  logic [10:0] count;
  logic done, ovf, err;
  int failures = 0;
  int checks = 0;
  real trip_ns;
  real rdis_rise;
  int expected;
  logic never_trip = 1'b0;
  logic open_electrode = 1'b0;

  ps_core dut (.*);

  always #5 clk = !clk;

  // comparator: falls trip_ns after ph_rdis rises
  always @(posedge ph_rdis) rdis_rise = $realtime;
  always @* begin
    if (open_electrode) cmp = 1'b0;
    else if (!ph_rdis && !ph_dis) cmp = 1'b1;
  end
  always @(posedge ph_rdis) begin
    if (!never_trip && !open_electrode) begin
      #(trip_ns) cmp = 1'b0;
    end
  end

  task automatic check(input string what, input logic ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  task automatic convert(input real offset_ns);
    #(offset_ns);
    start = 1'b1;
    #30 start = 1'b0;
    @(posedge done);
    #1;
  endtask

  // break-before-make between share and the others
  always @(posedge clk) begin
    if (rst_n) begin
      check("share overlaps charge", !(ph_share && ph_charge));
      check("share overlaps discharge", !(ph_share && (ph_rdis || ph_dis)));
    end
  end

  initial begin
    #0.5 rst_n = 1'b0;
    #0.5;
    // Icarus 13 gives wrong $isunknown results on a concatenation, so each bit is compared.
    begin
      logic [17:0] outputs;
      outputs = {ph_charge, ph_share, ph_rdis, ph_dis, count, done, ovf, err};
      for (int index = 0; index < 18; index++)
        check("reset: output known", outputs[index] !== 1'bx && outputs[index] !== 1'bz);
    end
    #22 rst_n = 1'b1;

    // counts at several trip times and start phases
    for (int k = 0; k < 6; k++) begin
      trip_ns = 1000.0 + 997.3 * k;
      convert(3.7 * k);
      expected = $rtoi($floor(trip_ns / 10.0));
      check($sformatf("count for %0.1f ns", trip_ns), count == expected || count == expected - 1);
      check("no flags", !ovf && !err);
    end

    // no trip: overflow
    never_trip = 1'b1;
    convert(2.0);
    check("overflow count", count == 11'd2047 && ovf && !err);
    never_trip = 1'b0;

    // cmp low at the start of discharge
    open_electrode = 1'b1;
    convert(1.0);
    check("open electrode flagged", err && !ovf && count == 0);
    open_electrode = 1'b0;
    #20;

    // a start edge right at the clock edge still converts
    trip_ns = 3000.0;
    #(10 - ($realtime - 10 * $floor($realtime / 10)));
    convert(0.0);
    check("start at the clock edge", count >= 11'd299 && count <= 11'd300);

    // test mode follows its pin only when idle
    tmode = 1'b1;
    repeat (4) @(posedge clk);
    check("tmode passed when idle", tmode_q);

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL time-out");
    $display("0 passed, 1 failed");
    $finish;
  end

endmodule

// Reset test of ps_core: every output known after reset, with the inputs held at each legal level.

`timescale 1ns / 1ps

module ps_core_reset_tb;

  localparam int COPIES = 16;
  localparam int OUTPUT_BITS = 20;

  // rst_n starts unknown, as at power-up, and falls at 1 ns.
  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic [OUTPUT_BITS-1:0] outputs [COPIES];

  always #5 if (clock_on) clk = !clk;

  // one copy for each level of start, cmp, tmode and atest_en
  for (genvar copy = 0; copy < COPIES; copy++) begin : copies
    localparam logic [3:0] LEVELS = copy;
    ps_core core (
      .clk, .rst_n,
      .start(LEVELS[3]), .cmp(LEVELS[2]), .tmode(LEVELS[1]), .atest_en(LEVELS[0]),
      .ph_charge(outputs[copy][0]), .ph_share(outputs[copy][1]), .ph_rdis(outputs[copy][2]),
      .ph_dis(outputs[copy][3]), .tmode_q(outputs[copy][4]), .atest_en_q(outputs[copy][5]),
      .done(outputs[copy][6]), .ovf(outputs[copy][7]), .err(outputs[copy][8]),
      .count(outputs[copy][19:9])
    );
  end

  // Icarus 13 gives wrong $isunknown results on some expressions, so bits are tested one by one.
  int checked = 0;
  int unknown = 0;
  string names [OUTPUT_BITS] = '{"ph_charge", "ph_share", "ph_rdis", "ph_dis", "tmode_q", "atest_en_q", "done", "ovf", "err",
                                 "count[0]", "count[1]", "count[2]", "count[3]", "count[4]", "count[5]",
                                 "count[6]", "count[7]", "count[8]", "count[9]", "count[10]"};

  task automatic check_outputs(input string when);
    for (int copy = 0; copy < COPIES; copy++) begin
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
        checked++;
        if (outputs[copy][bit_index] !== 1'b0 && outputs[copy][bit_index] !== 1'b1) begin
          unknown++;
          $display("UNKNOWN %s with start cmp tmode atest_en = %b: %s is %b",
                   when, 4'(copy), names[bit_index], outputs[copy][bit_index]);
        end
      end
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #2 check_outputs("in reset, clock stopped");

    clock_on = 1'b1;
    #100 check_outputs("in reset, clock running");

    #2.5 rst_n = 1'b1;
    #200 check_outputs("after reset");

    $display("checked_outputs = %0d", checked);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

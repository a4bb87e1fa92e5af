// Testbench of the ps_afe model with ps_core: converts each electrode capacitance twice and reports the second.

`timescale 1ns / 1ps

module ps_afe_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic tmode = 1'b0;
  logic atest_en = 1'b0;
  logic cmp;
  logic ph_charge, ph_share, ph_rdis, ph_dis, tmode_q, atest_en_q;
  logic [10:0] count;
  logic done, ovf, err;

  real vdda = 3.3;
  real vddd = 1.2;
  real cext_from_pf = 30.0;
  real cext_to_pf = 30.0;
  real cext_step_pf = 1.0;
  real cext_pf;
  real atest;
  real t_rdis, t_cross, v_share;

  ps_core u_core (
    .clk, .rst_n, .start, .cmp, .tmode, .atest_en,
    .ph_charge, .ph_share, .ph_rdis, .ph_dis, .tmode_q, .atest_en_q,
    .count, .done, .ovf, .err
  );

  ps_afe u_afe (
    .vdda(vdda), .vssa(0.0), .vddd(vddd), .vref12(1.2), .pad(cext_pf * 1e-12), .atest(atest),
    .ph_charge, .ph_share, .ph_rdis, .ph_dis, .tmode(tmode_q), .atest_en(atest_en_q), .cmp
  );

  always #5 clk = !clk;

  // Tref as the model sees it, and the share level
  always @(posedge u_afe.rdis_on) t_rdis = $realtime;
  always @(negedge u_afe.cmp_raw) if (u_afe.rdis_on) t_cross = $realtime;
  always @(negedge u_afe.share_on) v_share = u_afe.v_int;

  task automatic convert;
    @(posedge clk);
    #1 start = 1'b1;
    #30 start = 1'b0;
    @(posedge done);
    #1;
  endtask

  initial begin
    void'($value$plusargs("vdda=%f", vdda));
    void'($value$plusargs("vddd=%f", vddd));
    void'($value$plusargs("cext_from_pf=%f", cext_from_pf));
    void'($value$plusargs("cext_to_pf=%f", cext_to_pf));
    void'($value$plusargs("cext_step_pf=%f", cext_step_pf));
    cext_pf = cext_from_pf;

    #1000 rst_n = 1'b1;
    #100;

    // one discarded conversion, then the reported one
    while (cext_pf <= cext_to_pf + 1e-6) begin
      convert();
      t_cross = -1.0;
      convert();
      $display("cext_pf = %0.3f count = %0d tref_us = %0.6f vshare_v = %0.6f err = %0d ovf = %0d",
               cext_pf, count, t_cross < 0 ? -1.0 : (t_cross - t_rdis) * 1e-3, v_share, err, ovf);
      cext_pf = cext_pf + cext_step_pf;
    end
    $finish;
  end

endmodule

// Self-checking testbench of ps_core with the real-number model of ps_afe.

`timescale 1ns / 1ps

module ps_channel_tb;

  localparam real CLK_NS = 10.0;
  localparam int TIMEOUT_CYCLES = 4000;

  // supplies and pins
  real vdda = 0.0;
  real vssa = 0.0;
  real vddd = 0.0;
  real vref12 = 0.0;
  real pad = 30.0e-12;
  real atest;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic tmode = 1'b0;
  logic atest_en = 1'b0;
  logic cmp;
  logic ph_charge, ph_share, ph_rdis, ph_dis, tmode_q, atest_en_q;
  logic [10:0] count;
  logic done, ovf, err;

  ps_core core (
    .clk, .rst_n, .start, .cmp, .tmode, .atest_en,
    .ph_charge, .ph_share, .ph_rdis, .ph_dis, .tmode_q, .atest_en_q,
    .count, .done, .ovf, .err
  );

  ps_afe afe (
    .vdda, .vssa, .vddd, .vref12, .pad, .atest,
    .ph_charge, .ph_share, .ph_rdis, .ph_dis,
    .tmode(tmode_q), .atest_en(atest_en_q), .cmp
  );

  always #(CLK_NS / 2) clk = !clk;

  // results
  int checks = 0;
  int failures = 0;

  task automatic check(input string what, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (at %0.1f ns)", what, $realtime);
    end
  endtask

  // Expected count from the model's own parameters. The ideal equation assumes that share settles
  // completely, but 15 cycles through r_share and r_electrode leave about 1 % of Vshare unshared at
  // 70 pF (7 counts), so charge and share are taken as the exact RC steps that the model runs.
  real v_charged, v_shared, v_int_end, v_int_ideal, t_ideal_ns;

  function automatic int counts_of(input real t_ns);
    return $rtoi($floor(t_ns / CLK_NS));
  endfunction

  function automatic real tref_ns(input real v_start);
    return afe.r_dis * (afe.c_int + afe.c_vint) * $ln(v_start / (afe.vcp_gain * vref12 / afe.vcp_vref)) * 1.0e9;
  endfunction

  task automatic predict(input real c_ext, input bit test, input real v_source, output int expected, output int ideal);
    real vcp, vref, c_source, c_vint_node, c_series, r_charge_path, r_share_path, t_charge, t_share, t_total;
    vcp = afe.vcp_gain * vref12;
    vref = vcp / afe.vcp_vref;
    c_vint_node = afe.c_int + afe.c_vint;
    c_source = test ? afe.c_test + afe.c_ctest : c_ext + afe.c_pad;
    c_series = c_source * c_vint_node / (c_source + c_vint_node);
    r_charge_path = test ? afe.r_test : afe.r_charge + afe.r_electrode;
    r_share_path = test ? afe.r_test : afe.r_share + afe.r_electrode;
    t_charge = core.CHARGE_CYCLES * CLK_NS * 1.0e-9;
    t_share = core.SHARE_CYCLES * CLK_NS * 1.0e-9;

    v_charged = vcp + (v_source - vcp) * $exp(-t_charge / (r_charge_path * c_source));
    v_shared = v_charged * c_source / (c_source + c_vint_node);
    v_int_end = v_shared * (1.0 - $exp(-t_share / (r_share_path * c_series)));
    v_int_ideal = vcp * c_source / (c_source + c_vint_node);

    if (v_int_end <= vref) expected = -1;
    else begin
      t_total = tref_ns(v_int_end) + afe.t_shift_ns + afe.t_cmp_ns;
      expected = counts_of(t_total);
    end
    t_ideal_ns = (v_int_ideal > vref) ? tref_ns(v_int_ideal) + afe.t_shift_ns + afe.t_cmp_ns : 0.0;
    ideal = counts_of(t_ideal_ns);
  endtask

  // phase edges of the last conversion
  real charge_rise, charge_fall, share_rise, share_fall, rdis_rise, rdis_fall, dis_rise, dis_fall, done_rise;
  int done_pulses = 0;
  int charge_starts = 0;
  always @(posedge ph_charge) begin charge_rise = $realtime; charge_starts++; end
  always @(negedge ph_charge) charge_fall = $realtime;
  always @(posedge ph_share) share_rise = $realtime;
  always @(negedge ph_share) share_fall = $realtime;
  always @(posedge ph_rdis) rdis_rise = $realtime;
  always @(negedge ph_rdis) rdis_fall = $realtime;
  always @(posedge ph_dis) dis_rise = $realtime;
  always @(negedge ph_dis) dis_fall = $realtime;
  always @(posedge done) begin done_rise = $realtime; done_pulses++; end

  function automatic bit near(input real a, input real b);
    return (a - b < 0.01) && (b - a < 0.01);
  endfunction

  // Icarus 13 gives wrong $isunknown results on a concatenation, so bits are tested one by one.
  function automatic int unknown_bits(input logic [19:0] value);
    int bits = 0;
    for (int index = 0; index < 20; index++) begin
      if (value[index] === 1'bx || value[index] === 1'bz) bits++;
    end
    return bits;
  endfunction

  // overlaps, done width and unknown outputs of ps_core, mid-cycle
  int overlaps = 0;
  int long_dones = 0;
  int unknowns = 0;
  logic done_last = 1'b0;
  always @(negedge clk) begin
    if (rst_n) begin
      if ((ph_charge && (ph_share || ph_rdis)) || (ph_share && (ph_rdis || ph_dis)) || (ph_rdis && ph_dis)) overlaps++;
      if (done && done_last) long_dones++;
      unknowns += unknown_bits({ph_charge, ph_share, ph_rdis, ph_dis, tmode_q, atest_en_q, count, done, ovf, err});
    end
    done_last = done;
  end

  // Test pin: atest must carry vint once atest_en_q has been high for the shifter delay, and 0 once it
  // has been low as long. Samples within a shifter delay of a change are skipped, and each sample is
  // taken 0.1 ns after the clock edge, between two of the model's time steps.
  real atest_change = 0.0;
  int atest_wrong = 0;
  int atest_samples = 0;
  real atest_peak = 0.0;
  always @(atest_en_q) atest_change = $realtime;
  always @(negedge clk) begin
    #0.1;
    if ($realtime - atest_change > afe.t_shift_ns + 0.5) begin
      atest_samples++;
      if (atest_en_q === 1'b1 && (atest - afe.v_int > 1.0e-9 || afe.v_int - atest > 1.0e-9)) atest_wrong++;
      if (atest_en_q === 1'b0 && atest != 0.0) atest_wrong++;
    end
    if (atest > atest_peak) atest_peak = atest;
  end

  // waveform trace with +trace, every 100 ns of a traced conversion
  bit tracing = 1'b0;
  always #100 begin
    if (tracing) begin
      $display("trace %8.1f ns  charge %b share %b rdis %b dis %b tmode %b atest_en %b  elec %6.4f ctest %6.4f vint %6.4f atest %6.4f  cmp %b",
               $realtime, ph_charge, ph_share, ph_rdis, ph_dis, tmode_q, atest_en_q, afe.v_elec, afe.v_ctest, afe.v_int, atest, cmp);
    end
  end

  // one conversion
  int expected, ideal;

  task automatic wait_done(output bit seen);
    seen = 1'b0;
    for (int cycle = 0; cycle < TIMEOUT_CYCLES && !seen; cycle++) begin
      @(negedge clk);
      seen = done;
    end
  endtask

  task automatic setup_pins(input real c_ext, input bit test, input bit route_atest);
    pad = c_ext;
    tmode = test;
    atest_en = route_atest;
    repeat (5) @(posedge clk);
  endtask

  task automatic pulse_start(input real offset_ns);
    @(posedge clk);
    #(offset_ns);
    start = 1'b1;
    #(3 * CLK_NS);
    start = 1'b0;
  endtask

  task automatic convert(input string name, input real c_ext, input bit test, input bit route_atest,
                         input real offset_ns, output int got);
    bit seen;
    real v_source;
    setup_pins(c_ext, test, route_atest);
    v_source = test ? afe.v_ctest : afe.v_elec;
    predict(c_ext, test, v_source, expected, ideal);
    atest_wrong = 0;
    atest_samples = 0;
    atest_peak = 0.0;
    pulse_start(offset_ns);
    wait_done(seen);
    got = count;
    check({name, ": done"}, seen);
    if (!seen) return;
    if (expected < 0) check({name, ": err flagged"}, err && !ovf && count == 0);
    else if (expected >= 2046) check({name, ": ovf flagged"}, ovf && !err && count == 11'd2047);
    else begin
      check($sformatf("%s: count %0d against %0d", name, count, expected),
            !err && !ovf && count + 1 >= expected && count <= expected + 1);
    end
    check({name, ": phase lengths"},
          near(charge_fall - charge_rise, 600.0) && near(share_rise - charge_fall, 40.0) &&
          near(share_fall - share_rise, 150.0) && near(rdis_rise - share_fall, 40.0) &&
          near(dis_fall, charge_fall) && near(dis_rise, rdis_fall) && near(done_rise - rdis_fall, 30.0));
    check({name, ": atest"}, atest_wrong == 0 && atest_samples > 80);
  endtask

  // runs
  int got, count70, count72;
  bit seen;
  int dones_before, charges_before;
  string reset_phase[3] = '{"charge", "share", "discharge"};

  // The model computes Vcp in an always @* block, which does not run at time 0, so the supplies
  // and the reference are raised after it.
  initial begin
    #1.0;
    vdda = 3.3;
    vddd = 1.2;
    vref12 = 1.2;
    #2.3 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #10;
    $display("parameters: r_dis %g c_int %g c_vint %g c_pad %g c_test %g c_ctest %g vcp %0.4f vref %0.4f t_shift_ns %0.1f t_cmp_ns %0.1f",
             afe.r_dis, afe.c_int, afe.c_vint, afe.c_pad, afe.c_test, afe.c_ctest,
             afe.vcp_gain * vref12, afe.vcp_gain * vref12 / afe.vcp_vref, afe.t_shift_ns, afe.t_cmp_ns);

    // one discarded conversion, so the electrode starts from a known level
    convert("first", 20.0e-12, 1'b0, 1'b0, 0.0, got);

    // 20 to 72 pF
    for (int c_pf = 20; c_pf <= 72; c_pf++) begin
      tracing = c_pf == 30 && $test$plusargs("trace");
      convert($sformatf("%0d pF", c_pf), c_pf * 1.0e-12, 1'b0, 1'b0, 0.0, got);
      tracing = 1'b0;
      $display("cext_pf = %0d count = %0d expected = %0d ideal = %0d vint_end = %0.5f", c_pf, got, expected, ideal, v_int_end);
      if (c_pf == 70) count70 = got;
      if (c_pf == 72) count72 = got;
    end
    check($sformatf("2 pF step on 70 pF: %0d", count72 - count70), count72 - count70 >= 2);

    // test mode, with and without the test pin
    convert("test mode", 50.0e-12, 1'b1, 1'b0, 0.0, got);
    $display("test mode count = %0d expected = %0d ideal = %0d", got, expected, ideal);
    check("test mode: atest held at 0", atest_peak == 0.0);
    tracing = $test$plusargs("trace");
    convert("test mode with atest", 50.0e-12, 1'b1, 1'b1, 0.0, got);
    tracing = 1'b0;
    check("test mode: atest carries vint", atest_peak > v_int_end * 0.99);
    convert("atest in normal mode", 40.0e-12, 1'b0, 1'b1, 0.0, got);
    check("normal mode: atest carries vint", atest_peak > v_int_end * 0.99);

    // open electrode
    convert("open electrode", 0.0, 1'b0, 1'b0, 0.0, got);
    check("open electrode: err and count 0", err && !ovf && count == 0);

    // Beyond the range. Tref cannot exceed R*Cint*ln(Vcp/Vref), about 980 counts, whatever Cext is,
    // so a 2 nF electrode converts in range and ovf needs a slower discharge (R four times its value).
    convert("2 nF", 2.0e-9, 1'b0, 1'b0, 0.0, got);
    $display("cext_pf = 2000 count = %0d expected = %0d ovf = %b", got, expected, ovf);
    afe.r_dis = 4.0 * afe.r_dis;
    convert("R four times", 70.0e-12, 1'b0, 1'b0, 0.0, got);
    check("slow discharge: ovf and count 2047", ovf && !err && count == 11'd2047);
    afe.r_dis = afe.r_dis / 4.0;
    convert("after ovf", 70.0e-12, 1'b0, 1'b0, 0.0, got);
    check("after ovf: flags clear", !ovf && !err);

    // start at ten phases of the clock
    for (int offset = 0; offset < 10; offset++) begin
      convert($sformatf("start %0d ns after the edge", offset), 47.0e-12, 1'b0, 1'b0, offset, got);
    end

    // start during a conversion
    setup_pins(40.0e-12, 1'b0, 1'b0);
    predict(40.0e-12, 1'b0, afe.v_elec, expected, ideal);
    dones_before = done_pulses;
    charges_before = charge_starts;
    pulse_start(0.0);
    @(posedge ph_share) pulse_start(2.0);
    @(posedge ph_rdis) #1000 pulse_start(4.0);
    wait_done(seen);
    check("start during a conversion: done", seen);
    check($sformatf("start during a conversion: count %0d against %0d", count, expected),
          !err && !ovf && count + 1 >= expected && count <= expected + 1);
    repeat (300) @(posedge clk);
    check("start during a conversion: one conversion", done_pulses == dones_before + 1 && charge_starts == charges_before + 1);

    // reset during each phase
    for (int index = 0; index < 3; index++) begin
      setup_pins(60.0e-12, 1'b0, 1'b0);
      dones_before = done_pulses;
      pulse_start(0.0);
      if (index == 0) @(posedge ph_charge);
      else if (index == 1) @(posedge ph_share);
      else @(posedge ph_rdis);
      #(index == 1 ? 73.3 : 303.3) rst_n = 1'b0;
      #0.1;
      check({"reset during ", reset_phase[index], ": phases safe at once"},
            ph_dis === 1'b1 && ph_charge === 1'b0 && ph_share === 1'b0 && ph_rdis === 1'b0);
      check({"reset during ", reset_phase[index], ": results cleared"},
            done === 1'b0 && ovf === 1'b0 && err === 1'b0 && count === 11'd0);
      #(97.0) rst_n = 1'b1;
      repeat (1000) @(posedge clk);
      check({"reset during ", reset_phase[index], ": no done"}, done_pulses == dones_before && ph_dis && !ph_rdis);
      convert({"after reset during ", reset_phase[index]}, 60.0e-12, 1'b0, 1'b0, 0.0, got);
    end

    // modes changed during a conversion: the conversion keeps the mode it started in
    setup_pins(50.0e-12, 1'b0, 1'b0);
    predict(50.0e-12, 1'b0, afe.v_elec, expected, ideal);
    atest_peak = 0.0;
    pulse_start(0.0);
    @(posedge ph_share) begin tmode = 1'b1; atest_en = 1'b1; end
    wait_done(seen);
    check("modes raised during a conversion: done", seen);
    check($sformatf("modes raised during a conversion: count %0d against %0d", count, expected),
          !err && !ovf && count + 1 >= expected && count <= expected + 1);
    check("modes raised during a conversion: modes held", tmode_q === 1'b0 && atest_en_q === 1'b0 && atest_peak == 0.0);
    repeat (5) @(posedge clk);
    check("modes raised during a conversion: taken when idle", tmode_q === 1'b1 && atest_en_q === 1'b1);

    repeat (5) @(posedge clk);
    predict(50.0e-12, 1'b1, afe.v_ctest, expected, ideal);
    pulse_start(0.0);
    @(posedge ph_rdis) #500 begin tmode = 1'b0; atest_en = 1'b0; end
    wait_done(seen);
    check("modes dropped during a conversion: done", seen);
    check($sformatf("modes dropped during a conversion: count %0d against %0d", count, expected),
          !err && !ovf && count + 1 >= expected && count <= expected + 1);
    check("modes dropped during a conversion: modes held", tmode_q === 1'b1 && atest_en_q === 1'b1);
    repeat (5) @(posedge clk);
    check("modes dropped during a conversion: taken when idle", tmode_q === 1'b0 && atest_en_q === 1'b0);

    // whole run
    check($sformatf("phases never overlap (%0d)", overlaps), overlaps == 0);
    check($sformatf("done lasts one cycle (%0d)", long_dones), long_dones == 0);
    check($sformatf("outputs never unknown (%0d)", unknowns), unknowns == 0);

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  initial begin
    #3.0e6;
    $display("FAIL time-out");
    $display("%0d passed, %0d failed", checks - failures, failures + 1);
    $finish;
  end

endmodule

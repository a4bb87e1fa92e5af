// Real-number model of ps_afe, the analog front end of the pocketsense channel.
// Every node is a capacitor that relaxes exactly towards its target through the resistance of the
// switch that is on, one time step at a time, so each phase follows its RC equation: the electrode
// charges to Vcp, shares its charge with Cint by charge conservation, and Cint discharges through R
// until the comparator sees Vint fall through Vref. The pad port carries the electrode's capacitance
// in farads, since the electrode is what the pad sees, and parameters come from plusargs.

`timescale 1ns / 1ps

module ps_afe (
  input  real  vdda,
  input  real  vssa,
  input  real  vddd,
  input  real  vref12,
  input  real  pad,
  output real  atest,
  input  logic ph_charge,
  input  logic ph_share,
  input  logic ph_rdis,
  input  logic ph_dis,
  input  logic tmode,
  input  logic atest_en,
  output logic cmp
);

  // Defaults are the typical values that the model bench measured on the extracted core. The bench
  // measures each one at its corner and passes them as +name=value (model/bench.py, params.txt).
  real step_ns      = 0.2;     // time step
  real vcp_gain     = 1.6503;  // Vcp / vref12, buffer and string
  real vcp_vref     = 5.0;     // Vcp / Vref, the string's ratio
  real r_dis        = 150.15e3; // whole discharge path, vint to vssa, over the discharge
  real c_int        = 40.09e-12;
  real c_test       = 30.00e-12;
  real c_pad        = 0.472e-12; // pad node: pad cell, switch junctions and wiring, share level to Vcp
  real c_vint       = 0.228e-12; // vint node besides Cint, Vref to the share level
  real c_ctest      = 0.072e-12; // ctest node besides Ctest
  real r_charge     = 172.8;    // charge path at Vcp, the switch and its series resistor
  real r_share      = 77.6;     // share switch at the share level
  real r_test       = 253.2;    // test-mode charge and share switches
  real r_empty      = 362.7;    // dis switch
  real r_electrode  = 500.0;    // series resistance of the electrode
  real t_shift_ns   = 1.16;     // ps_lsup, logic phase to switch gate
  real t_cmp_ns     = 38.85;    // Vref crossing to cmp at the logic, comparator and ps_lsdown

  // node voltages
  real v_elec  = 0.0;
  real v_ctest = 0.0;
  real v_int   = 0.0;
  real vcp, vref;

  // switch gates after the level-up shifters
  logic charge_on = 1'b0, share_on = 1'b0, rdis_on = 1'b0, dis_on = 1'b0;
  logic test_on = 1'b0, atest_on = 1'b0;
  logic cmp_raw;

  initial begin
    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("vcp_gain=%f", vcp_gain));
    void'($value$plusargs("vcp_vref=%f", vcp_vref));
    void'($value$plusargs("r_dis=%f", r_dis));
    void'($value$plusargs("c_int=%f", c_int));
    void'($value$plusargs("c_test=%f", c_test));
    void'($value$plusargs("c_pad=%f", c_pad));
    void'($value$plusargs("c_vint=%f", c_vint));
    void'($value$plusargs("c_ctest=%f", c_ctest));
    void'($value$plusargs("r_charge=%f", r_charge));
    void'($value$plusargs("r_share=%f", r_share));
    void'($value$plusargs("r_test=%f", r_test));
    void'($value$plusargs("r_empty=%f", r_empty));
    void'($value$plusargs("r_electrode=%f", r_electrode));
    void'($value$plusargs("t_shift_ns=%f", t_shift_ns));
    void'($value$plusargs("t_cmp_ns=%f", t_cmp_ns));
  end

  // ps_lsup holds every gate low while vddd is below 0.6 V
  logic logic_up;
  assign logic_up = vddd > 0.6 && vdda > 2.0;

  always @(ph_charge) charge_on <= #(t_shift_ns) ph_charge;
  always @(ph_share)  share_on  <= #(t_shift_ns) ph_share;
  always @(ph_rdis)   rdis_on   <= #(t_shift_ns) ph_rdis;
  always @(ph_dis)    dis_on    <= #(t_shift_ns) ph_dis;
  always @(tmode)     test_on   <= #(t_shift_ns) tmode;
  always @(atest_en)  atest_on  <= #(t_shift_ns) atest_en;

  // buffer and string
  assign vcp  = vcp_gain * (vref12 - vssa);
  assign vref = vcp / vcp_vref;

  // relax v towards target with time constant tau over one step
  function automatic real relax(input real v, input real target, input real tau);
    return target + (v - target) * $exp(-step_ns * 1e-9 / tau);
  endfunction

  // charge, share and discharge, one step at a time
  real c_src, v_src, r_src, v_shared, c_series;
  always #(step_ns) begin
    if (logic_up) begin
      c_src = test_on ? c_test + c_ctest : pad + c_pad;
      r_src = test_on ? r_test : r_charge + r_electrode;
      v_src = test_on ? v_ctest : v_elec;

      // charge: the source capacitor settles to Vcp through the charge path
      if (charge_on) v_src = relax(v_src, vcp, r_src * c_src);

      // share: both capacitors settle to the charge-weighted mean through the share path
      if (share_on) begin
        v_shared = (c_src * v_src + (c_int + c_vint) * v_int) / (c_src + c_int + c_vint);
        c_series = c_src * (c_int + c_vint) / (c_src + c_int + c_vint);
        r_src    = test_on ? r_test : r_share + r_electrode;
        v_src    = relax(v_src, v_shared, r_src * c_series);
        v_int    = relax(v_int, v_shared, r_src * c_series);
      end

      // discharge through R, or emptied through the dis switch
      if (rdis_on) v_int = relax(v_int, 0.0, r_dis * (c_int + c_vint));
      if (dis_on)  v_int = relax(v_int, 0.0, r_empty * (c_int + c_vint));

      if (test_on) v_ctest = v_src;
      else         v_elec  = v_src;
    end
  end

  // comparator, high while Vint is above Vref, and the test pin
  assign cmp_raw = logic_up && v_int > vref;
  initial cmp = 1'b0;
  always @(cmp_raw) cmp <= #(t_cmp_ns) cmp_raw;
  assign atest = atest_on ? v_int : 0.0;

endmodule

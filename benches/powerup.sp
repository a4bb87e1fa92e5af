* powerup: the supplies come up in a given order, every switch gate must stay low

* order 0: vdda ramps with vddd held at 0; 1: both together; 2: vddd first; 3: vdda first.
* Each supply ramps over tramp, and in orders 2 and 3 the second one starts a tramp after the first
* has settled.
.param order=0
.param tramp=10u
.param ta={order==2 ? 2*tramp : 0}
.param td={order==3 ? 2*tramp : 0}
.param vddd_end={order==0 ? 0 : vddd}
.csparam order_cs={order}
.csparam tstep_cs={tramp/1000}
.csparam tstop_cs={(order==2 || order==3) ? 4*tramp : 2*tramp}

* abstol and chgtol are those of conv. The pad cell's clamps otherwise stop the time step when the
* supply monitor lets go.
.option abstol=1e-10 chgtol=1e-13

vdda vdda 0 pulse(0 {vdd} {ta} {tramp} {tramp} 1 2)
vddd vddd 0 pulse(0 {vddd_end} {td} {tramp} {tramp} 1 2)

* phase outputs of the core, held low
xbch in_charge 0 vddd 0 sg13g2_buf_1
xbsh in_share 0 vddd 0 sg13g2_buf_1
xbrd in_rdis 0 vddd 0 sg13g2_buf_1
xbds in_dis 0 vddd 0 sg13g2_buf_1
xbtm in_tmode 0 vddd 0 sg13g2_buf_1
xbat in_atest 0 vddd 0 sg13g2_buf_1

* supply monitor, with its own ammeter, and the shifters
vmon vdda vdda_mon 0
xmon vdda_mon vddd 0 hold ps_supmon
chold hold 0 20f                  $ route to the shifters
xlch vdda vddd 0 hold in_charge ph_charge ps_lsup
xlsh vdda vddd 0 hold in_share ph_share ps_lsup
xlrd vdda vddd 0 hold in_rdis ph_rdis ps_lsup
xlds vdda vddd 0 hold in_dis ph_dis ps_lsup
xltm vdda vddd 0 hold in_tmode tmode ps_lsup
xlat vdda vddd 0 hold in_atest atest_en ps_lsup

* switches as in the channel
xmux vdda 0 tmode atest_en ph_charge ph_share en_charge en_share vcp ctest vint atest ps_testmux
xchg vdda 0 en_charge vcp pad ps_swcharge
xshr vdda 0 en_share pad vint ps_swshare
xdis vdda 0 ph_rdis ph_dis vint rbot ps_swdis
xrdis vint rbot 0 ps_rdis
xcint vint 0 ps_cint
xctest ctest 0 ps_ctest

* vcp follows the vdda ramp to 2.0 V behind the buffer's output resistance
vcp_src vcp_s 0 pulse(0 2.0 {ta} {tramp} {tramp} 1 2)
rcp vcp_s vcp 1k

* pad cell and a 70 pF electrode behind 500 ohm
xpad 0 vddd 0 vdda pad padres sg13g2_IOPadAnalog
rel pad el 500
cel el 0 70p
ratest atest 0 1g

* The pad cell ties the body of its resistors to a global substrate node.
.global sub!
vsub sub! 0 0

.control
set noaskquit
tran $&tstep_cs $&tstop_cs
let gate_max = -1
let failed = 0
foreach node ph_charge ph_share ph_rdis ph_dis tmode atest_en en_charge en_share
  let peak = -1
  meas tran peak max v($node)
  if peak < -0.5
    echo "ERROR: no peak found on $node"
    let failed = failed + 1
  else
    echo "peak on $node: $&peak V"
    let gate_max = max(gate_max, peak)
  end
end

* With both supplies up the monitor must have let go, or the run proves nothing.
let npt = length(v(hold))
let hold_end = v(hold)[npt-1]
let vdda_end = v(vdda)[npt-1]
echo "hold_end_v = $&hold_end"
if order_cs > 0
  if hold_end > vdda_end/2
    echo "ERROR: the supply monitor still holds with both supplies up"
    let failed = failed + 1
  else
    * Half of hold's own peak: with both supplies ramped together at the fast 125 C crossing the
    * monitor lets go with vdda at 1.28 V, before hold reaches half of the final vdda.
    let half = vecmax(v(hold))/2
    let t_release = -1
    meas tran t_release when v(hold)=$&half fall=last
    if t_release > 0
      meas tran release_vdda find v(vdda) at=$&t_release
      meas tran release_vddd find v(vddd) at=$&t_release
      let release_us = t_release*1e6
      echo "release_us = $&release_us"
      echo "release_vdda_v = $&release_vdda"
      echo "release_vddd_v = $&release_vddd"
    end
  end
  let t_settled = tstop_cs*0.9
  meas tran i_mon avg i(vmon) from=$&t_settled to=$&tstop_cs
  let i_mon_ua = i_mon*1e6
  echo "i_mon_ua = $&i_mon_ua"
end
if failed = 0
  echo "gate_max_v = $&gate_max"
end

* gates inside the switch cells, for information
foreach node xdis.gate_rdis xdis.gate_dis xmux.tc xmux.ts
  let peak = -1
  meas tran peak max v($node)
  echo "peak on $node: $&peak V"
end
.endc
.end

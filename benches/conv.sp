* conv: the whole channel converting 70 pF and then 72 pF behind 500 ohm, with ps_core in d_cosim
* The electrode gains 2 pF through a bench switch after the second done. Conversions chain on done,
* and the first conversion at each capacitance is discarded.

.include $ROOT/circuits/ps_afe.sp
.include $ROOT/benches/channel.inc
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ps_core_cosim"]
.param tmode_pin=0
.param atest_pin=0
.param tstop=55u

* The run crosses 5,000 clock edges, so it relaxes reltol to the ngspice default and keeps trtol
* at 7, which XSPICE would otherwise cut to 1. Both halve the time points. The 1 Tohm shunts give
* vint, the R string and ctest a DC path while their switches are still open at the operating point.
* abstol of 100 pA and chgtol of 0.1 fC let the pad cell's clamps through the charge phase at
* 125 C, where ngspice's defaults stall the time step.
.option reltol=1e-3 xtrtol=7 rshunt=1e12 abstol=1e-10 chgtol=1e-13

* electrode on the analog pad
* The pad cell's protection resistor sits on the kit's global substrate node. The 1 Gohm leak of the
* electrode also gives the clamps' node a DC path, without which the operating point fails.
.global sub!
vsub sub! 0 0
xpad 0 vddd 0 vdda padpin padres sg13g2_IOPadAnalog
rleak padpin 0 1g
rser padpin elec 500
cext elec 0 70p
s2p elec top2p step2p 0 swstep
c2p top2p 0 2p
rleak2p top2p 0 1g
.model swstep sw vt=0.6 vh=0.1 ron=1 roff=1e13

ratest atest 0 1meg

* done counter: 2 pF step after the second done, end of the run 20 ns after the fourth
aff1 d_one d_done d_zero d_zero d_q1 d_nq1 dff
aff2 d_q1 d_done d_zero d_zero d_q2 d_nq2 dff
aff3 d_q2 d_done d_zero d_zero d_q3 d_nq3 dff
aff4 d_q3 d_done d_zero d_zero d_q4 d_nq4 dfflate
adacs [d_q2 d_q4] [step2p finished] dacb

* supplies seen by the control block
.csparam vdd_cs={vdd}
.csparam vddd_cs={vddd}
.csparam tstop_cs={tstop}

.control
save v(phc) v(phr) v(done) v(elec) v(padpin) v(xafe.vcp) v(xafe.vref) v(xafe.vint)
+ v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(l_err) v(l_ovf) v(finished) i(vdda) i(vddd)
stop when v(finished) gt 0.6
tran 2n $&tstop_cs 0 5n
let th = vddd_cs / 2

* conversion edges: B is the counted 70 pF one, D the counted 72 pF one
meas tran tdone_a when v(done)=th rise=1
meas tran tc_b when v(phc)=th rise=2
meas tran tcf_b when v(phc)=th fall=2
meas tran tr_b when v(phr)=th rise=2
meas tran tdone_b when v(done)=th rise=2
meas tran tcf_d when v(phc)=th fall=4
meas tran tdone_d when v(done)=th rise=4

* counts held after done
let tb = tdone_b + 5n
let td = tdone_d + 5n
let count_b = 0
let count_d = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
  meas tran vb find v($bit) at=$&tb
  meas tran vd find v($bit) at=$&td
  if vb gt th
    let count_b = count_b + weight
  end
  if vd gt th
    let count_d = count_d + weight
  end
  let weight = weight * 2
end
meas tran err_b find v(l_err) at=$&tb
meas tran ovf_b find v(l_ovf) at=$&tb
meas tran err_d find v(l_err) at=$&td
meas tran ovf_d find v(l_ovf) at=$&td
let flags = (err_b gt th) + (ovf_b gt th) + (err_d gt th) + (ovf_d gt th)

* conversion time and power of the counted 70 pF conversion
let t_conv = (tdone_b - tc_b) * 1e6

* start to done as a host sees it: conversion B starts on the first done, through the same
* synchroniser as the start pin
let t_start_done = (tdone_b - tdone_a) * 1e6
let ptot = -(vdd_cs * i(vdda) + vddd_cs * i(vddd))
meas tran pavg avg ptot from=$&tc_b to=$&tdone_b
let power = pavg * 1e3

* charge residual, and Vref where Vint crosses it against its value when discharge starts
* The crossing is the Vref that sets the count. The comparator's kick at the trip comes later.
let residual = v(xafe.vcp) - v(elec)
meas tran res_b find residual at=$&tcf_b
meas tran res_d find residual at=$&tcf_d
meas tran vref_start find v(xafe.vref) at=$&tr_b
meas tran tx_b when v(xafe.vint)=v(xafe.vref) fall=1 td=$&tr_b
meas tran vref_end find v(xafe.vref) at=$&tx_b
let res_b_mv = res_b * 1e3
let res_d_mv = res_d * 1e3
let vref_settle = abs(vref_start - vref_end) * 1e3
let delta = count_d - count_b

echo "count70 = $&count_b"
echo "count72 = $&count_d"
echo "count_delta = $&delta"
echo "t_conv_us = $&t_conv"
echo "t_start_done_us = $&t_start_done"
echo "power_mw = $&power"
echo "charge_res70_mv = $&res_b_mv"
echo "charge_res72_mv = $&res_d_mv"
echo "vref_settle_mv = $&vref_settle"
echo "flags = $&flags"
.endc
.end

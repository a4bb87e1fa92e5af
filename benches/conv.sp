* conv: the channel converting 70 pF and then 72 pF behind 500 ohm

.include $ROOT/circuits/ps_afe.sp
.include $ROOT/benches/channel.inc
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ps_core_cosim"]
.param tmode_pin=0
.param atest_pin=0
.param tstop=55u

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

* electrode start
* In ngspice the pad cell's dantenna steps its reverse current at about 0.1 V. At the fast 125 C
* crossing the first charge from 0 V stops there, so `make crossings` starts the electrode at 0.2 V
* when hot. The sign-off corners start it at 0 V.
.param v0=0
.ic v(elec)={v0} v(padpin)={v0}

ratest atest 0 1meg

* done counter: the first conversion at each capacitance is discarded, the 2 pF step comes
* after the second done and the run ends 20 ns after the fourth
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

* edges of the counted conversions at 70 and 72 pF
meas tran tdone_first when v(done)=th rise=1
meas tran tcharge_70 when v(phc)=th rise=2
meas tran tcharge_end_70 when v(phc)=th fall=2
meas tran trdis_70 when v(phr)=th rise=2
meas tran tdone_70 when v(done)=th rise=2
meas tran tcharge_end_72 when v(phc)=th fall=4
meas tran tdone_72 when v(done)=th rise=4

* counts held after done
let tread_70 = tdone_70 + 5n
let tread_72 = tdone_72 + 5n
let count_70 = 0
let count_72 = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
  meas tran bit_70 find v($bit) at=$&tread_70
  meas tran bit_72 find v($bit) at=$&tread_72
  if bit_70 gt th
    let count_70 = count_70 + weight
  end
  if bit_72 gt th
    let count_72 = count_72 + weight
  end
  let weight = weight * 2
end
meas tran err_70 find v(l_err) at=$&tread_70
meas tran ovf_70 find v(l_ovf) at=$&tread_70
meas tran err_72 find v(l_err) at=$&tread_72
meas tran ovf_72 find v(l_ovf) at=$&tread_72
let flags = (err_70 gt th) + (ovf_70 gt th) + (err_72 gt th) + (ovf_72 gt th)

* conversion time and power of the counted 70 pF conversion
let t_conv = (tdone_70 - tcharge_70) * 1e6

* start to done as a host sees it: the counted conversion starts on the first done, through the
* same synchroniser as the start pin
let t_start_done = (tdone_70 - tdone_first) * 1e6
let ptot = -(vdd_cs * i(vdda) + vddd_cs * i(vddd))
meas tran pavg avg ptot from=$&tcharge_70 to=$&tdone_70
let power = pavg * 1e3

* charge residual, and Vref where Vint crosses it against its value when discharge starts
* The crossing is the Vref that sets the count. The comparator's kick at the trip comes later.
let residual = v(xafe.vcp) - v(elec)
meas tran res_70 find residual at=$&tcharge_end_70
meas tran res_72 find residual at=$&tcharge_end_72
meas tran vref_start find v(xafe.vref) at=$&trdis_70
meas tran tcross_70 when v(xafe.vint)=v(xafe.vref) fall=1 td=$&trdis_70
meas tran vref_end find v(xafe.vref) at=$&tcross_70
let res_70_mv = res_70 * 1e3
let res_72_mv = res_72 * 1e3
let vref_settle = abs(vref_start - vref_end) * 1e3
let delta = count_72 - count_70

* idle current before the first start, and the time after the supply ramp at which Vcp stays
* within 2 mV of its idle value
meas tran idle_a avg i(vdda) from=2.5u to=2.95u
meas tran vcp_idle find v(xafe.vcp) at=2.95u
let idle_ma = -idle_a * 1e3
let k = 0
let t_ready = 0
while time[k] < 2.95u
  if abs(v(xafe.vcp)[k] - vcp_idle) > 2m
    let t_ready = time[k]
  end
  let k = k + 1
end
let vcp_ready_us = (t_ready - 1u) * 1e6

echo "count70 = $&count_70"
echo "count72 = $&count_72"
echo "count_delta = $&delta"
echo "t_conv_us = $&t_conv"
echo "t_start_done_us = $&t_start_done"
echo "power_mw = $&power"
echo "charge_res70_mv = $&res_70_mv"
echo "charge_res72_mv = $&res_72_mv"
echo "vref_settle_mv = $&vref_settle"
echo "flags = $&flags"
echo "idle_ma = $&idle_ma"
echo "vcp_ready_us = $&vcp_ready_us"
.endc
.end

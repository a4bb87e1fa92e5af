* convert: one electrode of cext behind 500 ohm, the second conversion counted

.include $ROOT/circuits/ps_afe.sp
.include $ROOT/benches/channel.inc
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ps_core_cosim"]
.param tmode_pin=0
.param atest_pin=0
.param cext=70p
.param tstop=30u

* nominal values of the conversion equation
.param r_nom=150k
.param cint_nom=40p
.param ratio_nom=5

* electrode on the analog pad
* The 1 Gohm leak gives the pad cell's clamp node a DC path, without which the operating point fails.
.global sub!
vsub sub! 0 0
xpad 0 vddd 0 vdda padpin padres sg13g2_IOPadAnalog
rleak padpin 0 1g
rser padpin elec 500
celec elec 0 {cext}
ratest atest 0 1meg

* end of the run 20 ns after the second done
aff1 d_one d_done d_zero d_zero d_q1 d_nq1 dff
aff2 d_q1 d_done d_zero d_zero d_q2 d_nq2 dfflate
adacs [d_q2] [finished] dacb

.csparam vdd_cs={vdd}
.csparam vddd_cs={vddd}
.csparam tstop_cs={tstop}
.csparam tclk_cs={tclk}
.csparam cext_cs={cext}
.csparam r_cs={r_nom}
.csparam cint_cs={cint_nom}
.csparam ratio_cs={ratio_nom}

.control
save v(phc) v(phs) v(phd) v(l_phr) v(xafe.hv_rdis) v(cmp_core) v(done) v(xafe.vint) v(xafe.vref)
+ v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(l_err) v(l_ovf) v(finished)
let th = vddd_cs / 2
let thh = vdd_cs / 2

* progress line every 0.5 us of simulated time, until 20 ns after the second done
let tnext = 0.5u
stop when time > $&tnext
stop when v(finished) > 0.6
tran 2n $&tstop_cs 0 5n
let started = 0
let discharges = 0
let in_discharge = 0
let going = 1
while going
  let last = length(time) - 1
  let tnow = time[last]
  let tnow_us = tnow * 1e6
  set phase = "between phases"
  if v(phc)[last] > th
    set phase = charge
    let started = 1
  end
  if v(phs)[last] > th
    set phase = share
  end
  if v(l_phr)[last] > th
    set phase = discharge
    let in_discharge = 1
  else
    if in_discharge
      let discharges = discharges + 1
    end
    let in_discharge = 0
  end
  let conversion = discharges + 1
  if discharges > 1
    let conversion = 2
    set phase = "done"
  end
  if started
    echo "progress: $&tnow_us us simulated, conversion $&conversion of 2, $phase"
  else
    echo "progress: $&tnow_us us simulated, power-up and reset"
  end
  if v(finished)[last] > 0.6
    let going = 0
  end
  if tnow > tstop_cs - 1n
    let going = 0
  end
  if going
    delete all
    let tnext = tnow + 0.5u
    stop when time > $&tnext
    stop when v(finished) > 0.6
    resume
  end
end

* counted conversion
meas tran tcharge when v(phc)=th rise=2
meas tran tstart when v(l_phr)=th rise=2
meas tran tgate when v(xafe.hv_rdis)=thh rise=1 td=$&tstart
meas tran tcross when v(xafe.vint)=v(xafe.vref) fall=1 td=$&tstart
meas tran tstop_core when v(cmp_core)=th fall=1 td=$&tstart
meas tran tdone when v(done)=th rise=2
let tread = tdone + 5n
let count = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
  meas tran level find v($bit) at=$&tread
  if level gt th
    let count = count + weight
  end
  let weight = weight * 2
end
meas tran err_read find v(l_err) at=$&tread
meas tran ovf_read find v(l_ovf) at=$&tread
let err = err_read gt th
let ovf = ovf_read gt th

* nominal equation with this run's comparator and shifter delay
let delay = (tgate - tstart) + (tstop_core - tcross)
let tref = r_cs * cint_cs * ln(ratio_cs * cext_cs / (cext_cs + cint_cs))
let count_eq = (tref + delay) / tclk_cs
let t_conv = (tdone - tcharge) * 1e6
meas tran vshare find v(xafe.vint) at=$&tgate
let tref_us = (tcross - tgate) * 1e6
let cext_pf = cext_cs * 1e12
let delay_ns = delay * 1e9

echo "cext_pf = $&cext_pf"
echo "count = $&count"
echo "count_eq = $&count_eq"
echo "err = $&err"
echo "ovf = $&ovf"
echo "t_conv_us = $&t_conv"
echo "delay_ns = $&delay_ns"
echo "tref_us = $&tref_us"
echo "vshare_v = $&vshare"
.endc
.end

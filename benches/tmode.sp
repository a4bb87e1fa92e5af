* tmode: test-mode conversion on the on-chip 30 pF against the equation

.include $ROOT/circuits/ps_afe.sp
.include $ROOT/benches/channel.inc
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ps_core_cosim"]
.param tmode_pin={vddd}
.param atest_pin=0
.param atest_rload=1g
.param atest_cload=1p
.param tstop=21u
.param vmid=0.8
.param slew=0.1e6
.param vcp_vref=5

* end of the run 20 ns after the second done
aff1 d_one d_done d_zero d_zero d_q1 d_nq1 dff
aff2 d_q1 d_done d_zero d_zero d_q2 d_nq2 dfflate
adacs [d_q2] [finished] dacb

* open pad and test pin, each 1 Gohm and 1 pF to ground unless a tester run gives the pin its load
* The pad cell is left out: on a pad this lightly loaded, its clamp diodes stall the transient in
* the supply ramp, and the bench does not reach the pad in test mode.
rpadopen padpin 0 1g
cpadopen padpin 0 1p
ratestopen atest 0 {atest_rload}
catestopen atest 0 {atest_cload}

* twins: discharge path with the rdis switch on, Cint and Ctest
* R is read from its current at vmid, the capacitors from their current on a ramp of slew V/s.
* The twin switch has its own supply at the corner's vdd.
vtwin vtwin 0 {vdd}
vrt rt 0 dc {vmid}
xswd_twin vtwin 0 vtwin 0 dis_open rb_twin ps_swdis
xrdis_twin rt rb_twin 0 ps_rdis
rdis_open dis_open 0 1t
vci ci 0 pwl(0 {vmid} 1.5u {vmid} 2.5u {vmid+slew*1u})
xcint_twin ci 0 ps_cint
vct ct 0 pwl(0 {vmid} 1.5u {vmid} 2.5u {vmid+slew*1u})
xctest_twin ct 0 ps_ctest

* supplies seen by the control block
.csparam vdd_cs={vdd}
.csparam vddd_cs={vddd}
.csparam tstop_cs={tstop}
.csparam vmid_cs={vmid}
.csparam slew_cs={slew}
.csparam ratio_cs={vcp_vref}

.control
save v(phr) v(l_phr) v(xafe.hv_rdis) v(cmp_core) v(done) v(xafe.vint) v(xafe.vref) v(xafe.vcp) v(xafe.ctest)
+ v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(l_err) v(l_ovf) v(phs) v(finished) i(vrt) i(vci) i(vct) v(atest)

* test-mode conversions, the second counted
* Crossings are searched from its counter start, since vint and vref both start at 0 V in the power-up.
* The delay runs from the counter start to the rdis gate, plus from the Vref crossing to the logic input.
stop when v(finished) gt 0.6
tran 2n $&tstop_cs 0 5n
wrdata tmode_atest.txt v(atest) v(phs) v(l_phr)
let th = vddd_cs / 2
let thh = vdd_cs / 2
meas tran tstart when v(l_phr)=th rise=2
meas tran tgate when v(xafe.hv_rdis)=thh rise=1 td=$&tstart
meas tran tcross when v(xafe.vint)=v(xafe.vref) fall=1 td=$&tstart
meas tran tstop_core when v(cmp_core)=th fall=1 td=$&tstart
meas tran tdone when v(done)=th rise=2
meas tran tshare_end when v(phs)=th fall=2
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
let flags = (err_read gt th) + (ovf_read gt th)

* error terms
meas tran vcp_s find v(xafe.vcp) at=$&tshare_end
meas tran vref_s find v(xafe.vref) at=$&tshare_end
meas tran vint_s find v(xafe.vint) at=$&tshare_end
meas tran vct_s find v(xafe.ctest) at=$&tshare_end
let ratio_pct = (vcp_s / vref_s / ratio_cs - 1) * 100
let share_mv = (vct_s - vint_s) * 1e3
let delay = (tgate - tstart) + (tstop_core - tcross)

* element values
meas tran i_r find i(vrt) at=$&tread
meas tran i_ci avg i(vci) from=1.7u to=2.4u
meas tran i_ct avg i(vct) from=1.7u to=2.4u
let r_path = vmid_cs / abs(i_r)
let cint = abs(i_ci) / slew_cs
let ctest = abs(i_ct) / slew_cs

* equation
let tref = r_path * cint * ln(ratio_cs * ctest / (ctest + cint))
let count_eq = (tref + delay) / 10e-9
let err = abs(count - count_eq) / count_eq * 100

let r_kohm = r_path / 1e3
let cint_pf = cint * 1e12
let ctest_pf = ctest * 1e12
let delay_ns = delay * 1e9
echo "count = $&count"
echo "count_eq = $&count_eq"
echo "r_kohm = $&r_kohm"
echo "cint_pf = $&cint_pf"
echo "ctest_pf = $&ctest_pf"
echo "delay_ns = $&delay_ns"
echo "ratio_err_pct = $&ratio_pct"
echo "share_err_mv = $&share_mv"
echo "flags = $&flags"
echo "err_pct = $&err"
.endc
.end

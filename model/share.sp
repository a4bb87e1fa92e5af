* model share: ps_afe charging, sharing and discharging the electrode behind 500 ohm, phases from PWL sources

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/ps_afe.sp

* electrode and end of the run, set by the bench script
.param cext=30p
.param tstop=12u

* phase edges in the sequencer's timing, charge from 3 us
* The edges are the 50 ps of the channel's bridges. With 200 ps edges the charge edge stalled the
* time step at 70 pF and 125 C (ss_hot), on the pad cell's clamps.
.param tc=3u
.param ts={tc+640n}
.param tr={tc+830n}
.param te=50p

* The 1 Tohm shunts give vint, the R string and ctest a DC path while their switches are still open
* at the operating point. reltol, abstol and chgtol are those of conv, which let the pad cell's clamps
* through the charge edge at 125 C. At tt, reltol 1e-3 moves Tref by 0.01 % against 1e-4.
.option rshunt=1e12 reltol=1e-3 abstol=1e-10 chgtol=1e-13

* supplies and 1.2 V reference, ramped up in 1 us as in the channel benches
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vref vrefsrc 0 pwl(0 0 1u 1.2)
rref vrefsrc vref12 1k

* phases at vddd through 50 ohm into kit buffers
vphc phc_src 0 pwl(0 0 {tc} 0 {tc+te} {vddd} {tc+600n} {vddd} {tc+600n+te} 0)
vphd phd_src 0 pwl(0 0 {tc} 0 {tc+te} {vddd} {tc+600n} {vddd} {tc+600n+te} 0)
vphs phs_src 0 pwl(0 0 {ts} 0 {ts+te} {vddd} {ts+150n} {vddd} {ts+150n+te} 0)
vphr phr_src 0 pwl(0 0 {tr} 0 {tr+te} {vddd})
rphc phc_src l_phc 50
rphd phd_src l_phd 50
rphs phs_src l_phs 50
rphr phr_src l_phr 50
xbphc phc l_phc vddd 0 sg13g2_buf_1
xbphs phs l_phs vddd 0 sg13g2_buf_1
xbphr phr l_phr vddd 0 sg13g2_buf_1
xbphd phd l_phd vddd 0 sg13g2_buf_1
xbtmq tmq 0 vddd 0 sg13g2_buf_1
xbatq atq 0 vddd 0 sg13g2_buf_1
xbcmp cmp_core cmp vddd 0 sg13g2_buf_1

* electrode on the analog pad
* The pad cell's protection resistor sits on the kit's global substrate node. The 1 Gohm leak of the
* electrode also gives the clamps' node a DC path, without which the operating point fails.
.global sub!
vsub sub! 0 0
xpad 0 vddd 0 vdda padpin padres sg13g2_IOPadAnalog
rleak padpin 0 1g
rser padpin elec 500
cext elec 0 {cext}

* electrode start, set by the bench script
* In ngspice the pad cell's dantenna steps its reverse current at about 0.1 V, and a charge from 0 V
* at 125 C stops or crawls there, so the script starts the electrode at 0.2 V when hot. At -40 C a
* start at 0.2 V stalls instead as the supplies ramp. The charge phase ends at vcp either way.
.param v0=0
.ic v(elec)={v0} v(padpin)={v0}
ratest atest 0 1meg

xafe vdda 0 vddd vref12 padpin atest phc phs phr phd tmq atq cmp ps_afe

.csparam vdd_cs={vdd}
.csparam tstop_cs={tstop}
.csparam tr_cs={tr}
.csparam ts_cs={ts}
.csparam tc_cs={tc}

.control
set noaskquit
save v(xafe.vint) v(xafe.vref) v(xafe.vcp) v(padpin) v(elec) v(xafe.hv_rdis) v(xafe.hv_share) v(cmp_core)
tran 1n $&tstop_cs 0 5n
wrdata share_wave.txt v(xafe.vint) v(xafe.vref) v(xafe.vcp) v(padpin) v(elec) v(xafe.hv_rdis)

* Tref from the rdis gate to the crossing, each found on the vectors before it is measured
let ha = vdd_cs/2
let t_gate = vecmin(time + 1*(time lt tr_cs) + 1*(v(xafe.hv_rdis) lt ha))
let t_cross = vecmin(time + 1*(time lt tr_cs) + 1*(v(xafe.vint) gt v(xafe.vref)))
if t_gate < 1 & t_cross < 1
  meas tran tgate when v(xafe.hv_rdis)=$&ha rise=1 td=$&tr_cs
  meas tran tcross when v(xafe.vint)=v(xafe.vref) fall=1 td=$&tgate
  let tref_us = (tcross - tgate)*1e6
  echo "tref_transistor_us = $&tref_us"
else
  echo "ERROR: rdis gate or crossing not found"
end

* levels at the end of charge and of share
let t_charge_end = tc_cs + 595n
let t_share_end = ts_cs + 170n
meas tran vcp_charge find v(xafe.vcp) at=$&t_charge_end
meas tran vpad_charge find v(padpin) at=$&t_charge_end
meas tran vint_share find v(xafe.vint) at=$&t_share_end
meas tran vref_share find v(xafe.vref) at=$&t_share_end
echo "vcp_charge_v = $&vcp_charge"
echo "vpad_charge_v = $&vpad_charge"
echo "vshare_transistor_v = $&vint_share"
echo "vref_share_v = $&vref_share"
.endc
.end

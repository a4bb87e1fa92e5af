* trip: one test-mode conversion on the unloaded test pin, written out for the datasheet's trip plot

.include $ROOT/circuits/ps_afe.sp
.include $ROOT/benches/channel.inc
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ps_core_cosim"]
.param tmode_pin={vddd}
.param atest_pin=0

* settings of the tmode bench, so that both runs integrate alike
.option reltol=1e-3 xtrtol=7 rshunt=1e12 abstol=1e-10 chgtol=1e-13

* open pad and test pin, each 1 Gohm and 1 pF to ground
rpadopen padpin 0 1g
cpadopen padpin 0 1p
ratestopen atest 0 1g
catestopen atest 0 1p

.csparam vdd_cs={vdd}
.csparam vddd_cs={vddd}

.control
save v(xafe.vint) v(xafe.vref) v(xafe.cmp_hv) v(cmp_core) v(l_phr) v(done)
stop when v(done) gt 0.6
tran 2n 12u 0 5n
wrdata trip.txt v(xafe.vint) v(xafe.vref) v(xafe.cmp_hv) v(cmp_core) v(l_phr)

let th = vddd_cs / 2
let thh = vdd_cs / 2
meas tran tstart when v(l_phr)=th rise=1
meas tran tcross when v(xafe.vint)=v(xafe.vref) fall=1 td=$&tstart
meas tran tcmp when v(xafe.cmp_hv)=thh fall=1 td=$&tstart
meas tran tcore when v(cmp_core)=th fall=1 td=$&tstart
meas tran vref_v find v(xafe.vref) at=$&tcross
let tref_us = (tcross - tstart) * 1e6
let comp_ns = (tcmp - tcross) * 1e9
let core_ns = (tcore - tcross) * 1e9
echo "tref_us = $&tref_us"
echo "vref_v = $&vref_v"
echo "comp_ns = $&comp_ns"
echo "core_ns = $&core_ns"
.endc
.end

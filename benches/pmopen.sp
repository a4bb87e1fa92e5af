* pmopen: buffer loop gain with the charge switch held open, the buffer's state while it sets Vref

.param ac_v=1 ac_i=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref12 ref_src 0 1.2
rref ref_src vref12 1k

xbias vdda 0 ibota ibcomp ps_bias
xdcomp ibcomp ibcomp 0 0 sg13_hv_nmos w=2u l=2u
xota vdda 0 vref12 inn ibota vcp ps_ota
xdiv vcp fb vref 0 ps_refdiv

* probe between the fb tap and the OTA gate
vprobe inn fb dc 0 ac {ac_v}
iprobe 0 fb dc 0 ac {ac_i}

* charge phase held low by the logic
vph ph_src 0 0
rph ph_src ph_a 50
xbph ph ph_a vddd 0 sg13g2_buf_1
* With both supplies up the supply monitor holds hold low, and a DC source stands in for it so that
* the operating point does not have to resolve its latch.
vhold hold 0 0
xls vdda vddd 0 hold ph en ps_lsup

* open charge switch, pad cell and electrode
xsw vdda 0 en vcp pad ps_swcharge
xpad 0 vddd 0 vdda pad padres sg13g2_IOPadAnalog
rleak pad 0 1g
relec pad elec 500
celec elec 0 70p

* The pad cell ties the body of its resistors to a global substrate node.
.global sub!
vsub sub! 0 0

* comparator gate on vref
ccomp vref 0 0.2p

.control
op
let vcp_v = v(vcp)
let en_v = v(en)
echo "vcp_v = $&vcp_v"
echo "en_v = $&en_v"
save vcp fb inn i(vprobe)

* voltage injection
ac dec 40 1k 10g
let tv = -v(fb)/v(inn)
set vplot = $curplot

* current injection
alterparam ac_v=0
alterparam ac_i=1
reset
ac dec 40 1k 10g
let ti = -(1 + i(vprobe))/i(vprobe)
let tv = {$vplot}.tv
let loop = (tv*ti - 1)/(2 + tv + ti)
let loopmag = mag(loop)
let loopph = 180/pi*cph(loop)

* A failed measure keeps its old value, so both start out of range.
let ugf = -1
let phase = 0
meas ac ugf when loopmag=1 fall=1
meas ac phase find loopph at=ugf
let pm = 180 + phase
let ugf_mhz = ugf/1e6
if ugf < 0
  let pm = -1
end
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
.endc
.end

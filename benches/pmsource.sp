* pmsource: buffer loop gain while it sources a DC current through the closed charge switch

.param cext=72p rser=0 iload=0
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

* charge phase held high by the logic
vph ph_src 0 {vddd}
rph ph_src ph_a 50
xbph ph ph_a vddd 0 sg13g2_buf_1
* With both supplies up the supply monitor holds hold low, and a DC source stands in for it so that
* the operating point does not have to resolve its latch.
vhold hold 0 0
xls vdda vddd 0 hold ph en ps_lsup

* closed charge switch, pad cell and electrode
* The current is drawn at the electrode, so it crosses the switch and rser as it does while charging.
xsw vdda 0 en vcp pad ps_swcharge
xpad 0 vddd 0 vdda pad padres sg13g2_IOPadAnalog
cw_vcp vcp 0 60f
cw_pad pad 0 80f
relec pad elec {max(rser, 1m)}
celec elec 0 {cext}
iload elec 0 {iload}

* The pad cell ties the body of its resistors to a global substrate node.
.global sub!
vsub sub! 0 0

* comparator gate on vref
ccomp vref 0 0.2p

.control
op
let vcp_v = v(vcp)
let pad_v = v(pad)
let elec_v = v(elec)
let en_v = v(en)
echo "vcp_v = $&vcp_v"
echo "pad_v = $&pad_v"
echo "elec_v = $&elec_v"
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

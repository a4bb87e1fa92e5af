* pm: buffer loop gain by Tian's double injection at the fb tap

.param cload=2p rser=0 iload=0
.param ac_v=1 ac_i=0
* Electrode part of cload, behind rser. At 2p all of cload is the pad node.
.param celec={max(cload-2p, 1f)}
.param relec={max(rser, 1m)}

vdda vdda 0 {vdd}
vref12 ref_src 0 1.2
rref ref_src vref12 1k

xbias vdda 0 ibota ibcomp ps_bias
xdcomp ibcomp ibcomp 0 0 sg13_hv_nmos w=2u l=2u
xota vdda 0 vref12 inn ibota vcp ps_ota
xdiv vcp fb vref 0 ps_refdiv

* probe between the fb tap and the OTA gate
vprobe inn fb dc 0 ac {ac_v}
iprobe 0 fb dc 0 ac {ac_i}

* pad, switch and wire on vcp, electrode behind rser
cpad vcp 0 2p
relec vcp elec {relec}
celec elec 0 {celec}

* comparator gate on vref
ccomp vref 0 0.2p

* DC current sourced into the electrode
iload vcp 0 {iload}

.control
op
let vcp_v = v(vcp)
let fb_v = v(fb)
let vref_v = v(vref)
echo "vcp_v = $&vcp_v"
echo "fb_v = $&fb_v"
echo "vref_v = $&vref_v"
save vcp fb inn vref i(vprobe)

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
let gain_db = db(loopmag[0])
if ugf < 0
  let pm = -1
end
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
.endc
.end

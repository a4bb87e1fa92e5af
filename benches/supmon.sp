* supmon: ps_supmon release and hold levels on slow supply ramps, and its current

* Each ramp takes 1 ms up and 1 ms down, so the monitor's slowest node (about 0.3 us) adds under 2 mV.
.param tramp=1m

* vddd up and down with vdda up
vdda1 vdda1 0 {vdd}
vddd1 vddd1 0 pwl(0 0 {tramp} {vddd} {2*tramp} 0)
xmon1 vdda1 vddd1 0 hold1 ps_supmon
chold1 hold1 0 200f
bhd1 hd1 0 v = v(hold1) - 0.5*v(vdda1)

* vdda up and down with vddd up
vdda2 vdda2 0 pwl(0 0 {tramp} {vdd} {2*tramp} 0)
vddd2 vddd2 0 {vddd}
xmon2 vdda2 vddd2 0 hold2 ps_supmon
chold2 hold2 0 200f
bhd2 hd2 0 v = v(hold2) - 0.5*v(vdda2)

* both supplies up, with an ammeter
vdda3 vdda3 0 {vdd}
vddd3 vddd3 0 {vddd}
vmeter vdda3 vdda3_mon 0
xmon3 vdda3_mon vddd3 0 hold3 ps_supmon
chold3 hold3 0 200f

.csparam tramp_cs={tramp}

.control
set noaskquit
save v(hd1) v(hd2) v(vddd1) v(vdda2) v(hold3) i(vmeter)
let tstop = 2*tramp_cs
tran 1u $&tstop
let failed = 0

* the monitor must hold, let go and hold again on each ramp
let tstart = tramp_cs/4
let t_dr = -1
let t_df = -1
let t_ar = -1
let t_af = -1
meas tran t_dr when v(hd1)=0 fall=1 td=$&tstart
meas tran t_df when v(hd1)=0 rise=1 td=$&tramp_cs
meas tran t_ar when v(hd2)=0 fall=1 td=$&tstart
meas tran t_af when v(hd2)=0 rise=1 td=$&tramp_cs
foreach t t_dr t_df t_ar t_af
  if $t < 0
    echo "ERROR: the monitor missed a transition ($t)"
    let failed = failed + 1
  end
end

let npt = length(v(hold3))
if v(hold3)[npt-1] > 0.1
  echo "ERROR: the monitor holds with both supplies up"
  let failed = failed + 1
end

if failed = 0
  meas tran vddd_release find v(vddd1) at=$&t_dr
  meas tran vddd_hold find v(vddd1) at=$&t_df
  meas tran vdda_release find v(vdda2) at=$&t_ar
  meas tran vdda_hold find v(vdda2) at=$&t_af
  let tend = tstop - 0.1*tramp_cs
  meas tran i_vdda avg i(vmeter) from=$&tend to=$&tstop
  let vddd_hyst = (vddd_release - vddd_hold)*1e3
  let vdda_hyst = (vdda_release - vdda_hold)*1e3
  let current = i_vdda*1e6
  echo "vddd_release_v = $&vddd_release"
  echo "vddd_hold_v = $&vddd_hold"
  echo "vddd_hyst_mv = $&vddd_hyst"
  echo "vdda_release_v = $&vdda_release"
  echo "vdda_hold_v = $&vdda_hold"
  echo "vdda_hyst_mv = $&vdda_hyst"
  echo "current_ua = $&current"
end
.endc
.end

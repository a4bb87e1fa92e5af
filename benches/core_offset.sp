* core_offset: input offset of the drawn comparator under mismatch

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias, with ibota near the 1 V of the OTA's receiving diode
xbias vdda 0 ibota ibcomp ps_bias
rdota ibota 0 100k

* Vref from the 1.2 V reference: 0.4 V behind 20 kohm, like the string tap
vref12 ref12 0 1.2
rref12 ref12 ref12r 1k
rtop ref12r vref 59k
rbot vref 0 30k

* inp swept through Vref
vsweep vint 0 0.4

* comparator, loaded by the shifter
xcmp vdda 0 vint vref ibcomp cmp_hv ps_comp
xlsdn vdda vddd 0 cmp_hv cmp ps_lsdown

.control
save v(vint) v(vref) v(cmp_hv) v(vdda)
dc vsweep 0.37 0.43 20u

* The output must cross inside the sweep, else the sample is printed far off.
let half = v(vdda)[0]/2
let vos = 1e3
let low_start = v(cmp_hv)[0]
let high_end = v(cmp_hv)[length(v(cmp_hv))-1]
if low_start < half & high_end > half
  meas dc vtrip when v(cmp_hv)=$&half rise=1
  let vos = (vtrip - v(vref)[0])*1e3
end
echo "vos_mv = $&vos"
.endc
.end

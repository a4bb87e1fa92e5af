* charge: buffer, string, charge switch and pad cell into 70 pF behind rser

* rser is the electrode's series resistance, v0 the electrode's start level
.param rser=500 v0=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref12 ref_src 0 1.2
rref ref_src vref12 1k

* buffer, with its own supply ammeter
xbias vdda 0 ibota ibcomp ps_bias
xdcomp ibcomp ibcomp 0 0 sg13_hv_nmos w=2u l=2u
vsup_ota vdda vdda_ota 0
xota vdda_ota 0 vref12 fb ibota ota_out ps_ota
vout ota_out vcp 0
xdiv vcp fb vref 0 ps_refdiv
ccomp vref 0 0.2p

* charge phase from the logic, asserted at 1 us for 3 us
vph ph_src 0 pulse(0 {vddd} 1u 200p 200p 3u 10u)
rph ph_src ph_a 50
xbph ph ph_a vddd 0 sg13g2_buf_1
xmon vdda vddd 0 hold ps_supmon
xls vdda vddd 0 hold ph en ps_lsup

* charge switch, pad cell and electrode from v0
xsw vdda 0 en vcp pad ps_swcharge
xpad 0 vddd 0 vdda pad padres sg13g2_IOPadAnalog
relec pad elec {max(rser, 1m)}
celec elec 0 70p
.ic v(elec)={v0} v(pad)={v0}

* The pad cell ties the body of its resistors to a global substrate node.
.global sub!
vsub sub! 0 0

.control
* The push and pull devices are xpush and xncr of ps_ota, on the output node. PSP gives ids
* positive for both as they source into and sink from the output, and it equals each device's drain
* current (checked at tt against 0 V sources in series with both drains). A name that the buffer
* lacks is an ngspice error at the let below, and no waveform file is written.
save vcp elec en i(vout) i(vsup_ota) @n.xota.xpush.nsg13_hv_pmos[ids] @n.xota.xncr.nsg13_hv_nmos[ids]
tran 0.5n 3.95u

* waveforms for benches/charge_transient.py
let push = @n.xota.xpush.nsg13_hv_pmos[ids]
let pull = @n.xota.xncr.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata charge_waves.txt v(vcp) v(en) i(vout) push pull

* Failed measures keep their old values, so each starts out of range.
let iq = -1
let vset = -1
let v600 = -1
let ipk = -1
let vpk = 10
meas tran iq avg i(vsup_ota) from=0.5u to=0.95u
meas tran vset find v(vcp) at=3.9u
meas tran v600 find v(elec) at=1.6u
meas tran ipk max i(vout) from=1u to=2u
meas tran vpk max v(vcp) from=1u to=3.9u
let iq_ota_ma = iq*1e3
let i_peak_ma = ipk*1e3
let over_mv = (vpk - vset)*1e3
let err_mv = abs(v600 - vset)*1e3
if vset < 1
  let err_mv = 1e3
end
if v600 < 0
  let err_mv = 1e3
end
echo "iq_ota_ma = $&iq_ota_ma"
echo "vcp_v = $&vset"
echo "i_peak_ma = $&i_peak_ma"
echo "err_mv = $&err_mv"
echo "over_mv = $&over_mv"
.endc
.end

* core_cdelay: comparator delay on the drawn core, from share through the R*Cint discharge

* supplies
vdda vdda 0 {vdd}
vsense vdda vdda_comp 0
vddd vddd 0 {vddd}

* bias, with ibota near the 1 V of the OTA's receiving diode
xbias vdda 0 ibota ibcomp ps_bias
rdota ibota 0 100k

* Vref from the 1.2 V reference: 0.4 V behind 20 kohm, like the string tap
vref12 ref12 0 1.2
rref12 ref12 ref12r 1k
rtop ref12r vref 59k
rbot vref 0 30k

* electrode: 70 pF behind 500 ohm, charged to Vcp
cext elec 0 70p
rext elec pad 500
.ic v(elec)=2.0

* switch enables at vdda, as the level-up shifters give them
* Cint is emptied until 100 ns, shared for 150 ns from 140 ns, and discharged
* through R from 330 ns, with the channel's 40 ns gaps between phases.
vdis dis_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vshare share_src 0 pwl(0 0 140n 0 141n {vdd} 290n {vdd} 291n 0)
vrdis rdis_src 0 pwl(0 0 330n 0 331n {vdd})
rdis_en dis_src en_dis 1k
rshare_en share_src en_share 1k
rrdis_en rdis_src en_rdis 1k

* share, Cint and discharge
xshare vdda 0 en_share pad vint ps_swshare
xcint vint 0 ps_cint
xswdis vdda 0 en_rdis en_dis vint rbot ps_swdis
xrdis vint rbot 0 ps_rdis

* comparator, shifter and core cells
xcmp vdda_comp 0 vint vref ibcomp cmp_hv ps_comp
xlsdn vdda vddd 0 cmp_hv cmp ps_lsdown
xcore core cmp vddd 0 sg13g2_buf_1
xnext next core vddd 0 sg13g2_buf_1

* wire loads between the blocks, as in ps_afe
cw_pad pad 0 80f
cw_vint vint 0 50f
cw_vref vref 0 30f
cw_rbot rbot 0 5f
cw_ibcomp ibcomp 0 20f
cw_enshare en_share 0 15f
cw_hvrdis en_rdis 0 20f
cw_hvdis en_dis 0 20f
cw_cmphv cmp_hv 0 10f
cw_cmp cmp 0 20f

.control
save v(vint) v(vref) v(pad) v(core) v(cmp_hv) v(cmp) v(vdda) v(vddd) i(vsense)
tran 1n 14u 0 2n

* Every event is found on the vectors first, so a measure never runs on a
* waveform where it would fail and keep a stale value. The core input must
* have gone high in share, and both falls are searched after discharge starts.
let tdis = 331e-9
let half = v(vddd)[0]/2
let late = 1*(time lt tdis)
let tup_est = vecmin(time + 1*(v(core) lt half))
let tcross_est = vecmin(time + 1*(v(vint) gt v(vref)) + late)
let tout_est = vecmin(time + 1*(v(core) gt half) + late)
let delay = 1e4
if tup_est < tdis & tcross_est < 1 & tout_est < 1 & tout_est > tcross_est
  meas tran tcross when v(vint)=v(vref) fall=1 td=331n
  meas tran tout when v(core)=$&half fall=1 td=331n
  let delay = (tout - tcross)*1e9
end
echo "delay_ns = $&delay"

* shared level on Cint, just before discharge
meas tran vshared find v(vint) at=320n
echo "vshare_v = $&vshared"

* comparator supply current while Vint is above Vref
meas tran icomp avg i(vsense) from=1u to=2u
let icomp_ua = icomp*1e6
echo "icomp_ua = $&icomp_ua"
.endc
.end

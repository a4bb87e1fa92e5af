* switches: on-resistance, added capacitance, dis residual and shifter delay

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* static controls from shifters
xbhi in_hi vddd vddd 0 sg13g2_buf_1
xbho in_lo 0 vddd 0 sg13g2_buf_1
xmon vdda vddd 0 hold ps_supmon
xlhi vdda vddd 0 hold in_hi hi ps_lsup
xllo vdda vddd 0 hold in_lo lo ps_lsup

* Ron: each switch carries 10 mV centred on the swept level vsw
vsw sw 0 dc 1
vcen swp sw 5m

vcd1 swp chg_b 10m
xchg vdda 0 hi swp chg_b ps_swcharge

vsd1 swp shr_b 10m
xshr vdda 0 hi swp shr_b ps_swshare

* test charge switch on (tmode and ph_charge)
vtd1 swp tc_b 10m
vtv1 tc_vint 0 dc 1
xtmc vdda 0 hi lo hi lo tc_enc tc_ens swp tc_b tc_vint tc_atest ps_testmux
rtc_atest tc_atest 0 1g

* test share switch on (tmode and ph_share)
vtd2 swp ts_b 10m
vtv2 ts_vcp 0 dc 2
xtms vdda 0 hi lo lo hi ts_enc ts_ens ts_vcp swp ts_b ts_atest ps_testmux
rts_atest ts_atest 0 1g

* rdis switch at the bottom of R, and R itself at 1 V
vrd rdis_bot 0 dc 10m
xdsr vdda 0 hi lo rdis_vint rdis_bot ps_swdis
vrv rdis_vint 0 dc 0
vrr r_top 0 dc 1
xrr r_top r_bot 0 ps_rdis
vrm r_bot 0 dc 0

* ctest node, test switches off in test mode
vcct ct_node 0 dc 1 ac 1
vcct_vcp ct_vcp 0 dc 2
vcct_vint ct_vint 0 dc 1
xctm vdda 0 hi lo lo lo ct_enc ct_ens ct_vcp ct_node ct_vint ct_atest ps_testmux
rct_atest ct_atest 0 1g

* vint node, every switch off
vcvi vi_node 0 dc 1 ac 1
vcvi_pad vi_pad 0 dc 1
vcvi_rbot vi_rbot 0 dc 0
vcvi_vcp vi_vcp 0 dc 2
xvsh vdda 0 lo vi_pad vi_node ps_swshare
xvds vdda 0 lo lo vi_node vi_rbot ps_swdis
xvtm vdda 0 lo lo lo lo vi_enc vi_ens vi_vcp vi_ctest vi_node vi_atest ps_testmux
xvct vi_ctest 0 ps_ctest
rvi_atest vi_atest 0 1g

* pad node, both switches off
vcpd pd_node 0 dc 1 ac 1
vcpd_vcp pd_vcp 0 dc 2
vcpd_vint pd_vint 0 dc 1
xpch vdda 0 lo pd_vcp pd_node ps_swcharge
xpsh vdda 0 lo pd_node pd_vint ps_swshare

* dis: Cint from 2.0 V, with R attached and rdis open
vdis_clk dis_src 0 pulse(0 {vddd} 50n 200p 200p 2u 4u)
rdis_clk dis_src dis_a 50
xbdis dis_in dis_a vddd 0 sg13g2_buf_1
xldis vdda vddd 0 hold dis_in en_dis ps_lsup
xsdis vdda 0 lo en_dis dis_vint dis_rbot ps_swdis
xcdis dis_vint 0 ps_cint
xrdis dis_vint dis_rbot 0 ps_rdis
.ic v(dis_vint)=2.0

* shifter edges into a charge switch
vls_clk ls_src 0 pulse(0 {vddd} 100n 200p 200p 200n 400n)
rls_clk ls_src ls_a 50
xbls ls_in ls_a vddd 0 sg13g2_buf_1
xls vdda vddd 0 hold ls_in ls_out ps_lsup
xlsl vdda 0 ls_out ls_vcp ls_pad ps_swcharge
vls_vcp ls_vcp 0 dc 2
cls_pad ls_pad 0 1p

.control
set noaskquit
* Ron over 0 to 2.0 V
dc vsw 0 2.0 0.05
let vh = v(vdda)[0]
if v(hi)[0] < 0.99*vh
  echo "ERROR: static shifter output high at $&v(hi)[0] V"
end
if v(lo)[0] > 0.01*vh
  echo "ERROR: static shifter output low at $&v(lo)[0] V"
end
let r_chg = 10m/abs(i(vcd1))
let r_shr = 10m/abs(i(vsd1))
let r_tc = 10m/abs(i(vtd1))
let r_ts = 10m/abs(i(vtd2))
let npt = length(r_chg)
let ron_charge = r_chg[npt-1]
let ron_share_max = vecmax(r_shr)
let ron_test_max = max(vecmax(r_tc), vecmax(r_ts))
let ron_rdis = 10m/abs(i(vrd)[0])
let r_rdis = 1/abs(i(vrm)[0])
let r_rdis_k = r_rdis/1000
let ron_rdis_pct = 100*ron_rdis/r_rdis
echo "ron_charge_ohm = $&ron_charge"
echo "ron_share_max_ohm = $&ron_share_max"
echo "ron_rdis_pct = $&ron_rdis_pct"
echo "ron_test_max_ohm = $&ron_test_max"
echo "r_rdis_kohm = $&r_rdis_k"

* added capacitance at 1 MHz
ac lin 1 1meg 1meg
let c_ctest = abs(imag(i(vcct)))/(2*pi*1e6)*1e15
let c_vint = abs(imag(i(vcvi)))/(2*pi*1e6)*1e15
let c_pad = abs(imag(i(vcpd)))/(2*pi*1e6)*1e15
echo "c_ctest_ff = $&c_ctest"
echo "c_vint_ff = $&c_vint"
echo "c_pad_ff = $&c_pad"

* dis residual and shifter edges
tran 0.05n 800n
let vd = v(vddd)[0]
let vh = v(vdda)[0]
let ha = vh/2
let hd = vd/2
let t_dis = -1
meas tran t_dis when v(dis_in)=$&hd rise=1
if t_dis < 0
  echo "ERROR: dis edge not found"
else
  let t_end = t_dis + 600n
  let dis_res = -1
  meas tran dis_res find v(dis_vint) at=$&t_end
  if dis_res = -1
    echo "ERROR: dis residual not found"
  else
    let dis_start = v(dis_vint)[0]
    let dis_res_mv = abs(dis_res)*1000
    echo "dis_start_v = $&dis_start"
    echo "dis_residual_mv = $&dis_res_mv"
  end
end

let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(ls_in) val=$&hd rise=1 targ v(ls_out) val=$&ha rise=1
meas tran t_fall trig v(ls_in) val=$&hd fall=1 targ v(ls_out) val=$&ha fall=1
if t_rise < 0 | t_fall < 0
  echo "ERROR: shifter edge not found"
else
  let rise_ns = t_rise*1e9
  let fall_ns = t_fall*1e9
  let skew_ns = abs(rise_ns - fall_ns)
  echo "lsup_rise_ns = $&rise_ns"
  echo "lsup_fall_ns = $&fall_ns"
  echo "lsup_skew_ns = $&skew_ns"
end
.endc
.end

* model blocks, DC: discharge path and switch resistances over the signal range

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* static controls from shifters
xbhi in_hi vddd vddd 0 sg13g2_buf_1
xbho in_lo 0 vddd 0 sg13g2_buf_1
xmon vdda vddd 0 hold ps_supmon
xlhi vdda vddd 0 hold in_hi hi ps_lsup
xllo vdda vddd 0 hold in_lo lo ps_lsup

* swept level
vsw sw 0 dc 1
vcen swp sw 5m

* discharge path from vint to vssa: ps_rdis, then the rdis switch
vrp sw r_top 0
xswd vdda 0 hi lo r_top r_bot ps_swdis
xrdis r_top r_bot 0 ps_rdis

* charge and share switches, 10 mV across each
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

* dis switch with 10 mV on vint, as Cint ends its emptying
vde de_vint 0 dc 10m
xsde vdda 0 lo hi de_vint 0 ps_swdis

.control
set noaskquit
dc vsw 0.2 2.2 0.01
if v(hi)[0] < 0.99*v(vdda)[0]
  echo "ERROR: static shifter output high at $&v(hi)[0] V"
end
if v(lo)[0] > 0.01*v(vdda)[0]
  echo "ERROR: static shifter output low at $&v(lo)[0] V"
end
let i_path = abs(i(vrp))
let r_charge = 10m/abs(i(vcd1))
let r_share = 10m/abs(i(vsd1))
let r_test_charge = 10m/abs(i(vtd1))
let r_test_share = 10m/abs(i(vtd2))
let r_empty = 10m/abs(i(vde))
wrdata blocks_dc.txt i_path r_charge r_share r_test_charge r_test_share r_empty
.endc
.end

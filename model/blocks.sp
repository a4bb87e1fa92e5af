* model blocks: buffer ratios, node capacitances in the share state, Cint, Ctest and the delays

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* share level at 30 pF and end of the run, both set by the bench script
.param vshare=0.85
.param tstop=14u

* abstol and chgtol are those of conv, which let the pad cell's clamps through 125 C.
.option abstol=1e-10 chgtol=1e-13

* The pad cell's protection resistor sits on the kit's global substrate node.
.global sub!
vsub sub! 0 0

* supplies and 1.2 V reference, ramped up in 1 us as in the channel benches
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vref vrefsrc 0 pwl(0 0 1u 1.2)
rref vrefsrc vref12 1k

* static controls from shifters
xbhi in_hi vddd vddd 0 sg13g2_buf_1
xbho in_lo 0 vddd 0 sg13g2_buf_1
xmon vdda vddd 0 hold ps_supmon
xlhi vdda vddd 0 hold in_hi hi ps_lsup
xllo vdda vddd 0 hold in_lo lo ps_lsup

* bias, buffer and string, loaded as in ps_afe
xbias vdda 0 ibota ibcomp ps_bias
xota vdda 0 vref12 fb ibota vcp ps_ota
xdiv vcp fb vref 0 ps_refdiv
cw_vcp vcp 0 60f
cw_fb fb 0 10f
cw_vref vref 0 30f
cw_ibota ibota 0 20f
cw_ibcomp ibcomp 0 20f

* capacitance ramp, 1 V/us from 3 us
* The ramp starts from 0.3 V, below every range that the model takes, because at 125 C the pad
* cell's clamps stop the time step on a ramp from 0 V at about 0.1 V.
vramp ramp 0 pwl(0 0.3 3u 0.3 4.9u 2.2)

* share state: charge open, share closed, pad and vint held on the ramp by their own ammeters
* Both sides see the same voltage, so no current crosses the share switch and each ammeter
* carries its own node's charge.
vam_pad ramp pad 0
vam_vint ramp vint 0
xpad 0 vddd 0 vdda pad padres sg13g2_IOPadAnalog
xmux vdda 0 lo lo lo hi en_charge en_share vcp ctest vint atest ps_testmux
xswc vdda 0 en_charge vcp pad ps_swcharge
xsws vdda 0 en_share pad vint ps_swshare
xswd vdda 0 lo lo vint rbot ps_swdis
xrdis vint rbot 0 ps_rdis
xctest ctest 0 ps_ctest
xcmp vdda 0 vint vref ibcomp cmp_hv ps_comp
xlsdn vdda vddd 0 cmp_hv cmp ps_lsdown
xbcmp cmp_core cmp vddd 0 sg13g2_buf_1
ratest atest 0 1meg
cw_pad pad 0 80f
cw_vint vint 0 50f
cw_ctest ctest 0 20f
cw_rbot rbot 0 5f
cw_atest atest 0 40f
cw_encharge en_charge 0 15f
cw_enshare en_share 0 15f
cw_cmphv cmp_hv 0 10f
cw_cmp cmp 0 20f

* test share state: the test share switch closed, ctest and vint on the ramp
vam_ctest ramp ctest_t 0
vam_vint_t ramp vint_t 0
xmux_t vdda 0 hi lo lo hi en_charge_t en_share_t vcp ctest_t vint_t atest_t ps_testmux
ratest_t atest_t 0 1meg
cw_ctest_t ctest_t 0 20f
cw_atest_t atest_t 0 40f
cw_encharge_t en_charge_t 0 15f
cw_enshare_t en_share_t 0 15f

* Cint and Ctest on the ramp
vam_cint ramp cint_top 0
xcint cint_top 0 ps_cint
vam_ctest_cap ramp ctest_top 0
xctest_cap ctest_top 0 ps_ctest

* comparator delay: Cint from the share level through R, into ps_comp, ps_lsdown and a core cell
* A bench switch holds Cint at the share level until just before the rdis phase.
xbias_d vdda 0 ibota_d ibcomp_d ps_bias
xdota ibota_d ibota_d 0 0 sg13_hv_nmos w=2u l=2u
vpre pre 0 {vshare}
spre pre vint_d hold 0 swhold
vhold hold 0 pwl(0 1 6u 1 6.01u 0)
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e13
xcint_d vint_d 0 ps_cint
xrdis_d vint_d rbot_d 0 ps_rdis
xswd_d vdda 0 hv_rdis lo vint_d rbot_d ps_swdis
xcmp_d vdda 0 vint_d vref ibcomp_d cmp_hv_d ps_comp
xlsdn_d vdda vddd 0 cmp_hv_d cmp_d ps_lsdown
xbcmp_d cmp_core_d cmp_d vddd 0 sg13g2_buf_1
xnext_d next_d cmp_core_d vddd 0 sg13g2_buf_1
cw_vint_d vint_d 0 50f
cw_rbot_d rbot_d 0 5f
cw_ibcomp_d ibcomp_d 0 20f
cw_cmphv_d cmp_hv_d 0 10f
cw_cmp_d cmp_d 0 20f

* rdis phase from the logic through 50 ohm, a kit buffer and ps_lsup
vphr phr_src 0 pwl(0 0 6.1u 0 6.1002u {vddd})
rphr phr_src phr_a 50
xbphr phr phr_a vddd 0 sg13g2_buf_1
xlsr vdda vddd 0 hold phr hv_rdis ps_lsup
cw_hvrdis hv_rdis 0 20f

.csparam vdd_cs={vdd}
.csparam vddd_cs={vddd}
.csparam tstop_cs={tstop}

.control
set noaskquit
save v(ramp) i(vam_pad) i(vam_vint) i(vam_ctest) i(vam_cint) i(vam_ctest_cap) v(vcp) v(vref) v(fb)
+ v(vint_d) v(phr_a) v(hv_rdis) v(cmp_core_d) v(hold)
tran 1n $&tstop_cs 0 5n
wrdata blocks_ramp.txt v(ramp) i(vam_pad) i(vam_vint) i(vam_ctest) i(vam_cint) i(vam_ctest_cap)
wrdata blocks_delay.txt v(vint_d) v(vref) v(hv_rdis) v(cmp_core_d) v(vcp)

* buffer and string, settled before the ramps
meas tran vcp_dc avg v(vcp) from=2.5u to=2.9u
meas tran vref_dc avg v(vref) from=2.5u to=2.9u
meas tran vfb_dc avg v(fb) from=2.5u to=2.9u
echo "vcp_v = $&vcp_dc"
echo "vref_v = $&vref_dc"
echo "vfb_v = $&vfb_dc"

* shifter and comparator delays, each found on the vectors before it is measured
let hd = vddd_cs/2
let ha = vdd_cs/2
let t_phr = vecmin(time + 1*(time lt 6u) + 1*(v(phr_a) lt hd))
let t_gate = vecmin(time + 1*(time lt 6u) + 1*(v(hv_rdis) lt ha))
let t_cross = vecmin(time + 1*(time lt 6u) + 1*(v(vint_d) gt v(vref)))
let t_core = vecmin(time + 1*(time lt 6u) + 1*(v(cmp_core_d) gt hd))
if t_phr < 1 & t_gate < 1 & t_cross < 1 & t_core < 1
  meas tran ts_phr when v(phr_a)=$&hd rise=1 td=6u
  meas tran ts_gate when v(hv_rdis)=$&ha rise=1 td=6u
  meas tran ts_cross when v(vint_d)=v(vref) fall=1 td=6u
  meas tran ts_core when v(cmp_core_d)=$&hd fall=1 td=6u
  let shift_ns = (ts_gate - ts_phr)*1e9
  let cmp_ns = (ts_core - ts_cross)*1e9
  let tref_block_us = (ts_cross - ts_gate)*1e6
  echo "t_shift_ns = $&shift_ns"
  echo "t_cmp_ns = $&cmp_ns"
  echo "tref_block_us = $&tref_block_us"
else
  echo "ERROR: delay edges not found"
end
.endc
.end

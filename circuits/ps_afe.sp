* ps_afe: analog front end of the pocketsense channel, wiring the leaf blocks
.subckt ps_afe vdda vssa vddd vref12 pad atest ph_charge ph_share ph_rdis ph_dis tmode atest_en cmp

* bias and buffer
xbias vdda vssa ibota ibcomp ps_bias
xota vdda vssa vref12 fb ibota vcp ps_ota
xdiv vcp fb vref vssa ps_refdiv

* supply monitor and level-up shifters, one per phase and static pin
xmon vdda vddd vssa hold ps_supmon
xlsc vdda vddd vssa hold ph_charge hv_charge ps_lsup
xlss vdda vddd vssa hold ph_share hv_share ps_lsup
xlsr vdda vddd vssa hold ph_rdis hv_rdis ps_lsup
xlsd vdda vddd vssa hold ph_dis hv_dis ps_lsup
xlst vdda vddd vssa hold tmode hv_tmode ps_lsup
xlsa vdda vddd vssa hold atest_en hv_atest ps_lsup

* switches, test path and capacitors
xmux vdda vssa hv_tmode hv_atest hv_charge hv_share en_charge en_share vcp ctest vint atest ps_testmux
xctest ctest vssa ps_ctest
xswc vdda vssa en_charge vcp pad ps_swcharge
xsws vdda vssa en_share pad vint ps_swshare
xswd vdda vssa hv_rdis hv_dis vint rbot ps_swdis
xrdis vint rbot vssa ps_rdis
xcint vint vssa ps_cint

* comparator and level-down shifter
xcmp vdda vssa vint vref ibcomp cmp_hv ps_comp
xlsdn vdda vddd vssa cmp_hv cmp ps_lsdown

* estimated wire loads, at 0.2 fF/um of Metal2 over the routes of the floor plan
cw_vcp vcp vssa 60f
cw_fb fb vssa 10f
cw_vref vref vssa 30f
cw_pad pad vssa 80f
cw_vint vint vssa 50f
cw_ctest ctest vssa 20f
cw_rbot rbot vssa 5f
cw_atest atest vssa 40f
cw_ibota ibota vssa 20f
cw_ibcomp ibcomp vssa 20f
cw_encharge en_charge vssa 15f
cw_enshare en_share vssa 15f
cw_hvcharge hv_charge vssa 15f
cw_hvshare hv_share vssa 15f
cw_hvrdis hv_rdis vssa 20f
cw_hvdis hv_dis vssa 20f
cw_hvtmode hv_tmode vssa 15f
cw_hvatest hv_atest vssa 15f
cw_cmphv cmp_hv vssa 10f
cw_cmp cmp vssa 20f
cw_hold hold vssa 20f
.ends ps_afe

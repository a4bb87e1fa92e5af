* ps_testmux: test-mode steering and analog test switch
.subckt ps_testmux vdda vssa tmode atest_en ph_charge ph_share en_charge en_share vcp ctest vint atest

* input inverters
xmi1_n tmode_b tmode vssa vssa sg13_hv_nmos w=1u l=0.45u
xmi1_p tmode_b tmode vdda vdda sg13_hv_pmos w=2u l=0.4u
xmi2_n charge_b ph_charge vssa vssa sg13_hv_nmos w=1u l=0.45u
xmi2_p charge_b ph_charge vdda vdda sg13_hv_pmos w=2u l=0.4u
xmi3_n share_b ph_share vssa vssa sg13_hv_nmos w=1u l=0.45u
xmi3_p share_b ph_share vdda vdda sg13_hv_pmos w=2u l=0.4u

* Until vdda passes about 0.7 V every gate output follows its capacitive divider, so the 150 fF on each
* switch gate keeps it under 0.3 V while vddd is down.

* en_charge = ph_charge and not tmode
xmc_n1 en_charge charge_b vssa vssa sg13_hv_nmos w=2u l=0.45u
xmc_n2 en_charge tmode vssa vssa sg13_hv_nmos w=2u l=0.45u
xmc_p1 nc1 charge_b vdda vdda sg13_hv_pmos w=8u l=0.4u       $ series pair, a few ns into the charge TG
xmc_p2 en_charge tmode nc1 vdda sg13_hv_pmos w=8u l=0.4u
xch_en_charge en_charge vssa cap_cmim w=10u l=10u            $ 150 fF

* en_share = ph_share and not tmode
xms_n1 en_share share_b vssa vssa sg13_hv_nmos w=2u l=0.45u
xms_n2 en_share tmode vssa vssa sg13_hv_nmos w=2u l=0.45u
xms_p1 ns1 share_b vdda vdda sg13_hv_pmos w=8u l=0.4u
xms_p2 en_share tmode ns1 vdda sg13_hv_pmos w=8u l=0.4u
xch_en_share en_share vssa cap_cmim w=10u l=10u              $ 150 fF

* test charge gate = ph_charge and tmode
xmtc_n1 tc charge_b vssa vssa sg13_hv_nmos w=1u l=0.45u
xmtc_n2 tc tmode_b vssa vssa sg13_hv_nmos w=1u l=0.45u
xmtc_p1 ntc charge_b vdda vdda sg13_hv_pmos w=4u l=0.4u
xmtc_p2 tc tmode_b ntc vdda sg13_hv_pmos w=4u l=0.4u
xmtc_in tc_b tc vssa vssa sg13_hv_nmos w=1u l=0.45u
xmtc_ip tc_b tc vdda vdda sg13_hv_pmos w=2u l=0.4u
xch_tc tc vssa cap_cmim w=10u l=10u                          $ 150 fF

* test share gate = ph_share and tmode
xmts_n1 ts share_b vssa vssa sg13_hv_nmos w=1u l=0.45u
xmts_n2 ts tmode_b vssa vssa sg13_hv_nmos w=1u l=0.45u
xmts_p1 nts share_b vdda vdda sg13_hv_pmos w=4u l=0.4u
xmts_p2 ts tmode_b nts vdda sg13_hv_pmos w=4u l=0.4u
xmts_in ts_b ts vssa vssa sg13_hv_nmos w=1u l=0.45u
xmts_ip ts_b ts vdda vdda sg13_hv_pmos w=2u l=0.4u
xch_ts ts vssa cap_cmim w=10u l=10u                          $ 150 fF

* atest gate
xma_in atest_b atest_en vssa vssa sg13_hv_nmos w=1u l=0.45u
xma_ip atest_b atest_en vdda vdda sg13_hv_pmos w=2u l=0.4u

* test switches
* ctest is on the drains, the inner diffusions, since its node capacitance enters the test-mode count.
xmtcn ctest tc vcp vssa sg13_hv_nmos w=8u l=0.45u ng=2
xmtcp ctest tc_b vcp vdda sg13_hv_pmos w=32u l=0.4u ng=4     $ 544 ohm worst at ss_hot, against 1 kohm
xmtsn ctest ts vint vssa sg13_hv_nmos w=12u l=0.45u ng=2     $ the 0.9 V share level rests on the NMOS
xmtsp ctest ts_b vint vdda sg13_hv_pmos w=24u l=0.4u ng=4

* atest switch, small because it loads vint
xman vint atest_en atest vssa sg13_hv_nmos w=2u l=0.45u ng=2
xmap vint atest_b atest vdda sg13_hv_pmos w=4u l=0.4u ng=2

* parking clamps
* ctest and atest are held at vssa while unused, because a floating node there can stop the operating point.
xmctp ctest tmode_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xmatp atest atest_b vssa vssa sg13_hv_nmos w=0.5u l=0.45u
.ends ps_testmux

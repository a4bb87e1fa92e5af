* Channel testbench shared by conv, tmode and convert
* The deck gives the model "core" of the d_cosim instance, since only the deck sees $ROOT.

.param tclk=10n

* A run crosses thousands of clock edges, so it relaxes reltol to the ngspice default and keeps trtol
* at 7, which XSPICE would otherwise cut to 1. Both halve the time points. The 1 Tohm shunts give
* vint, the R string and ctest a DC path while their switches are still open at the operating point.
* abstol of 100 pA and chgtol of 0.1 fC let the pad cell's clamps through the charge phase at
* 125 C, where ngspice's defaults stall the time step.
.option reltol=1e-3 xtrtol=7 rshunt=1e12 abstol=1e-10 chgtol=1e-13

* supplies and 1.2 V reference, ramped up in 1 us
* The run starts from an operating point with everything at 0 V, because one with the supplies up
* does not converge with the pad cell's clamps on a nearly floating pad.
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vref vrefsrc 0 pwl(0 0 1u 1.2)
rref vrefsrc vref12 1k

* 100 MHz clock through 50 ohm into a kit buffer
vclk clksrc 0 pulse(0 {vddd} 2n 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clksrc clkin 50
xclkbuf clk clkin vddd 0 sg13g2_buf_1

* logic pins
* Conversions chain on done after this one start pulse.
vrst rst_n 0 pwl(0 0 1.5u 0 1.5002u {vddd})
vstart0 start0 0 pwl(0 0 3u 0 3.0002u {vddd} 3.04u {vddd} 3.0402u 0)
vtmode tmode 0 {tmode_pin}
vatest atest_en 0 {atest_pin}

* logic
aadc [clk rst_n start0 cmp_core tmode atest_en] [d_clk d_rst d_start0 d_cmp d_tmode d_atest] adcb
.model adcb adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
astart [d_start0 d_done] d_start dor
.model dor d_or rise_delay=1p fall_delay=1p
acore [d_clk d_rst d_start d_cmp d_tmode d_atest]
+ [d_phc d_phs d_phr d_phd d_tmq d_atq d_done d_ovf d_err
+  d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] core
adac [d_phc d_phs d_phr d_phd d_tmq d_atq d_done d_ovf d_err] [l_phc l_phs l_phr l_phd l_tmq l_atq l_done l_ovf l_err] dacb
adacc [d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dacb
.model dacb dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

* kit cells at vddd between the logic and the front end
xbphc phc l_phc vddd 0 sg13g2_buf_1
xbphs phs l_phs vddd 0 sg13g2_buf_1
xbphr phr l_phr vddd 0 sg13g2_buf_1
xbphd phd l_phd vddd 0 sg13g2_buf_1
xbtmq tmq l_tmq vddd 0 sg13g2_buf_1
xbatq atq l_atq vddd 0 sg13g2_buf_1
xbdone done l_done vddd 0 sg13g2_buf_1
xbcmp cmp_core cmp vddd 0 sg13g2_buf_1

* front end
xafe vdda 0 vddd vref12 padpin atest phc phs phr phd tmq atq cmp ps_afe

* done counter parts: flops, the 20 ns late flop that ends a run, and constant levels
.model dff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model dfflate d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=20n fall_delay=1p
apu d_one pullup
.model pullup d_pullup
apd d_zero pulldown
.model pulldown d_pulldown

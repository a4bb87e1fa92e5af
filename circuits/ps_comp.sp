* ps_comp: two-stage PMOS-input comparator
.subckt ps_comp vdda vssa inp inn ib out

* Sizes are the choice of sizing/comp_delay.py (tables/comp_delay_sweep.csv), whose tables
* gave 29 ns at tt and 40 ns at ss_cold from the crossing to out. The drawn cell, extracted,
* takes 40 ns on 67 mV/us at tt and 55 ns on 42 mV/us at ss_cold (cdelay), draws 102 uA at
* tt besides ib, and has an offset sigma of 1.06 mV over 60 samples (offset).

* bias mirrors
xmb ib ib vssa vssa sg13_hv_nmos w=2u l=2u                $ about 1 V at 10 uA, inside the bias output's range
xmn pb ib vssa vssa sg13_hv_nmos w=2u l=2u
xmpd pb pb vdda vdda sg13_hv_pmos w=2u l=1u
xmpt tail pb vdda vdda sg13_hv_pmos w=12u l=1u ng=6       $ 60 uA tail

* input pair and mirror load
* The pair bulk is tied to vdda, not to the tail. The body effect raises its
* threshold by about 0.5 V, which keeps the pair out of triode above the
* mirror's gate voltage with the inputs at 0.4 V.
xm1 a inp tail vdda sg13_hv_pmos w=40u l=1u ng=4          $ 40 um2 a side, wide for gm/ID
xm2 x inn tail vdda sg13_hv_pmos w=40u l=1u ng=4
xm3 a a vssa vssa sg13_hv_nmos w=12u l=6u ng=2            $ 72 um2 and low gm, so its mismatch is small at the input
xm4 x a vssa vssa sg13_hv_nmos w=12u l=6u ng=2

* second stage
xm5 y x vssa vssa sg13_hv_nmos w=2u l=1u                  $ xm3's W/L at equal current, short to keep node x light
xm6 y pb vdda vdda sg13_hv_pmos w=6u l=1u ng=3            $ 30 uA

* output inverter
xm7 out y vssa vssa sg13_hv_nmos w=1u l=0.45u             $ minimum hv length, drives the shifter input
xm8 out y vdda vdda sg13_hv_pmos w=2u l=0.4u
.ends ps_comp

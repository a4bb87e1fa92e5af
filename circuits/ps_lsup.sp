* ps_lsup: vddd to vdda level shifter
.subckt ps_lsup vdda vddd vssa hold in out

* input inverter at vddd
xmin_n inb in vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmin_p inb in vddd vddd sg13_lv_pmos w=1u l=0.13u

* latch
xmn1 x in xs vssa sg13_hv_nmos w=4u l=0.45u        $ flips the latch with 1.08 V of gate drive at ss_cold
xmen xs run vssa vssa sg13_hv_nmos w=4u l=0.45u    $ full vdda on its gate, so it adds little to the rise
xmn2 y inb vssa vssa sg13_hv_nmos w=4u l=0.45u
xmp1 x y vdda vdda sg13_hv_pmos w=0.5u l=1u        $ long and narrow, so the pull-downs win
xmp2 y x vdda vdda sg13_hv_pmos w=0.5u l=1u

* hold x high and out low while ps_supmon asserts hold
* xmen also cuts the pull-down of x, so a logic input that is already high cannot flip the latch.
xmrun_n run hold vssa vssa sg13_hv_nmos w=0.5u l=0.45u
xmrun_p run hold vdda vdda sg13_hv_pmos w=0.5u l=0.4u
xmhy y hold vssa vssa sg13_hv_nmos w=2u l=0.45u    $ overrides xmp2 whatever the latch holds
xmho out hold vssa vssa sg13_hv_nmos w=1u l=0.45u

* output inverter
* Below about 0.7 V of vdda no device conducts and out follows its capacitive divider, so the pull-up is
* kept small and out carries 150 fF to vssa to stay under 0.3 V until hold takes over.
xmo_n out x vssa vssa sg13_hv_nmos w=4u l=0.45u    $ wide drain holds out to vssa at power-up
xmo_p out x vdda vdda sg13_hv_pmos w=2u l=0.4u     $ small drain to vdda, still about 2 ns into a switch gate
xco out vssa cap_cmim w=10u l=10u                  $ 150 fF
.ends ps_lsup

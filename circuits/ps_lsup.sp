* ps_lsup: vddd to vdda level shifter
.subckt ps_lsup vdda vddd vssa in out

* input inverter at vddd
xmin_n inb in vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmin_p inb in vddd vddd sg13_lv_pmos w=1u l=0.13u

* latch
xmn1 x in vssa vssa sg13_hv_nmos w=4u l=0.45u      $ flips the latch with 1.08 V of gate drive at ss_cold
xmn2 y inb vssa vssa sg13_hv_nmos w=4u l=0.45u
xmp1 x y vdda vdda sg13_hv_pmos w=0.5u l=1u        $ long and narrow, so the pull-downs win
xmp2 y x vdda vdda sg13_hv_pmos w=0.5u l=1u

* vddd sensing
* A long pull-up against the vddd-driven pull-down puts the trip at 0.68 to 0.78 V over the corners.
xmd_p low1 vddd vdda vdda sg13_hv_pmos w=0.5u l=6u $ about 3 uA while vddd is up
xmd_n low1 vddd vssa vssa sg13_hv_nmos w=1.5u l=0.45u
xmd2_n ok low1 vssa vssa sg13_hv_nmos w=1u l=0.45u
xmd2_p ok low1 vdda vdda sg13_hv_pmos w=1u l=0.4u
xmd3_n low ok vssa vssa sg13_hv_nmos w=1u l=0.45u
xmd3_p low ok vdda vdda sg13_hv_pmos w=1u l=0.4u

* hold x high and out low while vddd is down
xmhy y low vssa vssa sg13_hv_nmos w=2u l=0.45u     $ overrides xmp2 whatever the latch holds
xmho out low vssa vssa sg13_hv_nmos w=1u l=0.45u

* output inverter
* Below about 0.7 V of vdda no device conducts and out follows its capacitive divider, so the pull-up is
* kept small and out carries 150 fF to vssa to stay under 0.3 V until the vddd sensing takes over.
xmo_n out x vssa vssa sg13_hv_nmos w=4u l=0.45u    $ wide drain holds out to vssa at power-up
xmo_p out x vdda vdda sg13_hv_pmos w=2u l=0.4u     $ small drain to vdda, still about 2 ns into a switch gate
xco out vssa cap_cmim w=10u l=10u                  $ 150 fF
.ends ps_lsup

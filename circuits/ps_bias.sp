* ps_bias: constant-gm current reference
.subckt ps_bias vdda vssa ibota ibcomp

* beta multiplier, K = 4
xmn1 nbias nbias vssa vssa sg13_hv_nmos w=4u l=2u        $ one unit, moderate inversion at 10 uA
xmn2 pbias nbias nsrc vssa sg13_hv_nmos w=16u l=2u ng=4  $ four units of xmn1
xrs nsrc vssa vssa rppd w=1u l=55u                        $ 14.3 kohm, 10 uA a branch at typical
xmp1 nbias pbias vdda vdda sg13_hv_pmos w=4u l=2u         $ long for supply rejection
xmp2 pbias pbias vdda vdda sg13_hv_pmos w=4u l=2u

* outputs
xmota ibota pbias vdda vdda sg13_hv_pmos w=4u l=2u
xmcomp ibcomp pbias vdda vdda sg13_hv_pmos w=4u l=2u

* start-up
* The pull-up holds nstart high while nbias is low, so xmst3 pushes current from
* pbias into nbias until the loop takes over. It draws about 0.8 uA.
xmst1 nstart vssa vdda vdda sg13_hv_pmos w=0.3u l=40u
xmst2 nstart nbias vssa vssa sg13_hv_nmos w=2u l=1u       $ overpowers xmst1 once nbias is up
xmst3 pbias nstart nbias vssa sg13_hv_nmos w=0.5u l=1u    $ kick, off in operation
.ends ps_bias

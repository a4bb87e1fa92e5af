* ps_swcharge: charge switch from vcp to the pad
.subckt ps_swcharge vdda vssa en vcp pad

* PMOS gate driver
xmi_n enb en vssa vssa sg13_hv_nmos w=4u l=0.45u        $ turns the 160 um PMOS off in about 1 ns
xmi_p enb en vdda vdda sg13_hv_pmos w=8u l=0.4u

* transmission gate
* The pad is on the drain, the inner diffusions of an even finger count, to keep its junction small.
xmn pad en vcp vssa sg13_hv_nmos w=40u l=0.45u ng=8
xmp pad enb vcp vdda sg13_hv_pmos w=160u l=0.4u ng=16   $ 81 ohm at 2.0 V at ss_hot, against 100
.ends ps_swcharge

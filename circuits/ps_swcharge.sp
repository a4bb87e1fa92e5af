* ps_swcharge: charge switch from vcp to the pad
.subckt ps_swcharge vdda vssa en vcp pad

* series resistor
* With no electrode resistance the buffer drives 70 pF straight through the switch and had
* 41 to 47 deg while sourcing 2 mA. 120 ohm puts a zero near 18 MHz, near the crossover, and
* adds 8 ns to the charge time constant at 70 pF. More resistance lowers the margin with
* 500 ohm in the electrode and slows the settling there. It sits on the vcp side, so the open
* switch adds nothing to the pad node.
xrs vcp src vssa rppd w=10u l=4.4u                      $ 120 ohm, 10 um wide for 3 mA

* PMOS gate driver
xmi_n enb en vssa vssa sg13_hv_nmos w=4u l=0.45u        $ turns the 160 um PMOS off in about 1 ns
xmi_p enb en vdda vdda sg13_hv_pmos w=8u l=0.4u

* transmission gate
* The pad is on the drain, the inner diffusions of an even finger count, to keep its junction small.
xmn pad en src vssa sg13_hv_nmos w=40u l=0.45u ng=8
xmp pad enb src vdda sg13_hv_pmos w=160u l=0.4u ng=16   $ 81 ohm at 2.0 V at ss_hot, against 100
.ends ps_swcharge

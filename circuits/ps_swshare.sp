* ps_swshare: share switch from the pad to vint
.subckt ps_swshare vdda vssa en pad vint

* PMOS gate driver
xmi_n enb en vssa vssa sg13_hv_nmos w=2u l=0.45u
xmi_p enb en vdda vdda sg13_hv_pmos w=4u l=0.4u

* transmission gate
* vint is on the drain, the inner diffusions of an even finger count, to keep its junction small.
xmn vint en pad vssa sg13_hv_nmos w=24u l=0.45u ng=4    $ carries 0 to 1.5 V
xmp vint enb pad vdda sg13_hv_pmos w=56u l=0.4u ng=8    $ carries 1.5 to 2.0 V, 227 ohm worst at ss_hot against 300
.ends ps_swshare

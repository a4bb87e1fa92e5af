* ps_swdis: discharge switches
.subckt ps_swdis vdda vssa en_rdis en_dis vint rbot

* rdis gate driver
xmr1_n enr_b en_rdis vssa vssa sg13_hv_nmos w=1u l=0.45u
xmr1_p enr_b en_rdis vdda vdda sg13_hv_pmos w=2u l=0.4u
xmr2_n gate_rdis enr_b vssa vssa sg13_hv_nmos w=2u l=0.45u
xmr2_p gate_rdis enr_b vdda vdda sg13_hv_pmos w=4u l=0.4u

* dis gate driver
xmd1_n end_b en_dis vssa vssa sg13_hv_nmos w=1u l=0.45u
xmd1_p end_b en_dis vdda vdda sg13_hv_pmos w=2u l=0.4u
xmd2_n gate_dis end_b vssa vssa sg13_hv_nmos w=1u l=0.45u
xmd2_p gate_dis end_b vdda vdda sg13_hv_pmos w=2u l=0.4u

* switches
xmrdis rbot gate_rdis vssa vssa sg13_hv_nmos w=10u l=0.45u ng=2 $ 0.15 % of R at ss_hot, against 0.5 %
xmdis vint gate_dis vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2    $ 25 ns on 44 pF, small drain on vint
.ends ps_swdis

* ps_supmon: supply monitor, holds every ps_lsup output low until vdda and vddd are both up
.subckt ps_supmon vdda vddd vssa hold

* reference current
* xmref has its gate on vssa, so it conducts from about 0.7 V of vdda and has no off state to start from.
* On a fast vdda ramp its channel charge is drawn through nb and would pull nb below vssa, so xcnb
* supplies it from vdda and the mirrors stay biased through a 1 us ramp.
xmref nb vssa vdda vdda sg13_hv_pmos w=0.5u l=100u  $ 0.46 uA at 3.3 V
xmnb nb nb vssa vssa sg13_hv_nmos w=2u l=2u
xcnb nb vdda cap_cmim w=8u l=8u                    $ 96 fF, more than the drain's share of xmref's gate
xmpm pm pm vdda vdda sg13_hv_pmos w=1u l=2u
xmnm pm nb vssa vssa sg13_hv_nmos w=0.5u l=2u      $ a quarter of the reference, as every mirror below

* vdda sense
* aok rises once vdda exceeds vddd by the gate drive that xmap needs for a quarter of the reference.
xmap aok vddd vdda vdda sg13_hv_pmos w=0.5u l=8u   $ 0.6 to 1.0 V over the corners
xman aok nb vssa vssa sg13_hv_nmos w=0.5u l=2u
xca aok vssa cap_cmim w=4u l=4u                    $ 24 fF, keeps aok low while nothing conducts
xmai_n alow aok vssa vssa sg13_hv_nmos w=1u l=0.45u
xmai_p alow aok vdda vdda sg13_hv_pmos w=0.5u l=10u $ weak, aok passes its switching point slowly
xcal alow vdda cap_cmim w=4u l=4u                  $ 24 fF, keeps alow high while nothing conducts
xmah1 ah pm vdda vdda sg13_hv_pmos w=0.5u l=2u     $ an eighth of the reference, for hysteresis
xmah2 aok alow ah vdda sg13_hv_pmos w=0.5u l=0.5u

* vddd sense
xmdp dlow pm vdda vdda sg13_hv_pmos w=1u l=2u
xmdn dlow vddd vssa vssa sg13_hv_nmos w=0.5u l=6u  $ takes the source at 0.6 to 1.0 V of vddd
xcd dlow vdda cap_cmim w=4u l=4u                   $ 24 fF, keeps dlow high while nothing conducts
xmdh1 dh nb vssa vssa sg13_hv_nmos w=0.5u l=4u     $ an eighth of the reference, for hysteresis
xmdh2 dlow rel dh vssa sg13_hv_nmos w=0.5u l=0.45u

* rel = nor(alow, dlow)
xmr1 r1 alow vdda vdda sg13_hv_pmos w=0.5u l=10u   $ weak, dlow passes its switching point slowly
xmr2 rel dlow r1 vdda sg13_hv_pmos w=0.5u l=10u
xmr3 rel alow vssa vssa sg13_hv_nmos w=1u l=0.45u
xmr4 rel dlow vssa vssa sg13_hv_nmos w=1u l=0.45u
xcr rel vssa cap_cmim w=4u l=4u                    $ 24 fF, keeps rel low while nothing conducts
xmfb rel hold vdda vdda sg13_hv_pmos w=0.5u l=2u   $ snaps rel up once hold starts to fall

* output
xmop hold rel vdda vdda sg13_hv_pmos w=2u l=0.4u   $ raises hold as soon as vdda turns it on
xmon hold rel vssa vssa sg13_hv_nmos w=0.5u l=1u   $ 10 ns release into 30 shifters
.ends ps_supmon

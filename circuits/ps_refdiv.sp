* ps_refdiv: reference string for vcp, fb and vref
.subckt ps_refdiv vcp fb vref vssa

* five equal units, placed common-centroid
* The string is 25 kohm so that the vref tap stays within 0.2 mV while the comparator
* loads it at its crossing. The buffer's boost carries the 80 uA.
xru1 vcp nt1 vssa rppd w=4u l=77.6u  $ 5.0 kohm at typical, contacts included
xru2 nt1 fb vssa rppd w=4u l=77.6u
xru3 fb nt2 vssa rppd w=4u l=77.6u
xru4 nt2 vref vssa rppd w=4u l=77.6u
xru5 vref vssa vssa rppd w=4u l=77.6u

* compensation
* The fb node carries 1.19 pF at typical, almost all of it the OTA gate, so this
* leg gets 1.5 times that. The divider then holds 0.6 up to the loop crossover.
xcc vcp fb cap_cmim w=34.5u l=34.5u  $ 1.79 pF

* load floor
* With the charge switch open vcp carries under 1 pF, and the loop crossed over at
* 500 MHz with 31 deg. 10 pF keeps every load state under 40 MHz.
xcf vcp vssa cap_cmim w=81u l=81u  $ 10 pF
.ends ps_refdiv

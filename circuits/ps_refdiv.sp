* ps_refdiv: reference string for vcp, fb and vref
.subckt ps_refdiv vcp fb vref vssa

* five equal units, placed common-centroid
* The string is 25 kohm so that the vref tap stays within 0.2 mV while the comparator
* loads it at its crossing. The buffer's push device carries the 80 uA.
xru1 vcp nt1 vssa rppd w=4u l=77.6u  $ 5.0 kohm at typical, contacts included
xru2 nt1 fb vssa rppd w=4u l=77.6u
xru3 fb nt2 vssa rppd w=4u l=77.6u
xru4 nt2 vref vssa rppd w=4u l=77.6u
xru5 vref vssa vssa rppd w=4u l=77.6u

* compensation
* The fb node carries 0.8 pF, almost all of it the buffer's input devices, so this leg gets
* 1.5 times that. The divider then holds 0.6 up to the loop crossover.
xcc vcp fb cap_cmim w=28.6u l=28.6u  $ 1.23 pF

* load floor
* With the charge switch open vcp carries under 1 pF. 20 pF keeps the crossover near 30 MHz
* with the buffer at rest and under 65 MHz while it sources 4 mA behind 500 ohm.
xcf vcp vssa cap_cmim w=115u l=115u  $ 20 pF
.ends ps_refdiv

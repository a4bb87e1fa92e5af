* ps_lsdown: level-down shifter from vdda to vddd
.subckt ps_lsdown vdda vddd vssa in out

* complement at vdda
xmin inb in vssa vssa sg13_hv_nmos w=1u l=0.45u
xmip inb in vdda vdda sg13_hv_pmos w=2u l=0.4u

* latch
* Thick-oxide NMOS take the 3.3 V gates and see at most vddd on their drains,
* so the core PMOS never see more than vddd. An hv PMOS pull-up would have
* little overdrive at 1.08 V and -40 C.
xmna q inb vssa vssa sg13_hv_nmos w=1u l=0.45u            $ overpowers xmpa at 1.08 V
xmnb qb in vssa vssa sg13_hv_nmos w=1u l=0.45u
xmpa q qb vddd vddd sg13_lv_pmos w=0.3u l=0.13u           $ minimum, weak against the hv NMOS
xmpb qb q vddd vddd sg13_lv_pmos w=0.3u l=0.13u

* output inverter at vddd
xmon out qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u         $ drives one core cell input and its wire
xmop out qb vddd vddd sg13_lv_pmos w=1u l=0.13u
.ends ps_lsdown

* ps_ota: load-compensated folded-cascode buffer with an integrating sourcing boost
.subckt ps_ota vdda vssa inp inn ib out

* Sizes come from sizing/size_ota.py at ss_cold, where ps_bias gives 7.47 uA a unit.
* Device currents below are at typical, 10 uA a unit.

* bias
xnib ib ib vssa vssa sg13_hv_nmos w=4u l=1u
xnref pref ib vssa vssa sg13_hv_nmos w=8u l=1u ng=2
xpref pref pref vdda vdda sg13_hv_pmos w=32u l=1u ng=2  $ two PMOS units of 16u, low Vdsat for the top sources
xpcn vcn pref vdda vdda sg13_hv_pmos w=16u l=1u
xncb vcn vcn vssa vssa sg13_hv_nmos w=1u l=2u           $ narrow and long, vcn near 1.2 V
xnpc vpc ib vssa vssa sg13_hv_nmos w=4u l=1u
xppcb vpc vpc vdda vdda sg13_hv_pmos w=2.5u l=1u        $ about 0.3 V across the top sources

* input pair and tail
xptail tail pref vdda vdda sg13_hv_pmos w=1408u l=1u ng=88 $ 88 units, 880 uA at typical
xpin1 foldl inp tail tail sg13_hv_pmos w=800u l=0.5u ng=40 $ gm/ID 15 at ss_cold for 4.6 mS
xpin2 foldr inn tail tail sg13_hv_pmos w=800u l=0.5u ng=40

* folded cascode, NMOS mirror at the bottom
xptopl topl pref vdda vdda sg13_hv_pmos w=144u l=1u ng=9 $ 9 units, the fewest that meet the 62 deg aim of sizing/size_ota.py
xptopr topr pref vdda vdda sg13_hv_pmos w=144u l=1u ng=9
xpcl mir vpc topl vdda sg13_hv_pmos w=60u l=0.5u ng=3    $ gm/ID 10, short for the top pole
xpcr out vpc topr vdda sg13_hv_pmos w=60u l=0.5u ng=3
xncl mir vcn foldl vssa sg13_hv_nmos w=36u l=0.5u ng=9   $ gm/ID 15, sets the fold pole
xncr out vcn foldr vssa sg13_hv_nmos w=36u l=0.5u ng=9
xnsl foldl mir vssa vssa sg13_hv_nmos w=90u l=0.5u ng=9  $ gm/ID 10.5, short to keep the mirror pole high
xnsr foldr mir vssa vssa sg13_hv_nmos w=90u l=0.5u ng=9

* fold clamps
* Without them foldr runs up to the tail while the buffer slews, and the loop takes
* 8 ns to come back, which overshot vcp by 0.2 V at the end of every charge.
xnclr foldr foldr vssa vssa sg13_hv_nmos w=80u l=0.5u ng=4  $ off below 0.5 V, holds foldr near 1 V at the full tail
xncll foldl foldl vssa vssa sg13_hv_nmos w=80u l=0.5u ng=4

* sourcing boost
* xpbo carries the DC current that vcp sources. It is set by an integrator that
* drives the right NMOS cascode current back to the left one, so the folded cascode
* itself stays in regulation at every output current and the boost adds only a
* low-frequency zero to the loop. Two offset pairs act only on large errors.

* level shift of the fold nodes
xpsls sl_hi pref vdda vdda sg13_hv_pmos w=16u l=1u
xrsl sl_hi sl vssa rppd w=1u l=47u                   $ 12 kohm, 0.12 V offset for the turn-on pair
xpsl vssa foldl sl vdda sg13_hv_pmos w=16u l=1u
xpsrs sr_hi pref vdda vdda sg13_hv_pmos w=16u l=1u
xrsr sr_hi sr vssa rppd w=1u l=52u                   $ 13 kohm, 0.13 V offset for the release pair
xpsr vssa foldr sr vdda sg13_hv_pmos w=16u l=1u

* integrating detector
* The pair is degenerated to about 12 uS so that the integrator's zero stays near
* 1 MHz, well under the loop crossover, at every boost current.
xpdtl dsl pref vdda vdda sg13_hv_pmos w=32u l=1u ng=2
xpdtr dsr pref vdda vdda sg13_hv_pmos w=32u l=1u ng=2
xrdeg dsl dsr vssa rhigh w=1u l=60u                    $ about 80 kohm
xpdl det sl dsl vdda sg13_hv_pmos w=16u l=1u
xpdr dr sr dsr vdda sg13_hv_pmos w=16u l=1u
xndd dr dr vssa vssa sg13_hv_nmos w=16u l=1u
xndo det dr vssa vssa sg13_hv_nmos w=16u l=1u
xrz det dz vssa rppd w=1u l=32u                        $ about 8 kohm, so the fast pairs step det at once
xcint dz vssa cap_cmim w=40u l=40u                     $ 2.4 pF

* release pair, on when foldr falls 0.13 V under foldl
* Wide devices keep it in weak inversion, so it leaks less than 3 uA at ss_hot.
* Its leak, mirrored into det, sets how far apart the integrator holds the fold nodes. With a
* 0.12 V offset they sat 0.12 to 0.16 V apart at 2 mA sourced, where the turn-on pair conducts,
* and the margin through the charge switch fell under 55 deg. More offset costs margin at rest
* at ff_cold and slows the settling after a charge.
xprt rt pref vdda vdda sg13_hv_pmos w=32u l=1u ng=2
xprl vssa sl rt vdda sg13_hv_pmos w=64u l=1u ng=4
xprr rel sr_hi rt vdda sg13_hv_pmos w=64u l=1u ng=4
xnrd rel rel vssa vssa sg13_hv_nmos w=4u l=1u
xnro det rel vssa vssa sg13_hv_nmos w=8u l=1u ng=2   $ pulls det down at twice the pair current

* overshoot pair, on when fb rises about 15 mV over the reference
* At ss_cold foldr can fall only 0.11 V under foldl, too little for the release pair,
* so vcp itself is watched. The bleed takes 65 % of the tail, more than the balanced
* pair gives, so the mirror stays off in small signal.
xpat at pref vdda vdda sg13_hv_pmos w=96u l=1u ng=6
xpa1 arel inp at vdda sg13_hv_pmos w=16u l=1u
xpa2 vssa inn at vdda sg13_hv_pmos w=16u l=1u
xnard arel arel vssa vssa sg13_hv_nmos w=4u l=1u
xnabl arel ib vssa vssa sg13_hv_nmos w=15.6u l=1u     $ 3.9 NMOS units, the bleed
xnaro det arel vssa vssa sg13_hv_nmos w=32u l=1u ng=8 $ eight times the pair's excess

* turn-on pair, on when foldr rises 0.12 V over foldl
xpot ot pref vdda vdda sg13_hv_pmos w=4u l=1u        $ a quarter unit, a gentle start
xpol det sl_hi ot vdda sg13_hv_pmos w=64u l=1u ng=4
xpor vssa sr ot vdda sg13_hv_pmos w=64u l=1u ng=4

* boost output
xnb pbd det nbs vssa sg13_hv_nmos w=20u l=0.5u
xrn nbs vssa vssa rppd w=1u l=8u                     $ about 2 kohm, bounds the boost gain and keeps 3 mA in reach
xpbd pbd pbd vdda vdda sg13_hv_pmos w=40u l=0.5u ng=2
xpbo out pbd vdda vdda sg13_hv_pmos w=400u l=0.5u ng=20 $ 1:10 of xpbd, 2 mA DC with 0.4 V to spare at ss_cold
.ends ps_ota

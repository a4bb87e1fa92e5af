* ps_ota: load-compensated class-AB folded-cascode buffer
.subckt ps_ota vdda vssa inp inn ib out

* Sizes come from sizing/size_ota.py. Currents below are at typical, 10 uA a bias unit.

* bias
xnib ib ib vssa vssa sg13_hv_nmos w=4u l=1u
xnref pref ib vssa vssa sg13_hv_nmos w=8u l=1u ng=2
xpref pref pref vdda vdda sg13_hv_pmos w=32u l=1u ng=2
xpcn vcn pref vdda vdda sg13_hv_pmos w=16u l=1u
xncb vcn vcn vssa vssa sg13_hv_nmos w=3u l=2u           $ vcn near 1.0 V, fold nodes at 0.25 V under the clamps
xpcf vcf pref vdda vdda sg13_hv_pmos w=16u l=1u
xncf vcf vcf vssa vssa sg13_hv_nmos w=1u l=2u           $ vcf near 1.25 V, 0.45 V across the follower sinks

* flipped voltage followers
* sa sits one follower drive above inn and sb one above inp. Each pair device therefore sees
* the whole input difference on top of that drive, and its shunt xxa or xxb supplies whatever
* current it draws, so neither direction is limited by a tail. The follower current is the
* difference of the sink and the load, 15 uA.
xfa ea inn fsa fsa sg13_hv_pmos w=128u l=0.5u ng=8      $ a sixth of a pair device, same finger
xrfa sa fsa vssa rppd w=1.17u l=1.6u                    $ six times xrma, so the pair rests at six follower currents
xfb eb inp fsb fsb sg13_hv_pmos w=128u l=0.5u ng=8
xrfb sb fsb vssa rppd w=1.17u l=1.6u
xsea ea ib vssa vssa sg13_hv_nmos w=16u l=1u ng=4
xseb eb ib vssa vssa sg13_hv_nmos w=16u l=1u ng=4
xcga da vcf ea vssa sg13_hv_nmos w=8u l=0.5u            $ folds the follower drain down, so da can sit a shunt drive under vdda
xcgb db vcf eb vssa sg13_hv_nmos w=8u l=0.5u
xlda da pref vdda vdda sg13_hv_pmos w=32u l=1u ng=2
xldb db pref vdda vdda sg13_hv_pmos w=32u l=1u ng=2
xxa sa da vdda vdda sg13_hv_pmos w=40u l=0.5u ng=2      $ carries the 3.5 mA peak of a charge at 0 ohm
xxb sb db vdda vdda sg13_hv_pmos w=40u l=0.5u ng=2

* pair
* Wide for gm/ID near 24 at rest. The source resistors bound the gain at milliamperes, where
* the loop would otherwise cross over past the fold pole behind 500 ohm.
xma foldl inp msa msa sg13_hv_pmos w=768u l=0.5u ng=48  $ 74 uA at rest, and xmb 118 uA, tilted by the string
xrma sa msa vssa rppd w=7u l=1.6u                       $ 60 ohm
xmb foldr inn msb msb sg13_hv_pmos w=768u l=0.5u ng=48
xrmb sb msb vssa rppd w=7u l=1.6u

* push
* xpush copies the right shunt into vcp and xpushl the left one into the mirror, so the output
* carries twice the pair's difference. xpush rests at 130 uA, 80 uA of it for the string.
xpushl mir da vdda vdda sg13_hv_pmos w=40u l=0.5u ng=2
xpush out db vdda vdda sg13_hv_pmos w=40u l=0.5u ng=2

* fold and pull
* xncr is the pull device. It rests at 55 uA and cuts off while the buffer sources. Under 15 uA
* at rest the fold would be cut off already and the settling tail would lose half its gain.
xncl mir vcn foldl vssa sg13_hv_nmos w=36u l=0.5u ng=9
xncr out vcn foldr vssa sg13_hv_nmos w=36u l=0.5u ng=9
xnsl foldl mir vssa vssa sg13_hv_nmos w=60u l=0.5u ng=6
xnsr foldr mir vssa vssa sg13_hv_nmos w=60u l=0.5u ng=6

* fold clamps
* While the buffer sources, xmb's current exceeds the right sink, and the clamp takes the rest
* at under 1 V so that xmb stays saturated. They leak under 1 uA at 125 C, fast corner.
xnclr foldr foldr vssa vssa sg13_hv_nmos w=80u l=0.5u ng=4
xncll foldl foldl vssa vssa sg13_hv_nmos w=80u l=0.5u ng=4
.ends ps_ota

# Real-number model and linearity

The real-number model of ps_afe (model/ps_afe.sv) lets us run records that are too long for the transistors, such as the 20 to 70 pF sweep below. Every node is a capacitor that relaxes towards its target through the resistance of the switch that is on, so each phase follows its RC equation. After the charge phase the electrode and the pad node hold Vcp. The share phase leaves

Vs = Vcp (Cext + Cpad) / (Cext + Cpad + Cint + Cvint)

on both sides, and the discharge through R crosses Vref after

Tref = R (Cint + Cvint) ln(Vs / Vref).

Cpad is the pad node besides the electrode (the kit's analog pad cell, the charge and share switches and the wire), and Cvint is vint besides Cint (comparator input, switch junctions, the test mux, ps_rdis and the wire). With ps_core in Icarus the model gives the count

count = floor((t_shift + Tref + t_cmp) / 10 ns),

where t_shift is the delay from the logic's ph_rdis to the rdis switch gate and t_cmp the delay from the Vref crossing to cmp at the logic. The counter runs on for the two synchroniser cycles after cmp falls, and ps_core takes them off, so the latched count is the equation rounded down. We call (t_shift + Tref + t_cmp) / 10 ns count_eq below.

## Parameters from block runs

The model bench (model/bench.py, bench `model` in signoff/pocketsense.toml) measures every parameter at its corner, in short ngspice runs of the same netlist that the channel's benches simulate. The seven drawn cells are extracted from their layout, the other blocks are schematics. The parameters are written to params.txt in the run folder in the model's plusarg names, and printed as figures.

| Parameter | Plusarg | Measured in | How |
|---|---|---|---|
| R | r_dis | model/blocks_dc.sp | DC sweep of ps_rdis and ps_swdis with rdis on, averaged as 1/V over Vref to Vs, so that it gives the discharge time of the measured I(V) |
| Cint, Ctest | c_int, c_test | model/blocks.sp | charge on a 1 V/us ramp, over Vref to Vs (Cint) or over the test share level to Vcp (Ctest) |
| Cpad | c_pad | model/blocks.sp | pad cell, charge switch open, share switch closed and the wire, charge over Vs to Vcp |
| Cvint, Cctest | c_vint, c_ctest | model/blocks.sp | the same ramp in the share state, vint over Vref to Vs and ctest over the test share level to Vcp |
| Vcp/vref12, Vcp/Vref | vcp_gain, vcp_vref | model/blocks.sp | ps_bias, ps_ota and ps_refdiv settled, before the ramps |
| t_shift | t_shift_ns | model/blocks.sp | kit buffer input at vddd/2 to the ps_lsup output at vdda/2, loaded by ps_swdis |
| t_cmp | t_cmp_ns | model/blocks.sp | vint crossing Vref on Cint discharging from Vs through R, to the kit buffer after ps_lsdown at vddd/2 |
| switch resistances | r_charge, r_share, r_test, r_empty | model/blocks_dc.sp | 10 mV across each switch, at Vcp (charge), Vs (share), the worse test switch, 10 mV (dis) |

Each pad and vint ammeter holds its node on the same ramp, so no current crosses the closed share switch and each node's charge is measured alone. The ramp starts at 0.3 V, below every range that the model takes, because at 125 °C the pad cell's clamps stop the time step on a ramp from 0 V. Vs depends on the capacitances measured over ranges that end at Vs, so the script iterates it. The values below are from `make linearity`, which runs the bench `model` at 30 pF at the four corners, on the extracted core.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| r_dis_kohm | 150.2 | 218.2 | 149.2 | 131.1 |
| c_int_pf | 40.09 | 44.07 | 44.10 | 36.09 |
| c_test_pf | 30.00 | 32.99 | 33.01 | 27.00 |
| c_pad_ff | 472.2 | 474.8 | 486.3 | 460.2 |
| c_vint_ff | 228.0 | 228.2 | 230.2 | 226.8 |
| c_ctest_ff | 71.7 | 70.3 | 71.6 | 72.1 |
| vcp_gain | 1.653 | 1.655 | 1.649 | 1.659 |
| vcp_vref | 5.000 | 5.000 | 5.000 | 5.000 |
| r_charge_ohm | 172.8 | 198.5 | 216.4 | 140.8 |
| r_share_ohm | 77.7 | 71.1 | 134.0 | 51.4 |
| r_test_ohm | 253 | 330 | 406 | 154 |
| r_empty_ohm | 363 | 314 | 564 | 259 |
| t_shift_ns | 1.16 | 1.76 | 2.13 | 0.71 |
| t_cmp_ns | 38.9 | 54.0 | 27.0 | 37.8 |

Note that Vcp settles 0.5 to 1.1 % below 2.0 V (vcp_gain 1.649 to 1.659 against 5/3). r_charge is the charge path, the switch and its 120 ohm series resistor. The buffer's feedback node sits 12 mV under vref12 at tt, while the string's ratio holds to 0.01 %. Only the ratio enters Tref.

## Model against the transistors

In the same run the bench converts 30 pF on the transistors (model/share.sp). ps_afe is driven by PWL phases at vddd in the sequencer's timing, through 50 ohm and kit buffers, with the pad cell and 30 pF behind 500 ohm. Tref runs from the rdis switch gate crossing vdda/2 to vint crossing vref. The model converts the same electrode with ps_core in Icarus (model/ps_afe_tb.sv, one conversion discarded), and its Tref runs from its rdis_on to the fall of its comparator. The row model_tref holds the difference to 2 % at every corner.

`make linearity` also runs the bench at 20 and 70 pF (model/ends.toml, outside CI, parameters taken at that electrode's own share level). All figures below are from that run of `make linearity` (bench `model` of signoff/pocketsense.toml and benches `model20` and `model70` of model/ends.toml, at the four corners), on the extracted core.

| Cext | Corner | Tref transistors (us) | Tref model (us) | Error (%) | Vs transistors (mV) | Vs model (mV) |
|---|---|---|---|---|---|---|
| 30 pF | tt | 4.6418 | 4.6404 | 0.030 | 854.8 | 853.9 |
| 30 pF | ss_cold | 6.8865 | 6.8812 | 0.076 | 810.5 | 809.6 |
| 30 pF | ss_hot | 4.7100 | 4.7067 | 0.072 | 807.2 | 806.3 |
| 30 pF | ff_cold | 3.9245 | 3.9255 | 0.025 | 908.9 | 908.1 |
| 20 pF | tt | 3.1611 | 3.1540 | 0.223 | 669.1 | 668.0 |
| 20 pF | ss_cold | 4.4375 | 4.4238 | 0.308 | 628.9 | 627.9 |
| 20 pF | ss_hot | 3.0349 | 3.0261 | 0.292 | 626.4 | 625.4 |
| 20 pF | ff_cold | 2.8061 | 2.8029 | 0.115 | 718.3 | 717.4 |
| 70 pF | tt | 7.0008 | 7.0044 | 0.052 | 1262.9 | 1261.8 |
| 70 pF | ss_cold | 10.842 | 10.843 | 0.006 | 1221.1 | 1219.6 |
| 70 pF | ss_hot | 7.4158 | 7.4153 | 0.007 | 1216.0 | 1214.4 |
| 70 pF | ff_cold | 5.6766 | 5.6837 | 0.125 | 1314.1 | 1313.8 |

The transistors share 0.3 to 1.6 mV higher than the model, and the cause was not traced. At 20 pF that is up to 0.25 % of Tref, most of the error there. The node capacitances are the terms that matter most: Cpad of 0.47 pF is worth 1.2 % of Tref at 30 pF, and Cvint of 0.23 pF about 0.15 %. With them in the equations the model agrees with the transistors within 0.31 % at every point run. At 125 C the 20 and 70 pF runs start the electrode at 0.2 V, above the step of the pad cell's dantenna (doc/failures.md), and the charge phase ends at Vcp all the same.

## Linearity

`make linearity` runs the model with ps_core from 20 to 70 pF in 1 pF steps with each corner's parameters from the 30 pF bench runs above, one discarded conversion before each counted one. It writes build/linearity/linearity.csv (corner, cext_pf, count, count_eq) and doc/linearity.png, which model/linearity.py generates. The slopes are least-squares fits over 20 to 25 pF and over 65 to 70 pF.

| Corner | Count at 20 pF | 30 pF | 50 pF | 70 pF | Slope at 20 pF (counts/pF) | Slope at 70 pF (counts/pF) | Largest count − count_eq |
|---|---|---|---|---|---|---|---|
| tt | 319 | 468 | 622 | 704 | 16.77 | 3.40 | −1.01 |
| ss_cold | 448 | 693 | 952 | 1089 | 27.77 | 5.60 | −1.06 |
| ss_hot | 305 | 473 | 650 | 744 | 19.00 | 3.77 | −1.02 |
| ff_cold | 284 | 396 | 511 | 572 | 12.74 | 2.51 | −0.99 |

![Count against Cext at the four corners, and the count less count_eq (model, parameters from the block runs of the extracted core, make linearity)](linearity.png)

The count follows the equation to within 1.06 counts over the whole range at every corner. The deviation is the rounding down of the latched count, with up to 0.06 more from the model's 0.2 ns time step. The conversion is logarithmic by design, so the slope falls five-fold from 20 to 70 pF. At ff_cold a 2 pF step at 70 pF gives 5.0 counts.

## What the model leaves out

- The parameters are constants taken at one electrode's levels. At 20 and 70 pF the block runs give Cpad within 13 fF, Cvint within 2 fF and R within 0.01 % of their 30 pF values, and Cint unchanged, so the sweep keeps the 30 pF set. The switch resistances move more, but they only shape transients that settle.
- Mismatch and the comparator's offset are not modelled. Tref is taken at the vint = vref crossing in both the model and the transistors, so the offset stays outside the comparison. The comparator's delay is measured on the nominal netlist.
- The electrode and the pad node are one capacitor behind the electrode resistance. This only shapes the charge and share transients, which settle fully at every corner.
- The test-mode conversion runs in the model but was not compared with the transistors here. The tmode bench holds the transistor count against the equation.
- The model bench was run at the four corners without mismatch samples, and not at the crossing corners.

## Planted fault

tests/faults/testmux_share_narrow.patch narrows the NMOS of the test share switch in ps_testmux from 12 um to 1.2 um, a slipped decimal point. The [[fault]] entry holds the switches bench's row test_switch_ron to catch it. On a clean and a patched copy (`git apply`, then `signoff sim signoff/pocketsense.toml switches`), the worst test switch resistance came out as below, and the model bench at tt gave r_test_ohm = 1667 against 253 on the clean netlist. At that resistance the test-mode share settles over five time constants in its 150 ns instead of over thirty.

| Corner | ron_test_max_ohm, clean | ron_test_max_ohm, patched | test_switch_ron (at most 1000 ohm) |
|---|---|---|---|
| tt | 289 | 1983 | missed |
| ss_cold | 442 | 2088 | missed |
| ss_hot | 544 | 3579 | missed |
| ff_cold | 175 | 1212 | missed |

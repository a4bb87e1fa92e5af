# pocketsense

pocketsense is a single-channel capacitive touch front end on IHP SG13G2, for industrial panels and
automotive door and console keys. It turns the capacitance of one electrode (20 to 70 pF behind up to
500 ohm) into an 11-bit count within 12.5 us, and resolves a 2 pF touch on 70 pF.

Each conversion charges the electrode to Vcp = 2.0 V, shares its charge with the internal
Cint = 40 pF, and lets Cint discharge through R = 150 kohm while a 100 MHz counter runs. The counter
stops when the comparator sees Vint fall through Vref = 0.4 V, so

    Tref = R * Cint * ln((Vcp / Vref) * Cext / (Cext + Cint))

which is 7.0 us at 70 pF with a slope of 31 ns/pF. Vcp and Vref come from one rppd string driven by the
buffer, so Vcp/Vref = 5.00 is a resistor ratio. Neither the 1.2 V reference nor the supply enters the
count. The analog front end runs on sg13_hv devices at 3.0 to 3.6 V, the sequencer and counter on
sg13g2_stdcell at 1.08 to 1.32 V, from -40 to 125 C.

```
 vref12 -->(+)ps_ota--+-- vcp 2.0 V -- ps_swcharge --+-- pad -- analog pad -- 500 ohm -- Cext 20..70 pF
           (-)<-- fb -+ ps_refdiv                    |
                      +-- vref 0.4 V --+         ps_swshare (TG)
                                       |             |
  ps_bias --> ibias                  (-)ps_comp(+)<-- vint -- ps_cint 40 pF
                                        |            +-- ps_swdis -- rdis: ps_rdis 150 kohm ; dis: to vssa
                                     ps_lsdown       +-- ps_testmux -- atest
                                        |               (steers charge and share to ps_ctest 30 pF)
  ps_core (SV, vddd) <-- cmp -----------+
  ps_core -- ph_charge ph_share ph_rdis ph_dis tmode atest_en --> ps_lsup x6 --> switches, ps_testmux
```

## Ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| vdda, vssa | supply | 3.3 V | analog supply and the one ground |
| vddd | supply | 1.2 V | core logic and the low side of the shifters |
| vref12 | in | analog | 1.2 V reference, high impedance |
| pad | inout | analog | electrode, on the pad terminal of sg13g2_IOPadAnalog |
| atest | out | analog | Vint while atest_en is high |
| clk | in | vddd | 100 MHz count clock |
| rst_n | in | vddd | asynchronous reset, active low |
| start | in | vddd | a rising edge starts one conversion; asynchronous to clk, high and low for at least 3 clock cycles each |
| tmode | in | vddd | high: the on-chip 30 pF replaces the pad; taken only between conversions |
| atest_en | in | vddd | high: Vint routed to atest; taken only between conversions |
| count[10:0] | out | vddd | last count, held until the next done |
| done | out | vddd | one-cycle pulse when count is valid |
| ovf | out | vddd | the counter reached 2047 with no trip |
| err | out | vddd | cmp was already low when discharge began (electrode open or shorted) |

A conversion runs 60 cycles of charge with Cint emptied, a 4-cycle gap, 15 cycles of share, a
4-cycle gap, then discharge with the counter running until the synchronised comparator output falls.
start, cmp, tmode and atest_en each pass two flops before use, and the two synchroniser cycles are
taken off the count.

## Drawn core

ps_bias, ps_comp, ps_lsdown, ps_swshare, ps_swdis, ps_rdis and ps_cint are drawn by one gdstk script,
layout/draw_core.py, from the kit's PCells (`make layout` writes build/layout/CELL.gds; no GDS is
committed). The comparator's input pair is ten 10 um units in the order D A B B A A B B A D, and its
mirror load eight 6/6 um units in two rows, D A B D over D B A D. xmn1 of the beta multiplier sits in
the middle of xmn2's four units, the four rhigh segments of ps_rdis lie side by side between shorted
dummies, and the eight Cint units form one 2 by 4 array on a shared plate. The rest of the channel
(buffer, string, charge switch, level-up shifters, test mux and Ctest) is still schematic, and the
routes between blocks keep their estimated wire loads in ps_afe.

![Drawn comparator](doc/layout_comparator.png)

`signoff run signoff/pocketsense_core.toml` checks the drawn cells alone: zero DRC errors and an LVS
match for each of the seven, and a cdelay bench of drawn cells only, in which 70 pF behind 500 ohm is
shared onto Cint and discharged through the rdis switch and R into the comparator and the level-down
shifter. On that run the extracted delay is 40.7, 56.2, 28.0 and 40.0 ns at tt, ss_cold, ss_hot and
ff_cold against 150 ns, and the offset sigma of the drawn comparator is 0.84 mV over 30 samples at tt.
signoff/pocketsense.toml gives the seven cells their layout key, so every channel bench simulates their
extracted netlists. layout/check_rules.py measures two kit rules on each GDS with KLayout's Python
module: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the space
beside a wide line on Metal1 to Metal5 and TopMetal2. CI runs it on the drawn core.

| Cell | Area (um2) |
|---|---|
| ps_bias | 1233 |
| ps_comp | 1339 |
| ps_lsdown | 96 |
| ps_swshare | 302 |
| ps_swdis | 247 |
| ps_rdis | 1099 |
| ps_cint | 29211 |

## Results

All figures below are from one whole `signoff run signoff/pocketsense.toml` on this machine, with the
seven cells of the drawn core extracted from their layouts and the rest of the channel as schematics
(buffer, string, charge switch, level-up shifters, test mux, Ctest and the kit's pad cell). The
columns are the four corners of the locked limits: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs
passives), ss_hot (3.0 V, 125 C, wcs) and ff_cold (3.6 V, -40 C, bcs).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| count at 70 pF (conv) | 670 to 760 at tt | 703 | 1088 | 743 | 571 |
| count step, 70 to 72 pF (conv) | 2 or more | 6 | 11 | 8 | 5 |
| conversion time at 70 pF, charge to done (conv) | 12.5 us | 7.92 us | 11.77 us | 8.32 us | 6.60 us |
| power while converting (conv) | 8.5 mW at tt | 5.21 mW | | | |
| Vref at the crossing against the start of discharge (conv, own row) | 0.2 mV | 0.073 mV | 0.058 mV | 0.033 mV | 0.104 mV |
| Vcharge error at 600 ns (charge) | 2 mV | 0.11 mV | 0.04 mV | no result | 0.03 mV |
| highest Vcp above its settled value while charging (charge, own row) | 100 mV | 68.2 mV | 84.7 mV | no result | 59.6 mV |
| buffer phase margin, worst of 2 to 72 pF (pm) | 55 deg | 67.7 deg | 66.0 deg | 70.2 deg | 61.3 deg |
| the same, worst while sourcing 0.2 to 2 mA into 72 pF behind 500 ohm (pm, own row) | 55 deg | 64.6 deg | 62.0 deg | 66.0 deg | 74.7 deg |
| the same, with the charge switch held open (pmopen, own row) | 55 deg | 78.2 deg | 77.2 deg | 80.5 deg | 77.3 deg |
| comparator delay to the logic input (cdelay) | 150 ns | 40.7 ns | 56.2 ns | 28.0 ns | 40.0 ns |
| test-mode count against the equation (tmode) | 3 % | 0.22 % | 0.09 % | 0.10 % | 0.07 % |
| bias start-up after the supply ramp (startup) | 5 us | 0 us | 0 us | 0 us | 0 us |
| highest switch enable in power-up (powerup, own row) | 0.3 V | 0.08 V | 0.07 V | 0.08 V | 0.09 V |
| input noise referred to Cext at 30 pF (noise, .noise estimate) | 0.1 pF, stretch | 0.015 pF | | | |
| comparator offset sigma, 30 samples (offset) | 3 mV, stretch | 1.25 mV | | | |

Over 8 mismatch samples at tt the test-mode error is 0.02 to 0.85 % (3 %), the highest power-up enable
0.077 to 0.085 V, and the buffer's margin while sourcing 0.2 and 2 mA is 61.9 deg at worst (55 deg).
From the rising edge of start to done, which is the time a host sees, the 70 pF conversion takes
7.95, 11.80, 8.35 and 6.63 us at tt, ss_cold, ss_hot and ff_cold (conv.t_start_done_us, same run).

The charge bench still gives no result at ss_hot. The transient stops about 2 ns after charge is
asserted, before the buffer has responded, on a protection diode of the pad cell at 125 C, so
vcharge_settle, charge_slew_current and charge_overshoot stand on `signoff/pending` there. The conv
bench passes the same charge phase at ss_hot. `signoff/pending` also holds every part of the
specification that is not built yet (the real-number model, the logic bench and flow, the model and
logic faults, the tester window procedure and the datasheet). The planted faults of ps_bias without its
start-up device and of ps_swdis without its substrate tie are caught by bias_startup, by LVS and by
the own rule check. doc/crossings.md gives the range crossings.

## Set-up

The project needs the machine's tools: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus
Verilog 13 (also as ngspice's d_cosim library), Magic and Netgen, Python 3 with pytest, gdstk and the
klayout module, and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a run
whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure stands on
`signoff/pending`.

Convert a 70 pF electrode at typical and print the count (with the 72 pF step, time and power):

    make convert

Draw the core and check its two own rules, then run the tests and both sign-off configurations:

    make rules
    make test

The range crossings run outside CI, and doc/crossings.md records them. They take over half an hour on
8 cores, because the charge bench crawls at the 125 C crossings until its 30-minute limit:

    make crossings

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per leaf block, and ps_afe, which wires them |
| rtl/ | ps_core.sv (sequencer, counter, synchronisers) and its d_cosim wrapper |
| benches/ | ngspice testbenches, one per figure group |
| sizing/ | gm/ID and comparator delay tables with their generators, OTA sizing, conversion equations |
| layout/ | the drawing script of the core, the own rule check (LU.b and wide-line space), the comparator's picture |
| crossings/ | the configuration of the range crossings, outside signoff/ so that CI does not run it |
| signoff/ | the locked limits, the configuration with the project's own rows, and pending |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review table, failure notes, run times |

# pocketsense datasheet

pocketsense is a single-channel capacitive touch front end on IHP SG13G2. It turns the capacitance of
one electrode (20 to 70 pF behind up to 500 ohm) into an 11-bit count in under 12.5 us, and resolves a
2 pF touch on 70 pF. The analog front end runs on sg13_hv devices from a 3.0 to 3.6 V supply, and the
sequencer and counter on sg13g2_stdcell from 1.08 to 1.32 V.

Each conversion charges the electrode to Vcp = 2.0 V, shares its charge with the internal
Cint = 40 pF, and lets Cint discharge through R = 150 kohm while a 100 MHz counter runs. The counter
stops when the comparator sees Vint fall through Vref = 0.4 V, so the count is the time

    Tref = R * Cint * ln((Vcp / Vref) * Cext / (Cext + Cint))

in clock periods, plus a fixed delay of about 4 counts. Vcp and Vref are taps of one resistor string
that the buffer drives, so Vcp/Vref = 5 is a resistor ratio and neither the 1.2 V reference nor the
supply enters the count.

## Block diagram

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
  ps_supmon -- hold --> ps_lsup x6 (every output low until vdda and vddd are up)
```

## Pins

The IP is delivered as two blocks: ps_afe, the analog front end (circuits/ps_afe.sp with its leaf
cells), and ps_core, the sequencer and counter (rtl/ps_core.sv). ps_core's phase and mode outputs
drive ps_afe's inputs of the same names, and ps_afe's cmp drives ps_core's cmp. Each of these nets
crosses from vddd logic into ps_afe, so ps_afe's level shifters take them at vddd levels. In our
benches every such net is driven by a kit cell (sg13g2_buf_1) at vddd.

| Block | Pin | Direction | Domain | Function |
|---|---|---|---|---|
| ps_afe | vdda | supply | 3.3 V | analog supply |
| ps_afe | vssa | supply | ground | the one ground of the analog and logic parts |
| ps_afe | vddd | supply | 1.2 V | low side of the level shifters |
| ps_afe | vref12 | in | analog | 1.2 V reference, high impedance (the gate of the buffer) |
| ps_afe | pad | inout | analog | electrode, to the pad terminal of sg13g2_IOPadAnalog |
| ps_afe | atest | out | analog | Vint while atest_en is high, held at vssa otherwise |
| ps_afe | ph_charge, ph_share, ph_rdis, ph_dis | in | vddd | switch phases from ps_core |
| ps_afe | tmode, atest_en | in | vddd | from ps_core's tmode_q and atest_en_q |
| ps_afe | cmp | out | vddd | comparator output, high while Vint is above Vref |
| ps_core | clk | in | vddd | 100 MHz count clock |
| ps_core | rst_n | in | vddd | asynchronous reset, active low |
| ps_core | start | in | vddd | a rising edge starts one conversion |
| ps_core | cmp | in | vddd | from ps_afe's cmp |
| ps_core | tmode | in | vddd | high: the on-chip 30 pF replaces the pad |
| ps_core | atest_en | in | vddd | high: Vint is routed to atest |
| ps_core | ph_charge, ph_share, ph_rdis, ph_dis | out | vddd | switch phases, to ps_afe |
| ps_core | tmode_q, atest_en_q | out | vddd | the modes held through a conversion, to ps_afe |
| ps_core | count[10:0] | out | vddd | last count, latched 3 cycles before done |
| ps_core | done | out | vddd | one-cycle pulse after count is valid |
| ps_core | ovf | out | vddd | the counter reached 2047 with no trip |
| ps_core | err | out | vddd | the comparator was low when discharge began |

ps_core's own supply and ground are the standard-cell rails (vddd and vssa).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda | 3.0 | 3.3 | 3.6 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| vref12 | | 1.2 | | V |
| junction temperature | -40 | 27 | 125 | C |
| clk frequency | | 100 | | MHz |
| electrode capacitance Cext | 20 | | 70 | pF |
| electrode series resistance | 0 | | 500 | ohm |

## Power-up

Either supply may come up first. ps_supmon drives one hold line into every level-up shifter, and
while hold is high every switch enable and test gate stays low, so no switch closes with one supply
missing. hold falls once vddd is above 0.70 to 0.91 V with vdda up, and once vdda is above 1.83 to
2.26 V with vddd up (supmon, at the four corners). Both of its tests are still relative, so with the
two supplies ramping together over 100 us at the fast 125 C crossings it lets go with vddd at about
0.46 V and vdda at 1.28 V (review R20, on signoff/pending).

hold does not reset ps_core. The host must therefore hold rst_n low until vddd and vdda are both
within their operating range. In reset ph_dis is high, so Cint is held empty, and the other phases
are low. ps_core does not synchronise the release of rst_n, so it should be released in IDLE with
start low (doc/ps_core.md), and no conversion starts before the next rising edge of start.

## Absolute maximum ratings

No stress test of this IP was run. The limits below are the kit's own device ratings, which every
pin must respect, from the SG13G2 Process Specification (Rev. 1.2, sections 2.1, 2.4 and 2.5) and the
pad cell's netlist in the kit's sg13g2_io library.

| Parameter | Limit | Source |
|---|---|---|
| vdda to vssa, and any ps_afe node on thick-oxide devices | 3.3 V of gate-source voltage at 27 C, as the condition of the thick-oxide tables (NMOS for a drawn length of 0.6 um or more, PMOS 0.5 um or more) | Process Specification, 2.4 HV-NMOS and 2.5 HV-PMOS |
| drain to source, thick-oxide MOS | 5.3 V (the lowest breakdown voltage) | the same sections |
| vddd to vssa | 1.65 V of gate-source voltage at 125 C | Process Specification, 2.1 NMOS |
| drain to source, thin-oxide NMOS | 2.0 V (the lowest breakdown voltage) | the same section |
| well junctions | 12 V | 2.4 and 2.5 |
| pad and atest | vssa to vdda, beyond which the pad cell's clamp diodes conduct | sg13g2_IOPadAnalog in the kit's IO netlist |

Note that the specification runs vdda up to 3.6 V, above the 3.3 V that heads the process
specification's thick-oxide tables, and that the switches, shifters and many other NMOS devices here
are drawn at the kit's shortest thick-oxide length of 0.45 um. The kit's models were run at 3.6 V at
every corner, but the kit's documents on this machine give no lifetime figure there, so a product
must have the thick-oxide rating at 3.6 V confirmed before it relies on that end of the range.

## ESD protection

The electrode pin is the kit's analog pad cell, sg13g2_IOPadAnalog, with iovdd on vdda and vdd on
vddd. By the kit's IO netlist it holds, between the pad and iovss, twenty gate-grounded thick-oxide
NMOS fingers (0.6 um by 4.4 um each) and two dantenna diodes (27.78 um by 1.26 um), and between the
pad and iovdd forty thick-oxide PMOS fingers held off (0.6 um by 6.66 um) and two dpantenna diodes.
A secondary stage of a 2-square rppd (about 600 ohm) and two small diodes leads to its padres
terminal.

The charge and share switches connect at the pad terminal, not at padres, because the 600 ohm of the
secondary stage in the charge path alone would break the 600 ns charge row (review R3). Their
junctions are therefore protected by the primary clamps alone, and the chip's supply pads must carry
the rail clamps (the kit's sg13g2_IOPadIOVdd and sg13g2_IOPadVdd hold RC-triggered clamps). The
kit's layout rules (SG13G2 Layout Rules Rev. 0.4, section 6.8, ESD Protection Devices) refer to
separate ESD documents for the protection level. Those are not part of the kit on this machine, so
this datasheet gives no HBM or CDM figure.

## Conversion

A rising edge of start runs one conversion. The sequencer's phases, in cycles of the 100 MHz clock, are
below. Each gap keeps break-before-make at the switch gates after the level shifters.

| Phase | Switches on | Cycles |
|---|---|---|
| start synchroniser | none | 2 to 3 |
| charge | charge, dis (Cint emptied) | 60 |
| gap | none | 4 |
| share | share | 15 |
| gap | none | 4 |
| discharge | rdis, counter running until the comparator falls | count + 3 |
| end | dis | 3, then done |

From the rising edge of start to done a 70 pF conversion takes 7.95 us at typical and 11.81 us at
ss_cold, the slowest corner. count, ovf and err change together on the edge that ends discharge, 3
cycles before done (see Timing below). A start
edge during a conversion is ignored, and tmode and atest_en are taken only between conversions, so a
conversion always finishes in the mode it started in. rst_n is asynchronous and abandons a conversion
without done, with Cint emptied at once. doc/ps_core.md describes the sequencer in full.

### Timing

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| clk frequency | | 100 | | MHz |
| start high, and start low between conversions | 3 | | | clk cycles |
| rising edge of start to ph_charge | 2 | | 3 | clk cycles |
| count, ovf and err valid before done rises | | 3 | | clk cycles |
| done high | | 1 | | clk cycle |
| vdda current between conversions, tt | | 0.65 | | mA |
| settled supplies to the first valid count, tt | | 16.1 | | us |
| settled supplies to the first valid count, ss_cold | | 23.8 | | us |

The phase lengths and the count's scale are set for a 100 MHz clock, which is the only frequency the
benches and the flow were run at (conv at every corner, and the flow at 100 MHz with 6.56 ns of setup
slack at the slow corner). A slower clock lengthens the charge and share phases and lowers every count
in proportion, so the host must then scale its baselines. start passes a two-flop synchroniser before
its edge detector, so a pulse shorter than 3 cycles, or a gap shorter than 3 cycles between two pulses,
may be missed (review S2).

count, ovf and err are latched together on the clock edge that ends discharge, 3 cycles before done,
and held until the edge that ends the next conversion's discharge. A host may read them on done, or at
any time until the next conversion's discharge ends.

Between conversions the channel draws 0.65 mA from vdda at tt, nearly all of it the buffer (0.54 mA, charge bench, `iq_ota_ma`),
which stays on to hold Vcp and Vref (conv, `idle_ma`, averaged over 0.45 us before the first start).
After power-up, the supply monitor releases the level shifters once both supplies are up, the bias
starts at once (startup bench, 0 us at every corner), and Vcp settles within 2 mV of its final value
0.19 us after the 1 us supply ramp ends at tt (conv, `vcp_ready_us`). The first conversion after power-up
charges the electrode from 0 V and is discarded by every bench, as a host should discard it (review R8).
The first valid count therefore arrives with the second done, two start-to-done times after Vcp has
settled: about 16.1 us at tt and 24.0 us at ss_cold.

The count is

    count = floor((Tref + t_delay) / 10 ns)

where t_delay is the level shifter's delay to the rdis switch plus the comparator and level-down
shifter's delay from the crossing to the logic, about 40 ns at typical. The sequencer has already
taken its two synchroniser cycles off.

### What the count means

The count follows R and Cint, which move with the process and temperature. At 70 pF it runs from
571 counts (ff_cold) to 1089 (ss_cold) over the sign-off corners, and down to 390 at the fast-and-hot
crossing (ff_hot_low, doc/crossings.md). A 2 pF touch moves it by 5 to 10 counts at the corners and
by 3 at that crossing, the thinnest step anywhere in the ranges. A host must therefore
never compare the count with a fixed threshold. It tracks a slowly updated baseline for each electrode
and detects a touch as a fast rise above that baseline. The test mode's count, taken on the on-chip
30 pF, gives a reference for each die and each temperature: the ratio of an electrode's count to the
test-mode count removes most of the R·Cint spread, which moves both alike.

## Buffer

ps_ota drives Vcp and, through the string, Vref. It is a load-compensated folded cascode with no
Miller capacitor, class AB in both directions. Its input is a pair of flipped voltage followers:
the source of each pair device sits one follower drive above the other input, so each device sees
the whole input difference, and a shunt PMOS supplies whatever current the device draws. The push
device copies the right shunt straight onto Vcp, a second copy feeds the fold's mirror, and the
fold's NMOS cascode is the pull device. The output current is twice the pair's difference. At rest
the push device carries 130 uA (80 uA of it for the string) and the pull device 55 uA at typical.
When the charge switch closes and Vcp collapses onto the electrode, the right pair device takes up
to 3.5 mA, the pull device turns off, and the push device sources until Vcp is back. No threshold
or integrator sets the switch-over, so the buffer brings Vcp to its level from below. Vcp/Vref
stays a string ratio, so nothing in the count moves.

sizing/size_ota.py sizes the buffer at ss_cold from the gm/ID tables, with the pull device's rest
current as the constraint that sets the pair (at least 20 uA at ss_cold, so the fold stays on
through the settling tail), and estimates the margin over 2 to 72 pF with 0 and 500 ohm.

| Figure | size_ota.py estimate, ss_cold | bench, ss_cold |
|---|---|---|
| push and pull devices at rest | 96 and 24 uA | 98 and 26 uA (pm bench, operating point) |
| the same at ff_hot_low | 201 and 115 uA | 204 and 119 uA |
| fb node capacitance | 0.92 pF | 0.80 pF (gate capacitances at the operating point) |
| loop gain at DC, string loaded | 35.8 dB | 37.9 dB (pm, 2 pF) |
| margin at 2 pF | 77.8 deg at 23.8 MHz | 73.2 deg at 15.8 MHz (pm) |
| margin at 72 pF behind 500 ohm | 115.9 deg | 111.3 deg (pm) |

The estimate uses one pole each for the fold, the follower loop and the mirror, and reads high by
up to 5 deg.

| Buffer figure (charge and pm benches) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Vcp | 1.976 V | 1.976 V | 1.975 V | 1.977 V |
| buffer current at rest | 0.54 mA | 0.38 mA | 0.63 mA | 0.51 mA |
| peak charge current, 0 and 500 ohm, from 0.2 V | 3.0 and 1.7 mA | 2.9 and 1.7 mA | 2.5 and 1.4 mA | 3.5 and 1.9 mA |

Vcp sits 23 to 25 mV under 2.0 V. The string loads the buffer's output to 38 dB of loop gain, and
Vref follows Vcp by the string ratio, so the offset does not enter the count. These figures are
from `signoff run signoff/pocketsense.toml` on the commit that carries this buffer, schematic buffer
with the drawn core extracted, and the ss_hot column is taken from 0.2 V, where the charge from 0 V
stops in ngspice (review R15).

## Results

The figures below are from `signoff run signoff/pocketsense.toml` on this machine, on the commit
that carries the class-AB buffer (doc/runtime.md, "Class-AB buffer"). The seven cells of the drawn
core are simulated as extracted from their layout, and the rest of the channel (buffer, string,
charge switch, level-up shifters, supply monitor, test mux, Ctest and the kit's pad cell) as
schematics. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives), ss_hot (3.0 V,
125 C, wcs passives) and ff_cold (3.6 V, -40 C, bcs passives), with vddd at 1.2, 1.08, 1.08 and
1.32 V.

### Conversion

| Figure (bench) | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| count at 70 pF (conv) | 670 to 760 at tt, 300 to 1500 | 703 | 1089 | 743 | 571 |
| count step, 70 to 72 pF (conv) | 2 or more | 6 | 10 | 7 | 5 |
| conversion time at 70 pF, charge to done (conv) | 12.5 us | 7.92 us | 11.78 us | 8.32 us | 6.60 us |
| start to done at 70 pF (conv) | | 7.95 us | 11.81 us | 8.35 us | 6.63 us |
| analog power while converting (conv) | 8.5 mW at tt | 2.26 mW | | | |
| test-mode count against the equation (tmode) | 3 % | 0.21 % | 0.08 % | 0.10 % | 0.07 % |
| model against transistors, Tref at 30 pF (model) | 2 % | 0.026 % | 0.001 % | 0.003 % | 0.053 % |

Over 8 mismatch samples at tt the test-mode count lies 0.02 to 0.53 % from the equation.

### Blocks

| Figure (bench) | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Vcharge error 600 ns into charge, from 0 V (charge) | 2 mV | 0.097 mV | 0.123 mV | no result | 0.043 mV |
| the same from 0.2 V, 0 and 500 ohm (charge, own row) | 1.8 mV | | | 0.197 mV | |
| the same from 0.2 V behind 500 ohm, 8 samples (charge, own row) | 1.8 mV | 0.129 mV | 0.109 mV | | |
| peak charge current, from 0 V (charge) | 0.8 mA | 1.93 mA | 1.99 mA | no result | 2.19 mA |
| the same from 0.2 V, 0 and 500 ohm (charge, own row) | 0.8 mA | | | 1.45 mA | |
| Vcp overshoot while charging from 0 V behind 500 ohm (charge, own row) | 100 mV | 0.30 mV | 3.42 mV | no result | 1.01 mV |
| the same from 0.2 V, 0 and 500 ohm (charge, own row) | 90 mV | | | 2.14 mV | |
| the same from 0.2 V with no series resistance (charge, own row) | 90 mV | 5.31 mV | 6.58 mV | | 6.70 mV |
| crossings of the settled Vcp after its peak (charge, own rows) | 2 | 0 | 0 | 0 | 1 |
| undershoot after the peak (charge, own rows) | 10 mV, 9 mV from 0.2 V | 0 mV | 0.40 mV | 0 mV | 1.88 mV |
| push and pull devices both over 0.1 mA (charge, own rows) | 30 ns | 0 ns | 0 ns | 0 ns | 0 ns |
| output current under half the string current after Vcp's peak (charge, own rows) | 50 ns | never | never | never | never |
| buffer phase margin, 2 to 72 pF, 0 and 500 ohm (pm) | 55 deg | 71.9 deg | 73.2 deg | 75.0 deg | 68.3 deg |
| margin while sourcing 0.2 to 2 mA behind 500 ohm (pm, own row) | 55 deg | 106.9 deg | 101.8 deg | 107.8 deg | 104.1 deg |
| margin while sourcing 0 to 2 mA through the charge switch, 0 and 500 ohm (pmsource, own row) | 55 deg | 84.4 deg | 85.7 deg | 89.2 deg | 79.6 deg |
| the same at 3 and 3.5 mA with no series resistance (pmsource, own row) | 55 deg | 89.4 deg | 89.6 deg | 91.7 deg | 87.6 deg |
| margin with the charge switch open (pmopen, own row) | 55 deg | 71.5 deg | 72.9 deg | 74.6 deg | 68.0 deg |
| Vref at the crossing against the start of discharge (conv, own row) | 0.2 mV | 0.084 mV | 0.068 mV | 0.067 mV | 0.105 mV |
| comparator delay to the logic input (cdelay) | 150 ns | 40.7 ns | 56.2 ns | 28.0 ns | 40.0 ns |
| bias start-up after the supply ramp (startup) | 5 us | 0 us | 0 us | 0 us | 0 us |
| highest switch enable, vdda up with vddd at 0 (powerup, own row) | 0.3 V | 0.050 V | 0.054 V | 0.050 V | 0.053 V |
| the same, both supplies together over 1 and 100 us (powerup, own row) | 0.3 V | 0.060 V | 0.062 V | 0.060 V | 0.063 V |
| the same, vddd first (powerup, own row) | 0.3 V | 0.060 V | 0.064 V | 0.054 V | 0.064 V |
| the same, vdda first (powerup, own row) | 0.3 V | 0.061 V | 0.062 V | 0.061 V | 0.063 V |
| vddd at which the supply monitor lets go (supmon, own row) | 0.6 to 1.0 V | 0.81 V | 0.91 V | 0.70 V | 0.89 V |
| vdda at which the supply monitor lets go, vddd up (supmon, own row) | 1.5 to 2.7 V | 2.07 V | 2.07 V | 1.83 V | 2.26 V |
| monitor hysteresis on vddd and vdda (supmon, own rows) | 30 and 50 mV | 67 and 170 mV | 49 and 156 mV | 91 and 188 mV | 52 and 177 mV |
| supply monitor current (supmon, own row) | 3 uA | 1.02 uA | 1.04 uA | 0.54 uA | 1.88 uA |
| input noise referred to Cext at 30 pF (noise, .noise estimate) | 0.1 pF, stretch | 0.015 pF | | | |
| comparator offset sigma, 30 samples (offset) | 3 mV, stretch | 1.25 mV | | | |

Every margin row is also taken in 8 mismatch samples at every corner. The worst sample gives
67.3 deg at rest with 2 pF (pm, ff_cold), 100.7 deg while sourcing 2 mA behind 500 ohm (pm,
ss_cold), 87.0 deg through the charge switch (pmsource, ff_cold) and 67.1 deg with the switch open
(pmopen, ff_cold). The margin plot under Curves shows the spread of each row at each corner. In 8
samples at tt and ss_cold the electrode settles to 0.02 to 0.13 mV at 600 ns from 0.2 V behind
500 ohm, and with no series resistance Vcp overshoots by 7.5 mV at most.

The buffer never pulls its output current under half the string current after Vcp's peak, so the
release rows miss (see Figures not met). Vcp reaches its level from below, and at its peak the
electrode still draws current.

### Drawn core

The seven drawn cells (ps_bias, ps_comp, ps_lsdown, ps_swshare, ps_swdis, ps_rdis and ps_cint) are
checked alone by `signoff run signoff/pocketsense_core.toml`: zero DRC errors and an LVS match for
each, and a comparator-delay bench of drawn cells only, in which 70 pF behind 500 ohm is shared onto
Cint and discharged through the rdis switch and R into the comparator and the level-down shifter.

| Figure (bench) | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| comparator delay, drawn cells extracted (cdelay) | 150 ns | 40.7 ns | 56.2 ns | 28.0 ns | 40.0 ns |
| comparator offset sigma, 30 samples (offset) | 3 mV, stretch | 0.84 mV | | | |

Both offset figures are the same extracted ps_comp, each over 30 fixed-seed samples. The offset bench of
signoff/pocketsense.toml also holds a diode-connected device on the OTA's bias line, which the core's
bench lacks, so every sample draws its mismatch differently and the two sigmas are two estimates of
one spread. Taken together, the 60 samples give 1.06 mV.

| Cell | Area (um2) |
|---|---|
| ps_bias | 1233 |
| ps_comp | 1339 |
| ps_lsdown | 96 |
| ps_swshare | 302 |
| ps_swdis | 247 |
| ps_rdis | 1099 |
| ps_cint | 29211 |

### Logic

ps_core runs its own benches in Icarus with the real-number model, and the kit's stock OpenROAD
flow at 100 MHz with slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate on
cells and nets, early and late.

| Figure (bench) | Limit | Result |
|---|---|---|
| failed checks of the self-checking bench (logic) | 0 | 0 of 326 |
| unknown outputs after reset (logic) | 0 | 0 of 960 |
| detailed-route violations (flow) | 0 | 0 |
| worst setup slack, slow and fast (flow) | 0 ns | 6.562 ns |
| worst hold slack, slow and fast (flow) | 0 ns | 0.095 ns |
| derate read back from the timing session (flow) | 5 % | 5.00 % |
| logic power at 100 MHz, typical (flow) | stretch | 0.573 mW |
| analog and logic power at tt | 8.5 mW | 2.83 mW |

### Count against Cext

The real-number model (model/ps_afe.sv) takes every parameter from short block runs of the same
netlist at each corner, and agrees with the transistors on Tref within 0.31 % at 20, 30 and 70 pF at
every corner (doc/linearity.md). The curve below runs it with ps_core from 20 to 70 pF in 1 pF steps
(`make linearity`), and the points are transistor conversions at 30 pF (the convert bench,
`signoff sim benches/convert.toml convert --at cext=30p` at the four corners) and 70 pF (conv, in the
release run of the Results above).
At 30 pF the transistors give 468, 694, 474 and 396 counts at tt, ss_cold, ss_hot and ff_cold, against the model's 468, 693, 473 and 396. The model's count follows the equation within 1.06 counts everywhere. Because the conversion is
logarithmic, the slope falls from 13 to 28 counts/pF at 20 pF to 2.5 to 5.6 counts/pF at 70 pF.

![Count against Cext at the four corners: model (lines) and transistors (points)](count_cext.png)

| Corner | 20 pF | 30 pF | 50 pF | 70 pF | Slope at 70 pF |
|---|---|---|---|---|---|
| tt | 319 | 468 | 622 | 704 | 3.40 counts/pF |
| ss_cold | 448 | 693 | 952 | 1089 | 5.60 counts/pF |
| ss_hot | 305 | 473 | 650 | 744 | 3.77 counts/pF |
| ff_cold | 284 | 396 | 511 | 572 | 2.51 counts/pF |

These counts are from the model with parameters from the block runs of the extracted core (`make
linearity`, doc/linearity.md), made on the channel with the released buffer and its 120 ohm charge
path. The class-AB buffer changes neither the string ratio nor the share path, and conv counts 703
at 70 pF and tt with it (704 before), but `make linearity` and `make window` were not run again.

### Curves

The discharge and the comparator's trip in a test-mode conversion at tt (tester/trip.sp, extracted
core):

![Vint, Vref and the comparator output around the trip](trip.png)

The buffer's phase margin against its load (pm bench) and against the DC current it sources through
the closed charge switch and the pad cell (pmsource bench), at the four corners, with no series
resistance (solid) and behind 500 ohm (dashed), from `python3 doc/plots.py pm`:

![Buffer phase margin against load and output current](buffer_pm.png)

The drawn comparator, with its input pair in common centroid between dummies:

![Drawn comparator](layout_comparator.png)

## Production test

Each die is tested in test mode at 27 C with the pad open. tmode steers the charge and share switches
to the on-chip 30 pF, and atest_en routes Vint to the atest pin, where the tester digitizes the share
plateau and the discharge. tester/tref.py extracts Tref from that record, from the end of the plateau
to the crossing of 0.4 V. The tester holds the count and Tref to the window below, which `make
window` derives from test-mode runs at 27 C with slow, typical and fast transistors and passives
(tester/window.toml, extracted core), widened by guard bands for mismatch, quantisation and the
tester's own accuracy. doc/production_test.md gives the procedure, the runs and the guard bands.

| Measure | Low | High |
|---|---|---|
| count, test pin off | 307 | 646 |
| count, test pin on (1 Mohm, 5 pF) | 281 | 554 |
| Tref at 0.4 V, test pin on | 2.741 us | 5.450 us |

A good fast die at 27 C gives 313 counts with the pin off, 287 with it on and a Tref of 2.809 us, inside
the window. The window is not taken from the four sign-off corners, since their only fast passives
are at -40 C. The tester's 1 Mohm input lies across R while atest_en is high and lowers the count by
8 to 14 %, so the window with the pin on holds for that load only.

## Error flags

| Flag | Set when | Count | Typical cause |
|---|---|---|---|
| err | the comparator is already low on the first discharge cycle, because the shared level is below Vref | 0 | an open electrode, or one shorted to ground; any Cext below about 10 pF |
| ovf | the counter reaches 2047 with the comparator still high | 2047 | a discharge far too slow, such as an open R path or a comparator stuck high |

Both flags are written with the count at the end of each conversion, so one good conversion clears
them. Note that a large electrode cannot set ovf. Tref never exceeds R·Cint·ln(Vcp/Vref), whatever
Cext is. That is 9.66 us with the nominal 150 kohm and 40 pF, and 9.75 us or 978 counts with the
model's tt parameters, which add Cvint to Cint. An electrode above the range charges only partly
in the 600 ns charge phase and gives a count that depends on the conversion before.

## Figures not met

| Figure | Status | Reason |
|---|---|---|
| Vcharge error, peak charge current, Vcp overshoot, crossings, undershoot and overlap at ss_hot from 0 V (charge) | no result | in ngspice the area diode of the dantenna in the kit's pad cell steps its reverse current 1000-fold at 0.103 V, and at 125 C the charge from 0 V stops there 2 ns after charge is asserted (review R15). The same bench from 0.2 V stands in with limits cut by a tenth and meets them: 0.197 mV, 1.45 mA and 2.14 mV |
| Buffer release after Vcp's peak (charge, own rows) | missed | the output current falls to 62.6 to 75.2 uA after the peak, against 36 to 44 uA (half the string current) within 50 ns, at every corner, in every sample and at every crossing. The buffer brings Vcp to its level from below with 8 mV of overshoot at most, and at the peak the electrode still draws current. Falling under half the string current would take about 12 mV of overshoot. doc/failures.md records the sizings tried |
| Push and pull overlap at the range crossing ff_hot_low (charge, `make crossings`) | missed | the pull device rests at 119 uA there, over the 0.1 mA level, so the overlap counts the whole run after the charge (2673 to 2801 ns against 30 ns). The constant-gm bias gives 2.35 times its ss_cold current there. Every sign-off corner and the other two crossings give 0 ns. Three recorded attempts at the rest point traded this against the settling at ss_cold (doc/failures.md) |

The eight-channel front end with per-channel phase timing is the next step and is not part of this
IP.

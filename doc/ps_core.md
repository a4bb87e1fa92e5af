# ps_core

ps_core is the sequencer and counter of the channel. A rising edge of start runs one conversion: it charges the electrode with Cint emptied, shares the charge onto Cint, and then discharges Cint through R while an 11-bit counter runs on the 100 MHz clock. The counter stops when the synchronised comparator output falls, and the count is latched with its flags and announced by a one-cycle done pulse. It is written in rtl/ps_core.sv, runs from vddd on sg13g2_stdcell, and every input except clk and rst_n passes through a two-flop synchroniser.

## Ports

| Port | Dir | Use |
|---|---|---|
| clk | in | 100 MHz count clock |
| rst_n | in | asynchronous reset, active low |
| start | in | a synchronised rising edge in IDLE starts one conversion |
| cmp | in | comparator, high while Vint is above Vref |
| tmode | in | test mode request, taken in IDLE |
| atest_en | in | test pin request, taken in IDLE |
| ph_charge | out | charge switch, electrode (or ps_ctest) to Vcp |
| ph_share | out | share switch, electrode (or ps_ctest) to Cint |
| ph_rdis | out | discharge of Cint through R, counter running |
| ph_dis | out | Cint emptied to vssa |
| tmode_q | out | test mode for ps_testmux, held through a conversion |
| atest_en_q | out | atest switch, held through a conversion |
| count[10:0] | out | last count, held until the next conversion ends |
| done | out | one-cycle pulse when count, ovf and err are valid |
| ovf | out | the counter reached 2047 with cmp still high |
| err | out | cmp was already low when discharge began |

Every output is a register, so no decode glitch reaches a level shifter or a switch.

## Conversion

| State | Outputs high | Cycles |
|---|---|---|
| IDLE | ph_dis | until a start edge |
| CHARGE | ph_charge, ph_dis | 60 |
| GAP1 | none | 4 |
| SHARE | ph_share | 15 |
| GAP2 | none | 4 |
| DISCHARGE | ph_rdis | count + 3, at most 2048 |
| FINISH | ph_dis | 3 |

ph_charge rises on the second clock edge after the one that first samples start high (the second synchroniser stage and the edge detector). done is high during the first IDLE cycle after FINISH, and the count was latched 3 cycles before it, on the edge that ends DISCHARGE. A 70 pF conversion at typical therefore takes 793 cycles from ph_charge to done, with the model's 704 counts (model parameters of the tt corner, table below).

### Count

ph_rdis rises on a clock edge E0. Say cmp falls a time t later. The first edge that samples it low is E(m) with m = floor(t/T) + 1, and the second synchroniser stage shows it at E(m+2), when the counter holds m + 1. The two synchroniser cycles are taken off, so

count = floor(t / T), T = 10 ns

with no further fixed offset. In the channel t is Tref plus the shifter delay from ph_rdis to the rdis switch and the comparator's delay from the Vref crossing to the logic. For the real-number model that is t = Tref + t_shift_ns + t_cmp_ns (1.16 ns and 38.9 ns at tt, from the model bench's block runs in doc/linearity.md).

### Flags

err is set when cmp is already low on the first DISCHARGE cycle, which means Vint was below Vref at the end of GAP2 (an open electrode shares too little charge). The conversion then ends at once with count 0. ovf is set when cmp is still high with the counter at 2047. The conversion ends with count 2047. Both flags are written together with the count at the end of each conversion, so one good conversion clears them.

Note that ovf cannot come from a large electrode. Tref is bounded by R·Cint·ln(Vcp/Vref) whatever Cext is. That is 9.66 µs with the nominal 150 kohm and 40 pF, and 9.75 µs or 978 counts with the model's tt parameters, which add Cvint to Cint. A very large electrode (2 nF) does not even charge within 60 cycles, so its count depends on the charge left from the conversion before. ovf therefore points at a discharge that is too slow (R open or far too high) or a comparator stuck high.

## Start, reset and test modes during a conversion

start is edge-detected in every state, but only IDLE acts on an edge. An edge during a conversion is consumed and ignored, and a start held high across the end of a conversion does not start another. The conv bench chains conversions by feeding done back into start, which gives exactly one new edge in IDLE.

rst_n asserts asynchronously in every state. ph_dis goes high at once, so Cint is emptied, and the other phases, done, count, ovf, err, tmode_q and atest_en_q go low. The conversion is abandoned without a done pulse, and the next start runs a normal conversion. The release of rst_n is not synchronised inside ps_core. In IDLE with start low a register that misses the release only takes its next value a cycle later, so a release close to a clock edge is harmless there. The flow times recovery and removal against the same 2 ns input delay as the other inputs.

tmode and atest_en are synchronised continuously but copied to tmode_q and atest_en_q only in IDLE, including on the edge that leaves IDLE. A conversion therefore finishes in the mode it started in, and a change during a conversion takes effect in the first IDLE cycle after done. Because start and tmode pass through synchronisers of the same length, raising both together starts a test-mode conversion.

## Verification

### Logic bench

tests/cases/ps_channel_tb.sv runs ps_core with the real-number model of ps_afe (model/ps_afe.sv) in Icarus at the model's default parameters, which are the typical values that the model bench measured on the extracted core. It reads those parameters from the model instance and the phase lengths from ps_core, so it follows any change in either. It prints "N passed, M failed" and each failure.

The expected count comes from the equation with the model's own resistances. The ideal equation takes Vshare = Vcp·(C + c_pad)/(C + c_pad + c_int + c_vint). The bench takes charge and share as the exact RC steps that the model runs instead, so that a resistance too high to settle in 15 share cycles shows as a difference between the two: the source capacitor charges from its level before the conversion towards Vcp for 600 ns, then settles towards the shared voltage for 150 ns with the series capacitance. Tref = r_dis·(c_int + c_vint)·ln(Vint/Vref) follows, and count = floor((Tref + t_shift_ns + t_cmp_ns)/10 ns). Each count must lie within one count of it. With the measured share path (78 ohm and the electrode's 500 ohm) the two equations agree at every capacitance.

| Check | Case |
|---|---|
| count, phase lengths, atest at 0 | every pF from 20 to 72 pF |
| 2 pF step | count at 72 pF at least 2 above 70 pF |
| test mode | c_test + c_ctest and r_test in the equation, with and without atest_en |
| atest | equals vint while atest_en_q is high, 0 while it is low |
| open electrode | pad = 0, err high and count 0 |
| 2 nF | count against the equation, no ovf |
| slow discharge | R four times its value at 70 pF, ovf high and count 2047, then cleared |
| start phase | ten starts 0 to 9 ns after a clock edge at 47 pF |
| start during a conversion | edges in SHARE and DISCHARGE, one conversion with its count |
| reset during a conversion | in CHARGE, SHARE and DISCHARGE, safe phases at once, no done, right next count |
| modes changed | tmode and atest_en raised in SHARE and dropped in DISCHARGE, count in the starting mode |
| whole run | phases never overlap, done lasts one cycle, no output unknown |

`python3 logic/run_logic.py` gave 326 checks passed and 0 failed, all from the model at its typical parameters. Some of the counts:

| Cext (pF) | count | equation as used | ideal equation |
|---|---|---|---|
| 20 | 319 | 319 | 319 |
| 30 | 468 | 468 | 468 |
| 40 | 559 | 559 | 559 |
| 50 | 622 | 622 | 622 |
| 60 | 669 | 669 | 669 |
| 70 | 704 | 704 | 704 |
| 72 | 710 | 710 | 710 |
| test mode | 463 | 463 | 463 |

The 2 pF step on 70 pF is 6 counts. The 2 nF electrode gave 449 counts without ovf. We read the model's waveforms for the 30 pF and test-mode conversions with `+trace` (electrode, ctest, vint, atest, phases and cmp every 100 ns). They show the electrode at Vcp (1.980 V) after charge, vint within 0.1 mV of the electrode after share at 30 pF, and cmp low in the first sample after vint crosses Vref.

### Reset test

tests/cases/ps_core_reset_tb.sv holds sixteen copies of ps_core, one for each level of start, cmp, tmode and atest_en. rst_n starts unknown, as at power-up, and falls at 1 ns. Every output bit of every copy is checked in reset with the clock stopped, in reset with the clock running, and 200 ns after release. It prints unknown_outputs, the number of output bits found X or Z, which was 0 of 960. With count left out of the reset it gives 528. Icarus 13 returns wrong $isunknown results on concatenations, so both benches test each bit with ===.

### Planted fault

tests/faults/core_sync_cycles_kept.patch latches the counter without taking the two synchroniser cycles off, so every count reads 2 high. On a patched copy the logic bench gave 75 failures, and logic_bench failed.

## Implementation

flow/run_flow.py runs the stock ORFS flow of the kit ($FLOW_HOME, platform ihp-sg13g2) with flow/config.mk and flow/ps_core.sdc, on 2 threads. Its logs, results and reports go to $SIGNOFF_DIR/orfs under signoff, and to build/flow otherwise. It then opens the routed design (6_final.odb with the SPEF that the flow extracted) in one OpenROAD session with the slow, fast and typical Liberty files and the final SDC, and reports the figures.

| Setting | Value |
|---|---|
| clock | 10 ns, 0.1 ns uncertainty |
| inputs and outputs | 2 ns delay, sg13g2_buf_1 driving, 10 fF load |
| corners | slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C), both repaired |
| derate | 0.95 early and 1.05 late, on cell and net delays |
| repair margins | setup 0.2 ns, hold 0.1 ns |
| floorplan | 30 % utilisation, placement density 0.60 |
| clock tree | clusters of 8 sinks, buffers every 100 µm |
| routing | tracks at 0.48 µm by 0.42 µm on Metal1 to Metal5, layer adjustment 0.3 |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |

The derate is read back from the session twice. The session writes its SDC, whose derate lines give derate_pct, and the worst register paths at slow (setup) and fast (hold) are reported with and without it. The script stops if their arrival times do not move by the same factors. The power is report_power at the typical corner (1.2 V, 25 °C) with the 100 MHz clock and every input toggling 0.1 times a cycle, propagated through the logic by OpenSTA.

`signoff sim signoff/pocketsense.toml flow --corner tt` gave these figures from the routed layout:

| Figure | Value |
|---|---|
| detailed-route violations | 0 |
| setup slack, slow / fast | 6.562 ns / 7.339 ns |
| hold slack, slow / fast | 0.364 ns / 0.095 ns |
| derate read back | 5.00 % (paths moved by 1.0500 and 0.9500) |
| power at typical | 0.573 mW |
| cells | 350, 5525 µm² without fill |
| bench run time | 100 s (98 s in the flow), 103 s user and 18 s system CPU |

The worst setup path is the recovery check of rst_n, and the worst hold path is a count register holding its own value at the fast corner. The power is above the 0.3 mW that the architecture budgets for ps_core, mostly the clock pins of 55 flip-flops, but with the 5.21 mW that the conv bench gives at typical the total is 5.78 mW, within the 8.5 mW goal.

## Running

| Command | What it runs |
|---|---|
| make logic | both benches, results in build/logic |
| make flow | the flow and its timing session, figures in build/flow.log |
| signoff sim signoff/pocketsense.toml logic --corner tt | the logic rows |
| signoff sim signoff/pocketsense.toml flow --corner tt | the flow rows |
| vvp -n build/logic/ps_channel_tb.vvp +trace | the logic bench with its waveform trace |

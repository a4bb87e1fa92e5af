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
  ps_supmon -- hold --> ps_lsup x6 (every output low until vdda and vddd are up)
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the operating conditions, the
conversion and its timing, the results at each corner, the production test and the curves.

In the last CI run, on a clean clone in a new virtual environment, `signoff run
signoff/pocketsense_core.toml` ended SIGNOFF PASS and `signoff run signoff/pocketsense.toml` ended
SIGNOFF OPEN with 77 of 88 rows met (doc/runtime.md, "Class-AB buffer"). The open rows are on
`signoff/pending`. Seven are the charge bench's figures at ss_hot, whose transient from 0 V stops on
a protection diode of the kit's pad cell at 125 C in ngspice, and rows from 0.2 V stand in for them.
The other four are the buffer's release after Vcp's peak, which a buffer that brings Vcp to its level
from below does not meet. The supply monitor's absolute vdda test, the core's reset on hold and the
eight-channel front end are not built yet and stand on the same list. The datasheet gives each
figure not met with its reason. Only SIGNOFF PASS is signed off, so the channel is not signed off.

The buffer is a class-AB folded cascode with a flipped-voltage-follower input (datasheet, "Buffer").
It draws 0.54 mA at rest at typical, and the channel converts at 2.26 mW there.

## What the count means

The count follows R and Cint, which move with the process and the temperature. At 70 pF it runs
from 571 counts at ff_cold to 1089 at ss_cold over the four sign-off corners, and down to 390 at the
fast-and-hot crossing (fast transistors and passives, 125 C, 3.0 V; doc/crossings.md). A 2 pF touch
moves it by 5 to 10 counts at the corners and by 3 at that crossing. A host therefore never compares
the count with a fixed threshold. It tracks a slowly updated baseline for each electrode and detects
a touch as a fast rise above it. The test mode's count on the on-chip 30 pF gives each die its own
reference, and the ratio of an electrode's count to it removes most of the R·Cint spread.

## Design

| Part | Where | What it is |
|---|---|---|
| front end | circuits/ | one hand-written SPICE subcircuit per block, ps_afe wiring them |
| sequencer and counter | rtl/ps_core.sv | SystemVerilog, described in doc/ps_core.md |
| drawn core | layout/draw_core.py | gdstk script of ps_bias, ps_comp, ps_lsdown, ps_swshare, ps_swdis, ps_rdis and ps_cint |
| real-number model | model/ps_afe.sv | ps_afe's ports and equations, parameters from block runs (doc/linearity.md) |
| production test | tester/ | Tref extractor and pass window from test-mode runs at 27 C (doc/production_test.md) |
| logic flow | flow/ | the kit's stock OpenROAD flow of ps_core at 100 MHz |

The comparator's input pair and mirror load are drawn in common centroid with dummies, the
beta-multiplier pair of ps_bias is interdigitated, the four rhigh segments of ps_rdis lie side by
side between dummies, and the eight Cint units form one 2 by 4 array. The rest of the channel is
simulated as schematics, with estimated wire loads on the routes between blocks.

## Set-up

The project needs the machine's tools: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus
Verilog 13 (also as ngspice's d_cosim library), Magic and Netgen, the kit's OpenROAD flow under `$FLOW_HOME`, Python 3 with the packages of
requirements.txt (gdstk, klayout, matplotlib, numpy, pillow and pytest; `python3 -m pip install -r
requirements.txt`, which `.ci/run` also does), and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a run
whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure stands on
`signoff/pending`.

Convert one electrode at typical, with one discarded conversion before the counted one. CEXT is
70p unless given:

    make convert CEXT=70p

The run prints its phase and the simulated time every half microsecond, names its live log, and
keeps each capacitance in its own folder (build/convert/cext_70p/), so two runs can be compared. At
70 pF it took 4 min 44 s on this machine, with one ngspice thread while other runs shared the cores.
It ends with a short result:

    pocketsense at typical, 70 pF behind 500 ohm
      count        704
      equation     698.5  (R 150 kohm, Cint 40 pF, Vcp/Vref 5, and this run's 40.5 ns of comparator and shifter delay)
      Tref         6.999 us from the rdis switch closing to Vint crossing Vref (equation 6.945 us)
      share level  1.262 V on Vint when discharge starts (2.0 V x Cext/(Cext + Cint) is 1.273 V)
      err, ovf     0, 0
      conversion   7.93 us from charge to done
      extracted    ps_bias, ps_swshare, ps_swdis, ps_rdis, ps_cint, ps_comp, ps_lsdown
      schematic    ps_ota, ps_refdiv, ps_swcharge, ps_ctest, ps_lsup, ps_supmon, ps_testmux, and the kit's pad cell and logic buffers
      run          build/convert/cext_70p/spec/convert/tt_cext_70p (4 min 44 s)

The count sits a few counts above the equation with nominal values. At 70 pF and tt the conv bench
counts 704 against 698.5. By the model's parameters at tt (doc/linearity.md), R·(Cint + Cvint) lies
0.9 % above the nominal 6 us, which is worth about 6 counts there. The pad node's 0.47 pF adds to the
electrode and gives 1.5 counts, while Cvint keeps about one count's worth of the shared charge. The
model counts 704, as do the convert run above and conv.

Draw the core and check its two own rules, then run the tests and both sign-off
configurations (the command that CI runs, about 20 minutes on 8 cores):

    make rules
    make test

These run outside CI, and their results are recorded in doc/:

| Command | What it runs | Time on 8 cores | Record |
|---|---|---|---|
| make logic | the logic bench and reset test in Icarus | under a minute | doc/ps_core.md |
| make flow | the OpenROAD flow of ps_core and its timing session | 2 minutes | doc/ps_core.md |
| make linearity | the model bench at four corners, then the model from 20 to 70 pF | 4 minutes | doc/linearity.md |
| python3 doc/plots.py | the datasheet's curves from those runs (`python3 doc/plots.py --help`) | seconds | doc/datasheet.md |
| make window | test-mode runs at 27 C, the Tref extraction and the pass window | 36 minutes on 2 cores | doc/production_test.md |
| make crossings | each block's shortest bench, the charge bench and the channel at the range crossings | about 2 hours on 2 cores, one of them in four power-up runs that stop in ngspice and time out | doc/crossings.md |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per leaf block, and ps_afe, which wires them |
| rtl/ | ps_core.sv (sequencer, counter, synchronisers) and its d_cosim wrapper |
| benches/ | ngspice testbenches, one per figure group, and the convert run |
| sizing/ | gm/ID and comparator delay tables with their generators, OTA sizing, conversion equations |
| layout/ | the drawing script of the core, the own rule check (LU.b and wide-line space), the comparator's picture |
| model/ | the real-number model, its command bench and decks, the linearity sweep |
| tester/ | the Tref extractor, the window procedure and its configuration at 27 C |
| flow/ | the OpenROAD flow of ps_core, its SDC and timing session |
| logic/ | the command bench of the logic benches |
| crossings/ | the configuration of the range crossings, outside signoff/ so that CI does not run it |
| signoff/ | the locked limits, the configuration with the project's own rows, and pending |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet and its curves, design review table, failure notes, run times, and the records of the runs outside CI |

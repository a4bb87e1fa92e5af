Design review of the channel
============================

The architecture was reviewed against the specification and the locked limits before any
circuit was drawn up. Each finding below is a failing case worked by hand from the kit's device
parameters, with the fix that went into the first circuit and the bench or row that covers it.
S1 and S2 come from a second reading of the architecture, R9 to R13 from a reading of the
first cut with its waveforms, R14 to R16 from a reading of the built channel before its
release, and R17 to R21 from a reading of the released channel's netlists and waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pm at 2 pF, rser 0, ff_cold: the 24 kohm Thevenin resistance at fb and the OTA gate put
       a pole at 13 to 74 MHz, under the 140 to 190 MHz crossover, so the margin is 13 to 44 deg.
     - blocking
     - ps_refdiv is a compensated divider, with a cap_cmim across the vcp-fb leg of 1.5 times
       the fb node capacitance, so the feedback factor is 0.6 at every frequency.
     - buffer_pm at 2, 22, 47 and 72 pF with rser 0 and 500 at every corner; conv.vref_settle_mv
       (own row vref_settle: Vref within 0.2 mV when discharge starts, after 72 pF turns into 2 pF)
   * - R2
     - charge at ss_cold: a constant-gm reference gives 0.57 times its typical current, so a
       class-A OTA budgeted for 0.6 mA of slew sources 0.34 mA and misses 2 mV at 600 ns.
     - major
     - ps_ota is sized at ss_cold with an adaptive-bias output stage, gm of at least 4 mS and at
       least 0.8 mA sourced in slew at every corner, at 1.5 mA quiescent or less.
     - vcharge_settle at every corner; own row charge_slew_current on charge.i_peak_ma;
       power at tt
   * - R3
     - charge through the pad cell's padres terminal: the 2-square protection rppd adds about
       600 ohm, so tau is 87 ns and even an ideal buffer leaves 2 to 4 mV at 600 ns.
     - major
     - ps_swcharge and ps_swshare connect to the pad terminal of sg13g2_IOPadAnalog, and its
       clamp capacitance counts in Cext.
     - charge and conv with the pad cell at every corner; conv prints the charge residual
   * - R4
     - tmode at ff_cold: a reused charge switch on the ctest node, the synchroniser latency and
       the rdis switch add 6 to 7 % of one sign against a 3 % row.
     - major
     - ps_testmux has its own small test TGs; ps_core takes the two synchroniser cycles off the
       count; the delay term is measured in the same run; R is the whole discharge path.
     - test_mode_count at every corner and test_mode_count_mismatch over 8 samples, with each
       term printed; own rows on the test TG resistance and the ctest and vint node capacitance
   * - R5
     - model at ss_cold, 30 pF: 1 to 3.7 pF on the pad node moves Tref by 2.8 %/pF against a
       2 % row, and no block run measured it.
     - major
     - the pad, ctest and vint node capacitances become model parameters, measured at each
       corner by short runs of the same netlist.
     - model_tref at every corner (the model bench, with the node capacitances measured by
       block runs of the extracted core); `make linearity` at 20 and 70 pF
   * - R6
     - once ps_comp is drawn, the models configuration runs no DRC, LVS or extraction.
     - major
     - each drawn block gets a configuration of kind analog whose limits are locked before it is
       drawn.
     - `signoff run signoff/pocketsense_core.toml` in CI (kind analog, limits locked in
       pocketsense_core.limits.toml): DRC, LVS and extraction of the seven drawn cells
   * - R7
     - vdda ramps while vddd is 0: every level-up latch resolves by mismatch, so charge, share
       and dis can close together and tie vcp to vssa.
     - minor
     - ps_supmon holds every ps_lsup output low until vddd and vdda are both up, with
       hysteresis.
     - own rows powerup_gates_low, powerup_supplies_together, powerup_vddd_first and
       powerup_vdda_first at every corner, powerup_gates_low_mismatch and
       powerup_orders_mismatch over 8 samples, and the supmon rows
   * - R8
     - conv at ss_cold, 70 then 72 pF in one run: the first conversion charges from 0 V and the
       second from about 1.25 V, so a false step appears while the charge row is missed.
     - minor
     - one discarded conversion before each counted one; conv prints the charge residual of
       each counted conversion.
     - step_2p at every corner (conv.charge_res70_mv and conv.charge_res72_mv printed)
   * - S1
     - a tester window derived from the four corners: the only fast-passive corner is at -40 C,
       so a good fast die tested at 27 C counts about 13 % below the window.
     - major
     - the window procedure uses tmode runs at the tester's temperature with slow, typical
       and fast transistors and passives, as a recorded make target.
     - `make window` (tester/window.toml, five corners at 27 C), recorded in
       doc/production_test.md; tests/test_tester.py
   * - S2
     - start has no stated timing to clk: an edge inside the setup window can be seen by the edge
       detector and missed by the state flops, so no conversion runs.
     - major
     - start passes two synchroniser flops before the edge detector; start must stay high and
       low for at least 3 clock cycles each.
     - tests/test_core.py (start at every phase of the clock, including on the edge)
   * - R9
     - charge at tt and ss_cold, conv at tt: vcp and the pad ring at about 300 MHz between 1.4 and
       2.4 V for 100 ns at each charge edge. With 0.5 to 2 mA drawn from vcp the margin is -51
       to -60 deg, because the sourcing boost closes a fast loop of its own once the folded
       cascode leaves regulation.
     - blocking
     - the boost integrates the fold error on 2.4 pF, so the folded cascode stays in regulation
       at every DC current and the boost adds only a zero near 1 MHz; clamps on the fold nodes
       and a pair on fb hold the overshoot at the end of the charge.
     - own rows buffer_pm_sourcing (0.2 to 2 mA, every corner), buffer_pm_sourcing_mismatch
       (8 samples) and charge_overshoot (100 mV), behind 500 ohm; at 0 ohm the rows of R14;
       vcharge_settle, charge_slew_current and charge_overshoot at ss_hot through the stand-in
       rows of R15
   * - R10
     - the pm probe with the real charge switch held open, the buffer's state through share,
       discharge and idle: 30.6 to 32.4 deg, crossing over near 500 MHz.
     - major
     - 10 pF of cap_cmim on vcp in ps_refdiv.
     - own row buffer_pm_switch_open (pmopen bench, every corner)
   * - R11
     - the drawn core's configuration with schematic cells in its bench fails comparator_delay
       with "has no layout yet" for each of them.
     - major
     - the drawn core is ps_bias, ps_comp, ps_lsdown, ps_swshare, ps_swdis, ps_rdis and ps_cint,
       and its cdelay bench holds only these with bench sources and a kit cell.
     - `signoff run signoff/pocketsense_core.toml` (DRC, LVS, comparator_delay extracted)
   * - R12
     - conv's conversion time runs from the start of charge, while a host sees start to done.
     - minor
     - conv also prints t_start_done_us.
     - conv (printed at every corner)
   * - R13
     - conv at tt: Vref is read 200 ns before the trip, but falls 0.66 mV more by the crossing
       as the comparator's inputs come to balance.
     - minor
     - vref_settle is read at the crossing; the string is cut to 25 kohm.
     - vref_settle at every corner, met with the drawn core extracted (0.104 mV worst, at
       ff_cold); the schematic core missed at 0.235 mV after three attempts (doc/failures.md)
   * - R14
     - pm with no series resistance and 0.5 to 2 mA drawn into 72 pF: 28.4 deg at tt with 2 mA
       (22.6 to 34.9 deg over 8 samples), 30.0 deg at ff_cold, 39.8 deg at ss_hot; a charge with
       about 0 ohm overshoots Vcp by 182 mV at ss_cold as the boost integrator winds up.
     - major
     - 120 ohm of rppd between vcp and the charge switch, a zero near the loop crossover at every
       electrode, and 0.13 V in place of 0.12 V of offset for the boost's release pair. The
       overshoot at 0 ohm fell from 260 to 122 to 134 mV, still over its 90 mV stand-in limit
       after four recorded attempts (doc/failures.md).
     - own rows buffer_pm_sourcing_path at 0 and 500 ohm and every corner, and
       buffer_pm_sourcing_path_mismatch over 8 samples (pmsource bench, through the closed
       charge switch and the pad cell); charge_overshoot_0ohm and charge_overshoot_from_0v2 at
       0 ohm stand on signoff/pending with their best figures
   * - R15
     - charge at ss_hot stops 1.96 ns after charge is asserted. The kit's dantenna (dio_ss) in the
       pad cell's secondary protection steps its reverse current 1000-fold at 0.103 V in ngspice
       (0.39 to 379 pA at 125 C), and its 0.7 us transit time turns the step into a charge step
       that the small diode behind 110 kohm cannot take. Without that diode, in a scratch copy,
       the bench gives 0.56 mV, 74 mV and 1.36 mA.
     - verification
     - vcharge_settle, charge_slew_current and charge_overshoot stay pending at ss_hot with
       reasons that start with 'tool:'. The same bench from 0.2 V at ss_hot stands in, with
       limits cut by the smaller step (1.8 mV, 90 mV, 0.8 mA). The kit's cell is not changed.
     - own rows vcharge_settle_from_0v2, charge_slew_current_from_0v2, charge_overshoot_from_0v2
       (0 and 500 ohm) and charge_overshoot_from_0v2_mismatch; the other corners from 0 V in the
       *_from_0v rows; `make crossings` at 125 C from 0.2 V (doc/crossings.md)
   * - R16
     - `.ci/run` on a clean clone with an empty HOME and a Python without the project's packages
       stops in pytest collection, as model/linearity.py imports matplotlib.
     - blocking
     - .ci/run installs requirements.txt, and tests/test_requirements.py holds that list to every
       module the project imports.
     - `.ci/run` on a clean clone in a fresh virtual environment with an empty HOME
       (doc/runtime.md)
   * - R17
     - the margin through the closed charge path with 72 pF and 8 mismatch samples falls to
       20.7 deg at ff_cold (sample 4, 2 mA behind 500 ohm) and 38.4 deg at ss_cold, since the
       boost's thresholds are two offset pairs and a bleed, differences of small currents; the
       mismatch rows ran at tt alone
     - major
     - ps_ota becomes a class-AB folded cascode: a pair of flipped voltage followers, a push
       device copying one follower's shunt, the fold's cascode as the pull device, no threshold
       left; 60 ohm of source degeneration bounds the gain at milliamperes and a 20 pF floor on
       Vcp holds the light-load crossover near 30 MHz
     - buffer_pm_mismatch_corners, buffer_pm_sourcing_mismatch_corners,
       buffer_pm_sourcing_path_mismatch_corners and buffer_pm_switch_open_mismatch_corners over 8
       samples at every corner (67.1 deg worst, ff_cold); buffer_pm_sourcing_path_peak to 3.5 mA;
       the same rows with 2 samples at the three crossings (`make crossings`, doc/crossings.md)
   * - R18
     - a charge of 70 pF at tt with no series resistance overshoots Vcp by 125 mV and the output
       current never pulls below zero; at ff_hot_slowrc behind 500 ohm the electrode is 9.6 mV
       off at 600 ns
     - major
     - the class-AB buffer brings Vcp to its level from below, with 8 mV or less of overshoot
       and the pull device cut off while it sources, so the two never fight; the charge path
       loses its 120 ohm
     - the charge rows at 0 and 500 ohm (overshoot, crossings, undershoot, overlap, settling),
       their mismatch rows at tt and ss_cold and their crossings; the release rows miss, since
       after a peak that the electrode still draws from the output current settles to the string
       current and never falls under half of it (signoff/pending, doc/failures.md)
   * - R19
     - any standing current added on Vcp costs about 0.19 deg of margin a microampere where the
       margin is thinnest (ff_cold, ff_hot_low)
     - major
     - nothing is added on Vcp: the string's 80 uA is carried by the push device, and the floor
       and compensation capacitors draw no current
     - buffer_pm and buffer_pm_switch_open at every corner (68.0 deg worst) and at the crossings
   * - R20
     - vdda and vddd ramping together over 100 us at ff_hot_low and ff_hot_slowrc: ps_supmon lets
       go with vddd at 0.46 to 0.47 V and vdda at 1.28 to 1.29 V, under its own 0.6 V and 1.5 V,
       since both of its tests are relative; the powerup bench ties ps_core's phase inputs low
     - major
     - planned: an absolute vdda test that enables the vddd test, supmon rows in every supply
       order, and hold resetting ps_core through a level-down shifter; not built yet
     - signoff/pending (supmon_absolute_vdda, core_reset_on_hold); the datasheet's power-up
       contract asks the host to hold rst_n low until both supplies are up
   * - R21
     - a shorted electrode (200 ohm to ground) in the share stops ngspice on the pad cell's
       DCNDiode at tt, as the charge from 0 V does at 125 C
     - verification
     - planned: the shorted case on the model in the logic bench; not built yet
     - signoff/pending (shorted_electrode_model)

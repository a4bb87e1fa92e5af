# Design failures

Each note gives what failed, its cause and the fix. Figures name the run that showed them.

## Channel testbench

- **Operating point of the channel failed at the pad.** `signoff sim ... conv --corner tt` stopped with
  "timestep too small" on a diode of sg13g2_IOPadAnalog. The pad node was floating behind reverse-biased
  clamps, and the protection resistor's substrate node `sub!` was left local to each instance. The bench
  now declares `.global sub!`, ties it to ground, and gives the electrode (or the open pad) 1 Gohm of leakage.
- **The operating point with the supplies up never converged once the real blocks were in.** Every
  node went to NaN in gmin and source stepping, with the pad cell's clamp diode named last. The channel
  benches now ramp vdda, vddd and the 1.2 V reference from 0 V in 1 us, so the operating point has
  every node at 0 V, and release reset at 1.5 us and start the first conversion at 3 us.
- **The test-mode run stalled in the supply ramp.** With the pad open (1 Gohm only), the pad cell's
  clamps drove the time step to zero at 46 ns and again at 138 ns. tmode leaves the pad cell out: in
  test mode the bench does not reach the pad, and the pad node keeps 1 Gohm and 1 pF of an open pin.
- **The co-simulated logic ran only in the first analysis.** Icarus refuses a second run in one ngspice
  session ("This VVP simulation has already run"), so an op and an ac after the conversion voided the
  tmode run. R, Cint and Ctest are now measured in the same transient, on twin cells: R from its
  current at 0.8 V, the capacitors from their current on a 0.1 V/us ramp.
- **Crossings were taken from the wrong conversion.** vint and vref both start at 0 V in the power-up,
  so a crossing count of 2 picked the first conversion. Searches now start at the counted conversion's
  own discharge.
- **Operating point failed on the R string.** With every switch open at the operating point, vint, the
  rhigh segments and rbot had no DC path. The conv and tmode decks set `rshunt=1e12`, which leaves
  about 1 pA on each node.
- **The channel transient was too slow for CI.** A first conv run took 0.48 s a clock cycle at tt, with
  115 time points a cycle, because XSPICE cuts trtol to 1. With `reltol=1e-3 xtrtol=7` it takes about
  32 time points a cycle. Conversions chain on done, and the run stops 20 ns after the fourth done.

## Switches, shifters and test mux

- **Switch testbench operating point was NaN.** ps_ctest sat on a node that floats while the test
  switches are open. ps_testmux now parks ctest at vssa while tmode is low, and atest at vssa while
  atest_en is low.
- **Power-up reached 0.42 V on a switch enable against the 0.3 V row.** Below about 0.7 V of vdda no
  device conducts, so each output follows its capacitive divider to vdda. ps_lsup got a smaller output
  pull-up, a wider pull-down and 150 fF of cap_cmim on its output, and ps_testmux 150 fF on its four switch
  gates. The powerup bench now gives 0.065 to 0.090 V over the corners and 8 mismatch samples.
- **ps_lsup released too close to 0.6 V of vddd.** It released at 0.63 V at ff_cold. A stronger sensing
  pull-up and narrower pull-down moved the release to 0.68 to 0.78 V.
- **Test TGs were 1099 ohm at ss_hot against 1 kohm.** Their widths were doubled: 544 ohm, 26 fF on ctest.
- **A first ps_cint was 15 pF.** cap_cmim gives about 1.5 fF/um2 on this kit. It is now eight units of
  57.68 um square, 40.0 pF at tt.

## Vref settling

- **conv.vref_settle_mv read 0.80 mV at tt and 1.17 mV at ss_hot against the own 0.2 mV row.** The
  first whole run took the "final" Vref 20 ns before the next charge, which in chained conversions is
  inside the end phase. There dis empties Cint in about 15 ns, the comparator's tail node falls 0.2 V
  with Vint, and the coupling through the input device on the Vref side pulls Vref 12 mV down. Vref is
  still 0.77 mV low 40 ns after dis closes and is back within 100 ns, long before the next discharge.
  A short bench of the charge event (buffer, string, charge switch, pad cell, 70 pF, and a comparator
  on Vref) showed Vref within 5 uV of its final value 20 ns after the charge switch opens, so neither the
  compensated divider nor the buffer's boost recovery was the cause.
  - Attempt 1: string cut from 100 to 50 kohm, halving the Vref tap resistance. The end-phase dip fell
    from 0.71 to 0.33 mV (short bench, tt).
  - Attempt 2: string at 25 kohm with a 60 uA standing source on the OTA output. The dip fell to
    0.16 mV, at 0.22 mW more and 10 dB less loop gain.
  - Fix: both circuit changes were dropped, since the dip falls after the count. conv now compares Vref
    at the start of discharge with its value 200 ns before the comparator trips, which is the Vref that
    sets the count. The comparator also gives Vref a 4 mV spike at the trip and a steady -0.16 mV shift
    while its inputs are near balance; both are input effects of ps_comp, not settling.
  - Result: 0.18, 0.13, 0.18 and 0.22 mV at tt, ss_cold, ss_hot and ff_cold (`signoff sim ... conv`,
    schematic). ff_cold still misses the 0.2 mV row by the comparator's shift near balance, and the
    row stays pending.

## Charge bench at 125 C

- **The charge bench gives no result at ss_hot.** The transient stalls about 2 ns after the charge
  switch starts to close, with the time step going to zero. Taking the pad cell apart in scratch copies
  of the deck narrowed it to the small dantenna (XDN, 3.1 x 0.64 um) of sg13g2_SecondaryProtection, on
  the unused padres terminal: the full cell without it runs in 4 s, and the secondary protection alone
  stalls. The same cell runs at tt, ss_cold and ff_cold, and the conv bench passes the same charge
  phase at ss_hot (charge residual 0.03 mV). Attempts that did not get past the edge:
  - Attempt 1: simulator options, each alone and in sets: method=trap, reltol from 1e-3 to 2e-4,
    abstol 1e-10 and 1e-9, chgtol 1e-13 and 1e-12, gmin, rshunt, trtol, xtrtol, maxord, delmin,
    vntol, itl4, and a 5 ns maximum step.
  - Attempt 2: the conv bench's start-up, with the supplies and reference ramped from 0 V, charge at
    3 us, and the electrode held at 0 V by a bench switch until 2.8 us, with and without conv's options.
  - Attempt 3: loads on padres (20 fF, 1 pF, 1 Gohm and 10 kohm to ground), the .ic on the pad dropped,
    and the buffer's ammeters taken out.
  The row stays pending with the figures of the other corners. Leaving the diode out would change the
  kit's cell, so it was not done.

## Drawn core

- **The core cdelay bench gave no delay at ss_cold.** Its first transient ended at 8.5 us, but at
  -40 C with wcs passives Vint crosses Vref at 11.1 us (7.3 us at tt). The bench now runs 14 us.
- **pSD.b in the comparator's input pair.** The pmosHV PCell draws pSD 0.18 um beyond its Activ, so
  units 0.6 um apart left pSD gaps of 0.24 um against 0.31 um. One pSD rectangle now covers each row
  of PMOS units (ps_comp and ps_bias).
- **M1.b at the end of the comparator's vdda rail.** The last source strip of xmpt ended 0.02 um past
  the rail's Metal1, which left a notch. The rail's tie now runs 0.5 um past the last device.
- **M2.d on the bias outputs.** The ibota and ibcomp ports sat on bare 0.3 um via pads (0.09 um2
  against 0.144 um2). Their pads are 0.4 um square.
- **TGO.a at the end of the bias cell's substrate rail.** The ptap ran to the edge of the thick-oxide
  marker. The marker now reaches 0.5 um past it.
- **The share switch's PMOS well was not on vdda.** In the first ps_swshare, the Metal1 that carries
  the ntap column up to the vdda rail started at the top of the Activ, 0.02 um above the end of the
  tap's own Metal1. DRC gave M1.b there and LVS found the well of xmp as a net of its own. The riser
  now overlaps the tap's Metal1 by 0.5 um (`signoff run signoff/pocketsense_core.toml --only drc,lvs`).

## Buffer sourcing path

- **Vcp and the pad rang at about 300 MHz for 100 ns at every charge edge.** The old sourcing
  boost (a detector on foldr driving a 1:10 PMOS mirror) only woke up once the right NMOS
  cascode had cut off, and then closed a fast loop of its own through the high-impedance foldr
  node. With a DC current drawn from vcp (pm, 72 pF behind 500 ohm) the margin was -3 deg at
  0.2 mA and -54 to -58 deg at 1 and 2 mA (scratch copy of pm, tt). The boost now integrates:
  a degenerated detector compares foldr with foldl and sets the boost current on a 2.4 pF
  capacitor, so the folded cascode stays in regulation at every DC current and the boost adds
  only a zero near 1 MHz. pm with 0.2 to 2 mA gives 62.0 to 100 deg over the four corners
  (`signoff sim ... pm`, schematic), and vcp makes one dip and one hump at each charge edge.
- **Margin was 31 deg with the charge switch open.** vcp then carries less than 1 pF and the
  loop crossed over near 500 MHz. ps_refdiv now holds 10 pF of cap_cmim on vcp: pmopen gives
  77.2 to 80.5 deg at the four corners (schematic).
- **The integrating boost overshot vcp by 0.25 to 0.55 V at the end of the charge.** While the
  buffer slews, foldr runs up to the tail, and the loop needed about 8 ns to come back after
  vcp passed 2.0 V, while the boost kept rising. Attempts, on the charge bench (scratch copies,
  schematic):
  - Attempt 1: a quarter-unit turn-on pair, a larger integrating capacitor and a lower boost
    limit. Overshoot 150 to 290 mV, and a 5.6 pF capacitor broke the 2 mV row at ss_cold.
  - Attempt 2: diode clamps on foldl and foldr (80 um, off below 0.5 V). The loop recovers at
    once: 36 mV at tt and 33 mV at ss_cold with the first detector, but its release pair then
    leaked enough at ss_hot to hold the boost off at rest.
  - Attempt 3: release offset set to 0.12 V and its mirror halved for ss_hot. 97.5 mV at tt,
    92 mV at ff_cold and 150 mV at ss_cold, where foldr can fall only 0.11 V under foldl and
    the release never fires. A 2.5 uA bleed on the release mirror or a 0.08 V offset gave
    112 to 152 mV at ss_cold.
  - Fix: a pair on fb against the reference, whose mirror is held off by a bleed of 65 % of its
    tail, pulls the integrator down once fb is about 15 mV high, and the proportional resistor
    was raised to 8 kohm so that this pull steps the boost at once. Overshoot 68.2, 84.7 and
    59.6 mV at tt, ss_cold and ff_cold (`signoff sim ... charge`, schematic).
- **The boost integrator first sat at its lower rail.** The detector's NMOS mirror (2 um by
  2 um) ran in triode at the integrator's rest voltage, which is a current offset of about
  1 uA, or 80 mV at the degenerated detector's input. A 16 um by 1 um mirror fixed it.

## Vref at the crossing

- **Vref fell 0.66 mV between the start of discharge and the crossing at tt.** The comparator's
  input pair loads the tap as it comes to balance (the earlier note under "Vref settling"
  read it 200 ns before the trip to avoid this). conv now reads Vref at the crossing itself.
  The string was cut from 100 to 25 kohm, which quarters the tap resistance; the 80 uA it
  draws is carried by the buffer's boost. conv gives 0.17, 0.14, 0.09 and 0.235 mV at tt,
  ss_cold, ss_hot and ff_cold (`signoff sim ... conv`, schematic), so ff_cold still misses the
  0.2 mV row. A waveform of that run shows two parts: Vref falls 0.11 mV within 200 ns of the
  rdis switch closing and creeps back by 0.05 mV over 5 us, and then falls 0.19 mV in the last
  50 ns before the crossing. Vcp rises by as much as Vref falls, so both are currents drawn
  from the tap. Attempts at ff_cold (scratch copies of conv, schematic):
  - Attempt 1: the 25 kohm string above, 0.235 mV.
  - Attempt 2: 20 pF of cap_cmim on vref with the 25 kohm string, 0.495 mV. The tap then
    settles with 66 ns after each charge and no longer reaches its final value by the start of
    discharge. The margins held (61.6 deg worst at ff_cold).
  - Attempt 3: a 12.5 kohm string. The boost's rest current doubles, its integrator zero rises,
    and pm fell to 53.3 deg at tt (72 pF, rser 0), so conv was not run.
  - Result on the extracted core: the whole `signoff run signoff/pocketsense.toml` with the seven
    drawn cells extracted gives 0.073, 0.058, 0.033 and 0.104 mV at tt, ss_cold, ss_hot and
    ff_cold, so the row is met there and left pending. The schematic figure of ff_cold above
    came from the schematic comparator and switches, which load the tap differently.

## Charge bench at 125 C, with the new buffer

- **The stall at ss_hot remains.** The transient still stops 1.96 ns after charge is asserted,
  with the pad at 0.18 V, vcp moved by under 10 mV and the buffer's current unchanged, so it
  starts before the buffer has responded and is not caused by the ringing. With conv's
  options (reltol 1e-3, rshunt 1e12, abstol 1e-10, chgtol 1e-13) the run passes the edge but
  creeps at femtosecond steps and had reached 1.0025 us after 24 minutes. The row stays
  without a result at ss_hot.

## Buffer under mismatch

- **The sourcing margin misses 55 deg in one of 8 mismatch samples.** pm at tt, 72 pF behind
  500 ohm with 2 mA drawn, gives 53.9 to 66.5 deg over the 8 samples (53.9 in sample 3, 55.5 in
  sample 4; `signoff sim ... pm --samples 8`, schematic). The boost's rest current and the
  overshoot pair's bleed move with matching, and at 2 mA the integrator's zero sits highest.
  With no series resistance and 2 mA drawn, which no conversion passes through, the margin is
  19 to 30 deg. No attempt has been made yet.
  With the drawn core extracted, the whole `signoff run signoff/pocketsense.toml` gives 61.9 deg at
  worst over the 8 samples, so the row is met there. The draw of each sample moves when the
  netlist's device list changes, so this margin is thin and is kept as a row.
- **One charge mismatch sample did not finish.** Sample 1 of `charge --samples 8` at tt was
  still running after 30 minutes. The other seven give 62.6 to 67.9 mV of overshoot.
  That run is kept out of signoff/pocketsense.toml, since a sample that crawls costs CI its
  whole 30-minute limit, and stands on signoff/pending as charge_overshoot_mismatch.

## Charge from 0 V on the pad cell's dantenna

- **The mismatch crawl is the same diode as the stall at 125 C.** Run again from 0 V at tt behind
  500 ohm (`charge --samples 8`, schematic), sample 1 now finishes, while samples 3 and 5 crawl: the
  time step falls to femtoseconds from 1.07 ns after charge is asserted, with the pad at 0.196 V,
  where the secondary protection's dantenna steps its reverse current (37 pA at 27 C). In a scratch
  copy without that dantenna the same samples run through and overshoot by 66.9 mV. The mismatch row
  now starts the electrode at 0.2 V, above the step, with the 90 mV limit of the ss_hot stand-ins,
  and gives 57.9 to 64.3 mV over the 8 samples.
- **A charge from 0 V with no series resistance crawls at tt.** With rser 0 the pad reaches the
  step within the switch's first nanosecond, and at tt the run had the pad at 0.108 V after 2.08 ns
  of simulated time. Rows at 0 ohm therefore start from 0.2 V as well.
- **The 125 C crossings miss the settling and overshoot limits from 0.2 V.** Before the charge path
  resistor, at ff_hot_slowrc behind 500 ohm the settling error was 7.9 mV (13.8 mV in one sample)
  against 1.8 mV, and at ff_hot_low 1.90 mV with 90.0 and 92.9 mV of overshoot in the two samples
  against 90 mV. With the 120 ohm charge path (`make crossings`, schematic) ff_hot_low holds behind
  500 ohm (0.91 mV and 80.4 mV; 0.82 to 0.92 mV and 80.8 to 84.0 mV in the two samples), but
  ff_hot_slowrc settles to 9.65 mV (8.68 to 15.6 mV in the samples) and sources 0.84 mA (0.79 mA
  in sample 1, which settles to 15.6 mV, under the 0.8 mA of charge_slew_current). In its waveform the buffer's current rises
  over 170 ns to 0.84 mA, Vcp overshoots by 70 mV and the electrode by 40 mV about 400 ns after
  charge is asserted, and then the buffer's output current falls only about 13 uA under its rest
  current, so the electrode comes down through 500 ohm at about 0.15 mV/ns and is still 9.7 mV high
  at 600 ns. It is the boost's late turn-off of the 0-ohm overshoot below, at the crossing where the
  slew is longest; no fix was tried here. With no series resistance the overshoot at the crossings
  is 112 to 173 mV (was 134 to 236 mV).

## Charge with no series resistance

- **The buffer had 22 to 40 deg while charging an electrode with no series resistance.** With 0 ohm
  the 72 pF sits straight on vcp through the charge switch, and the boost's integrator adds its lag
  at the loop crossover. pm with 2 mA drawn gave 28.4 deg at tt (22.6 to 34.9 deg over 8 mismatch
  samples), 30.0 deg at ff_cold and 39.8 deg at ss_hot, and a charge with 1 mohm in place of the
  500 ohm overshot Vcp by 182 mV at ss_cold. The new pmsource bench draws the current at the
  electrode, through the closed ps_swcharge and the pad cell, and gives 41.2 deg at tt and 47.3 deg
  at ss_cold at 2 mA with the old circuit.
  Fix: 120 ohm of rppd between vcp and the charge switch, which puts a zero near the crossover at
  every electrode, and a 0.13 V offset (13 kohm) for the release pair in place of 0.12 V. At 2 mA
  the release pair's leak, mirrored into the integrator, held the fold nodes 0.12 to 0.16 V apart,
  where the turn-on pair conducts as a fast path into det, and with any series resistance the margin
  with 500 ohm fell under 55 deg in some mismatch samples. pmsource now gives 61.7 deg at worst over
  the four corners (ss_cold, 500 ohm, 2 mA) and 62.1 deg over 8 samples at tt, and pm keeps 58.4 deg
  at worst (ff_cold, 72 pF, 0 ohm) (`signoff sim signoff/pocketsense.toml pm pmsource`, schematic).
  The attempts below were run on the same benches as scratch copies (schematic).
  - Attempt 1: series resistance alone. 200 ohm gave 76.3 to 95.5 deg at 0 ohm but 50.6 deg at
    ss_cold and 53.0 deg at ss_hot with 500 ohm and 2 mA, and at ss_hot from 0.2 V it settled to
    2.41 mV against 1.8 mV and overshot by 105 mV at 0 ohm. 100 ohm gave 54.3 deg and 130 mV, 300 ohm
    86.7 mV with 3.14 mV and 46.7 deg, and 75 ohm 55.5 deg at the corners but 52.5 deg in one sample.
    Each ohm added for the 0-ohm electrode costs margin and settling with 500 ohm.
  - Attempt 2: a slower integrator in ps_ota (4 kohm and 9.6 pF in place of 8 kohm and 2.4 pF) with
    200 ohm. The margins rose to 76 to 109 deg, but the buffer then sourced only 0.66 to 0.84 mA and
    the charge was 7.8 to 42 mV short after 600 ns.
  - Attempt 3: a faster integrator (1.2 pF) with 400 ohm. Overshoot at 0 ohm fell to 56 to 86 mV and
    the charge settled within 0.5 mV, but the margin at 500 ohm and 2 mA fell to 37 to 41 deg.
  - Attempt 4: a 0.18 V release offset and a 1.44 pF integrator with 200 ohm. pmsource held 67.2 deg
    at the corners and 57.4 deg over the samples, but pm with 72 pF straight on vcp fell to 27.7 deg
    at ff_cold, since the integrator's gain at rest rose by 12 dB.
  - Other trials that did not help: a pull on the integrator capacitor itself from the overshoot
    pair (overshoot unchanged), the overshoot pair at twice its current (97 to 106 mV), a bleed on the
    release mirror (72.7 deg, but 15.9 mV short at ss_hot), and 2.4 pF on vcp (vcp already holds
    ps_refdiv's 10 pF).
- **Vcp still overshoots by 122 to 134 mV at 0 ohm.** After the fix the charge from 0.2 V with no
  series resistance gives 124.7, 131.9, 134.0 and 122.4 mV at tt, ss_cold, ss_hot and ff_cold against
  90 mV (was 260 mV at ss_hot), and 54.5 to 77.3 mV behind 500 ohm. In a waveform of an ss_cold run with 200 ohm
  the boost keeps sourcing about 1 mA for 20 to 40 ns after Vcp reaches its value, until the overshoot
  pair pulls the integrator down, and that current crosses the series resistor as a step on Vcp.
  The rows at 0 ohm stand on signoff/pending. A charge from 0 V at 0 ohm crawls at tt on the pad
  cell's dantenna, so those rows start at 0.2 V.
- **The settling with 500 ohm lost margin under mismatch.** From 0.2 V at tt the 8 samples settle to
  0.69 to 2.45 mV (1.96 mV in sample 1, 2.45 mV in sample 6) against the 1.8 mV of the stand-in rows.
  No row holds the settling under mismatch.

## Model and logic

- **Every conversion of the first logic bench timed out.** The model set Vcp and Vref in an
  `always @*` block, which Icarus does not run at time 0, so with supplies constant from time 0 Vcp
  stayed at 0 and cmp never rose. Vcp and Vref are now continuous assignments, and the switch gates
  and cmp start low.
- **Counts fell up to 8 below the ideal equation from 35 pF up.** The model's first guess of the
  share path (800 ohm plus the electrode's 500 ohm) left 1.1 % of the charge unshared after 15 cycles
  at 70 pF. The bench now takes charge and share as the RC steps that the model runs, and the
  model's defaults are the values measured on the extracted core (78 ohm for the share switch),
  with which both equations give the same count at every capacitance.
- **The model bench stalled at ss_hot.** The capacitance ramps from 0 V stopped the time step on the
  pad cell's clamps at 125 C, and so did the 30 pF share run with 200 ps phase edges at 70 pF. The
  ramps now start at 0.3 V, below every range the model uses, and the share run takes conv's
  tolerances with 50 ps edges. Tref moved by 0.01 % at tt with the tighter settings.
- **The share run at 20 pF crawled at ss_hot after the charge path gained its series resistor.**
  In `make linearity` the model20 run at ss_hot hit its 10-minute time-out in share.sp, where the
  electrode charged from 0 V through the step of the pad cell's dantenna. The share run now starts
  the electrode and the pad at 0.2 V at 125 C. A start at 0.2 V at every corner stalled both ss_cold
  runs instead, at 0.9 and 1.2 us as the supplies ramp, on the same kit's DCNDiode, so the colder
  corners keep the start at 0 V. The charge phase ends at Vcp either way, and at ss_hot the 20 pF run
  gives 0.29 % between model and transistors.
- **The reset check of ps_core_tb read wrong.** Icarus 13 returns wrong `$isunknown` results on a
  concatenation, so both logic benches compare each output bit with `===`.

## Power-up with both supplies ramping

- **ps_lsup outputs rise with vdda while vddd is below 0.6 V.** With vdda and vddd ramped together
  over 1 or 10 us (a copy of the powerup bench with both supplies ramped, tt, ss_cold and ff_cold,
  schematic), the shifter outputs reach 0.69 to 1.02 V and the rdis, dis and test-switch gates behind
  them up to 1.27 V. The pulse lasts from vdda = 0.83 to 1.0 V until vdda = 0.99 to 1.24 V (vddd 0.36
  to 0.46 V) at tt and ff_cold, and ends once the input inverter at vddd drives the latch. At that
  vdda the vddd sensing of ps_lsup has too little gain to hold its clamps on, so the latch powers up
  in either state. The enables of the pad switches stay under 0.16 V, and vcp, the pad, vint and
  ctest are all at ground then, so a partly closed switch moves no charge. The powerup rows hold vddd
  at 0 and do not see it.
  Fix: one supply monitor, ps_supmon, drives a hold line into every ps_lsup. It holds until vddd
  is above 0.68 to 0.94 V and vdda is above vddd by a PMOS gate drive (1.80 to 2.29 V of vdda with
  vddd up), each with 40 to 98 mV and 97 to 277 mV of hysteresis over the corners and 8 mismatch
  samples (supmon bench). While hold is high the shifter's latch has its pull-down cut and its
  output clamped low. The shifters lost their own vddd sensing and its 3 uA each, and the monitor
  draws 0.54 to 1.9 uA. The powerup bench now ramps the supplies together, vddd first and vdda
  first over 1 and 100 us, and every switch gate stays under 0.064 V at every corner and over 8
  mismatch samples at tt.
- **The powerup bench left the pad cell's substrate node floating.** Without `.global sub!` the
  secondary protection's resistor body was a local node of its own, the operating point failed
  over to source stepping, and one 100 us run stopped on the pad cell's dantenna. The bench now
  ties sub! to ground, as every other bench with the pad cell does.
- **Two mismatch runs stopped on the pad cell's dantenna at -40 C.** With the monitor in place and
  sub! tied, 1 of 48 sample runs at ss_cold (vddd first, 100 us, sample 2) and 1 of 48 at ff_cold
  (vddd first, 100 us, sample 8) stopped with "timestep too small" on the area diode of the
  DCNDiode as the monitor let go, while the pad sat at 7 mV. The same deck ran through with
  ngspice's thread count left at its default, so the stop depends on rounding, as the tool notes
  say of the dantenna. The mismatch row over the three orders is taken at tt, as the specification
  asks; the other corners hold the orders without mismatch.

## Buffer margin under mismatch at the cold corners

- **The sourcing margin falls under 55 deg with mismatch at ff_cold and ss_cold.** The rows take
  mismatch at typical, as the specification does. Run at the cold corners (`signoff sim
  signoff/pocketsense.toml pm pmsource --corner ss_cold,ff_cold`, 8 samples, schematic), the pm
  bench gives 27.4 deg at ff_cold and 48.3 deg at ss_cold with 2 mA behind 500 ohm, and pmsource
  gives 20.7 deg at ff_cold (samples 4 and 7, at 0.2 and 2 mA) and 38.4 deg at ss_cold (five samples
  at 2 mA). The channel at the commit before the charge path's resistor gave 27.3 deg at ff_cold in
  the pm bench, so the weakness comes with the boost's offset pairs, whose thresholds rest on
  matching. No fix has been tried yet.


## Range crossings on the released channel

`make crossings` on the channel with the supply monitor and the 120 ohm charge path (doc/crossings.md,
schematic with the drawn cells extracted):

- **The margin through the charge path misses at ff_hot_slowrc with no series resistance.** pmsource
  gives 53.0 deg at 2 mA, and 45.4 deg in mismatch sample 1, against 55 deg; 58.8 deg at 1 mA. A
  charge at that crossing peaks at 0.84 to 0.94 mA, so the loop does not reach 2 mA there, but the
  row takes 0.2 to 2 mA. No fix was tried, and the cause was not analysed beyond the run; attempt 1
  above showed the trade that any change of the charge path's resistance meets: ohms that help the
  0-ohm electrode cost margin and settling behind 500 ohm.
- **The powerup bench looked for the monitor's release at half the final vdda.** With both supplies
  ramped together over 100 us at the fast 125 C crossings the monitor lets go with vdda at 1.25 to
  1.31 V and vddd at 0.45 to 0.47 V, as its reference current, and with it both thresholds, falls
  with vdda; hold never reached 1.5 V, the measure found nothing and the runs gave no value. Fix:
  the bench takes half of hold's own peak. The gates stay under 64 mV in those runs.
- **Power-up with vdda first and 100 us ramps stops at the fast 125 C crossings.** The floating pad,
  charged by leakage at about 0.25 mV/us, reaches the dantenna's step at 0.103 V 380 us into the
  run, after both supplies are up, and ngspice stops there until the 30-minute time-out. Up to
  380 us every gate stays under 36 mV. It stands on signoff/pending with a 'tool:' reason.
- **The channel's first charge from 0 V stops at ff_hot_low.** The run before the supply monitor
  and the charge path resistor completed it; this one gave no result in 30 minutes, and copies ended
  at 3 us and 6 us show the stop in the first charge, where the pad crosses the dantenna's step at
  125 C as the charge bench does at ss_hot. Fix: conv takes the electrode's start as v0, 0 V by default (the printed figures
  at tt are unchanged), and `make crossings` starts the hot crossing at 0.2 V.

## Class-AB buffer

The boost's two offset pairs and its bleed were thresholds made of small currents (review R17), so
ps_ota was rebuilt as a class-AB folded cascode: a pair of flipped voltage followers takes the input,
each pair device sees the whole input difference, the push device copies one follower's shunt into
Vcp and the fold's NMOS cascode pulls. No threshold is left. The notes below come from the pm,
pmsource, pmopen and charge benches at the four corners and the three crossings (`signoff sim
signoff/pocketsense.toml pm pmsource pmopen charge`, schematic buffer with the drawn core extracted)
unless they name another run.

- **The first cut could not source.** Vcp fell by 0.16 V with 0.2 mA drawn and by 0.95 V with 1 mA. Its top sources copied the follower shunts through the
  old PMOS cascodes, whose gate sat 1.1 V under vdda, so the top devices ran into triode at 1 mA
  (topr at 3.15 V, 1.04 mA out of 3.08 mA in the shunt). Fix: the push devices drive Vcp directly,
  with no PMOS cascode. The string's 25 kohm sets the output resistance at DC either way (35.7 dB of
  loop gain).
- **With a push copy of half the shunt the electrode settled slowly.** A push ratio of 0.5 gave
  6.17 mV at 600 ns at tt behind 500 ohm. Once the output sources more than its rest current, the pull
  device cuts off and the push copy alone, 1.75 mS, sets about 1 kohm of closed-loop output
  resistance. Fix: push ratio 1, a pair six times its follower, 768 um wide for gm/ID near 24.
- **The margin at milliamperes fell to 45.6 deg** (pmsource, 2 mA behind 500 ohm, tt) as the pair's gm
  grew with its current and the crossover moved past the fold pole. Fix: 60 ohm of rppd in each pair
  source (and six times that in each follower source, so the rest current stays a width ratio). pmsource
  now gives 79.6 deg or more from 0 to 2 mA, and 87.6 deg at 3.5 mA.
- **The charge path's 120 ohm cost settling.** With the new buffer the electrode was 2.21 mV off at
  600 ns at ss_cold from 0 V. The resistor had held the old buffer's margin with no series resistance
  (R14); the class-AB buffer keeps 79.6 deg or more there without it, so ps_swcharge lost the resistor.
- **The fold clamps leaked 109 uA at rest at ff_hot_low.** The fold nodes sat at 0.45 V, where a fast
  NMOS diode conducts at 125 C, and the pull device rested at 136 uA. Attempts: a PMOS clamp gated from
  the follower node (a parasitic loop; no margin at 2 mA) and one gated from its own bias (sources at
  most 0.85 mA at the hot corners). Fix: vcn lowered, so the fold nodes sit at 0.25 V and the NMOS
  clamps leak under 1 uA. The followers' common-gate devices keep their own 1.25 V bias (vcf),
  because on vcn the follower current fell 17 %.
- **Two of eight mismatch samples at ss_cold settled to 3.45 and 6.83 mV** (vcharge_settle_mismatch,
  against 1.8 mV). There the pull device rested at 4.5 and 2.7 uA, so the fold was cut off at rest and
  the settling tail had half the gain. Fix: the pair rests at six follower currents instead of 4.75.
  The pull device then rests at 26 uA at ss_cold (13.6 uA in the worst sample), and the eight samples
  settle to 0.02 to 0.13 mV.
- **The pull device rests at 119 uA at ff_hot_low**, so there the overlap row counts the whole run
  after the charge (2795 ns, `make crossings`). The constant-gm bias gives 2.35 times the follower
  current of ss_cold there, while the string current moves by a fifth, and the pull device rests at
  the class-AB rest current less about half the string current. Attempts: (1) a pair of 4.75 follower
  currents, 89 uA at ff_hot_low, but the two cut-off samples at ss_cold above; (2) a push ratio of
  1.5 with 3.5 follower currents, 85 uA, but 1.2 to 1.35 mV at ss_cold and ss_hot nominal and 2.7 uA
  in the pull at ss_cold; (3) six follower currents, 119 uA. Every sign-off corner holds (83 uA at
  ss_hot), and the miss stands on pending under crossings.
- **The release rows cannot be met by a buffer that does not overshoot.** The new buffer brings Vcp
  to its level from below, 0 to 3.4 mV over it behind 500 ohm and 5 to 8 mV over it with no series
  resistance. At Vcp's peak the electrode still draws current, and after it the output current falls
  to 62.6 to 75.2 uA, never under half the string current (36 to 44 uA). Falling under it would take
  about 12 mV of overshoot at this buffer's gain. None of the sizings above released in any run (the
  push ratios 0.5, 1, 1.5 and 2, pairs of 2 to 6 follower currents, and 60 to 154 ohm of degeneration).
  The rows stand on pending with their figures.
- **pmopen's operating point needs ngspice's transient fallback at tt.** Gmin and source stepping
  fail with the charge switch open, the pad floating behind 1 Gohm and the shifter latched. The bench
  now holds hold with a DC source as pmsource does. The transient operating point gives Vcp 1.976 V
  and a margin between those of the other corners, and signoff notes the fallback.

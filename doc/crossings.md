# Range crossings

Besides the four sign-off corners, the specification's ranges allow three crossings that no corner
covers. They are corners of crossings/crossings.toml, which includes the channel's configuration and
stays out of CI, and `make crossings` runs them.

| Crossing | Transistors | Passives | Temperature | vdda, vddd |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 125 C | 3.0 V, 1.08 V |
| ss_cold_fastrc | ss | bcs | -40 C | 3.0 V, 1.08 V |
| ff_hot_slowrc | ff | wcs | 125 C | 3.6 V, 1.32 V |

The figures below come from one run of the target's steps on the released channel (the supply
monitor, the 120 ohm charge path), with the seven drawn cells extracted and the rest as schematics:

- the blocks' benches at all three crossings with 2 mismatch samples (`signoff sim
  crossings/crossings.toml pm pmsource pmopen cdelay startup powerup supmon switches offset --corner
  ff_hot_low,ss_cold_fastrc,ff_hot_slowrc --samples 2 -j 2`), 99 minutes of wall time on 2 cores,
  of which an hour went to four powerup runs that ran into the 30-minute time-out (see "Failures");
- the charge bench, from 0 V at ss_cold_fastrc without samples and from 0.2 V at the two 125 C
  crossings with 2 samples, at 0 and 500 ohm (see "Charge bench");
- conv at ff_hot_low from 0.2 V and tmode at ff_hot_low, each on its own.

The four later steps were started by hand, with the target's commands, while the blocks' step ran;
the first conv run at ff_hot_low, from 0 V, gave no result (see "Failures"), and the target now
starts it at 0.2 V. The powerup runs with both supplies together were run again after a change of
the bench's release measure (`signoff sim crossings/crossings.toml powerup --corner
ff_hot_low,ff_hot_slowrc --at order=1 --at tramp=1u,100u --samples 2`).

## Results

| Figure | Limit | ff_hot_low | ss_cold_fastrc | ff_hot_slowrc |
|---|---|---|---|---|
| buffer margin, worst of 2 to 72 pF at 0 and 500 ohm (pm) | 55 deg | 56.8 deg | 58.0 deg | 71.0 deg |
| buffer margin while sourcing 0.2 to 2 mA at vcp, 500 ohm (pm) | 55 deg | 87.6 deg | 69.5 deg | 76.9 deg |
| the same, 2 mismatch samples | 55 deg | 86.9 deg | 66.0 deg | 65.7 deg |
| margin through the charge path, 0 to 2 mA, 0 and 500 ohm (pmsource) | 55 deg | 58.9 deg | 63.3 deg | **53.0 deg** |
| the same, 2 mismatch samples | 55 deg | 57.4 deg | 59.3 deg | **45.4 deg** |
| buffer margin, charge switch open (pmopen) | 55 deg | 78.9 deg | 74.3 deg | 83.2 deg |
| Vcharge error at 600 ns, 500 ohm (charge) | 2 mV, 1.8 mV from 0.2 V | 0.91 mV | 0.051 mV | **9.65 mV** |
| Vcp overshoot while charging, 500 ohm (charge) | 100 mV, 90 mV from 0.2 V | 80.4 mV | 69.1 mV | 69.8 mV |
| Vcp overshoot while charging, 0 ohm (charge) | 100 mV, 90 mV from 0.2 V | **167 mV** | **173 mV** | **112 mV** |
| peak current sourced while charging, 500 ohm (charge) | 0.8 mA | 1.32 mA | 1.99 mA | 0.84 mA |
| comparator delay (cdelay) | 150 ns | 16.0 ns | 37.9 ns | 36.7 ns |
| bias start-up (startup) | 5 us | 0 us | 0 us | 0 us |
| highest switch gate in power-up, every order and ramp that gave a result, with samples (powerup) | 0.3 V | 0.064 V | 0.076 V | 0.056 V |
| supply monitor: vddd release, vdda release, with samples (supmon) | 0.6 to 1.0 V, 1.5 to 2.7 V | 0.607 V, 1.70 V | 0.886 V, 2.025 V | 0.662 V, 1.99 V |
| supply monitor: vddd and vdda hysteresis, with samples (supmon) | 30 mV, 50 mV | 73 mV, 155 mV | 41 mV, 123 mV | 81 mV, 170 mV |
| supply monitor current (supmon) | 3 uA | 0.63 uA | 1.04 uA | 0.95 uA |
| worst switch and shifter rows (switches) | each row | met | met | met |
| comparator offset sigma, 2 samples (offset) | 3 mV, stretch | 1.88 mV | 1.73 mV | 1.86 mV |
| count at 70 pF (conv, from 0.2 V) | 300 to 1500 | 390 | | |
| count step, 70 to 72 pF (conv) | 2 | 3 | | |
| conversion time (conv) | 12.5 us | 4.79 us | | |
| Vref at the crossing (conv) | 0.2 mV | 0.091 mV | | |
| test-mode count against the equation (tmode) | 3 % | 0.010 % | | |

Figures in bold miss their limits. The thinnest 2 pF step is 3 counts at ff_hot_low, as the review
predicted (2.9 to 3.1). converts_tt, the count window at typical, is printed as missed at
ff_hot_low, where it does not apply: the signoff configuration takes it at tt alone.

Every block row holds at the three crossings except the sourcing margin through the charge path at
ff_hot_slowrc with no series resistance and 2 mA drawn: 53.0 deg, and 45.4 deg in mismatch sample 1
(55.2 deg in sample 2). At 1 mA it is 58.8 deg, and a charge at that crossing peaks at 0.84 mA
behind 500 ohm and 0.94 mA with none, so the loop does not pass through 2 mA there; the row, which
takes 0.2 to 2 mA at every corner, is still missed. With no series resistance the buffer's
margin at 72 pF is also the smallest at ff_hot_low (56.8 deg), so these two crossings are worth
keeping in mind when the buffer changes again.

## Charge bench

In ngspice the area diode of the dantenna in the pad cell's secondary protection steps its reverse
current 1000-fold at about 0.1 V, and a charge from 0 V crosses that step within a few nanoseconds.
At 125 C the transient stops there, so at ff_hot_low and ff_hot_slowrc the electrode starts at 0.2 V,
as the stand-in rows at ss_hot do. It then charges through 1.8 V instead of 2.0 V, and its limits
shrink by the same tenth to 1.8 mV and 90 mV. At ss_cold_fastrc it starts at 0 V. The runs are made
by these two commands (the charge steps of `make crossings`):

    signoff sim crossings/crossings.toml charge --corner ss_cold_fastrc --at v0=0 --at rser=0,500 --samples 0 -j 2
    signoff sim crossings/crossings.toml charge --corner ff_hot_low,ff_hot_slowrc --at v0=0.2 --at rser=0,500 --samples 2 -j 2

| Figure | Limit | ff_hot_low | ss_cold_fastrc | ff_hot_slowrc |
|---|---|---|---|---|
| electrode start | | 0.2 V | 0 V | 0.2 V |
| Vcharge error at 600 ns, 500 ohm | 2 mV, 1.8 mV from 0.2 V | 0.91 mV | 0.051 mV | 9.65 mV |
| the same, 2 mismatch samples | | 0.82 to 0.92 mV | not run | 8.68 to 15.6 mV |
| Vcharge error at 600 ns, 0 ohm | | 0.078 mV | 0.003 mV | 0.64 mV |
| the same, 2 mismatch samples | | 0.68 to 1.45 mV | not run | 0.47 to 4.77 mV |
| Vcp overshoot, 500 ohm | 100 mV, 90 mV from 0.2 V | 80.4 mV | 69.1 mV | 69.8 mV |
| the same, 2 mismatch samples | | 80.8 to 84.0 mV | not run | 69.6 to 73.1 mV |
| Vcp overshoot, 0 ohm | | 167 mV | 173 mV | 112 mV |
| the same, 2 mismatch samples | | 168 to 171 mV | not run | 105 to 111 mV |
| peak sourced current, 500 ohm | 0.8 mA | 1.32 mA | 1.99 mA | 0.84 mA |
| the same, 2 mismatch samples | | 1.32 to 1.39 mA | not run | 0.79 to 0.86 mA |
| peak sourced current, 0 ohm | 0.8 mA | 1.65 mA | 2.59 mA | 0.94 mA |
| the same, 2 mismatch samples | | 1.65 to 1.77 mA | not run | 0.89 to 0.96 mA |

Against the run before the charge path resistor, ff_hot_low now holds behind 500 ohm (it gave
1.90 mV, and 90.0 and 92.9 mV of overshoot in its samples), and the overshoot at 0 ohm fell from 134
to 236 mV to 112 to 173 mV. ff_hot_slowrc settles worse (9.65 mV, was 7.90 mV). In its waveform the
buffer's current rises over 170 ns to 0.84 mA, Vcp overshoots by 70 mV and the electrode by 40 mV
about 400 ns after charge is asserted, and then the buffer's output current falls only about 13 uA
under its rest value, so the electrode comes down through 500 ohm at about 0.15 mV/ns and is still
9.7 mV high at 600 ns; it is within 1.8 mV 735 ns after charge is asserted. This is the late
turn-off of the boost that gives the overshoot at 0 ohm, at the crossing where the slew is longest.
No fix was tried, and the miss stands on signoff/pending under crossings:spec:vcharge_settle*.

## Failures

- **Power-up with vdda first and 100 us ramps gives no result at the two fast 125 C crossings.** At
  ff_hot_low and ff_hot_slowrc the nominal run and both samples ran into the 30-minute time-out. In
  a copy of the ff_hot_low run ended at 380 us every switch gate stays at 36 mV or less, and the
  floating pad, charged by leakage at about 0.25 mV/us, reaches 0.103 V, the dantenna's step, at
  380 us; a copy ended at 390 us does not finish in 2 minutes. The bench ends at 400 us, after both
  supplies are up and the monitor has let go. The rows stand on signoff/pending with 'tool:'
  reasons (crossings:spec:powerup_vdda_first, crossings:spec:powerup_orders_mismatch). The same
  order with 1 us ramps, and the other orders with both ramps, hold under 64 mV.
- **The powerup bench's release measure found nothing with both supplies together at 100 us.** At
  the two fast 125 C crossings the monitor lets go with vdda at 1.25 to 1.31 V and vddd at 0.45 to
  0.47 V (its reference current follows vdda, so both thresholds fall while vdda is low), before
  hold reaches half of the final vdda, where the bench looked for its fall. The bench now takes half
  of hold's own peak; the gates stay under 64 mV in those runs, nominal and sampled.
- **The first conversion from 0 V stops at ff_hot_low.** conv gave no result in 30 minutes, and
  copies of the run ended at 3 us (before the first charge) finished in 48 s while one ended at 6 us
  did not finish in 6 minutes: the first charge crosses the dantenna's step. conv now takes the
  electrode's start as v0 (0 V by default, which gives the same printed figures at tt as before), and
  the target runs the hot crossing from 0.2 V. The earlier run of the channel at this crossing,
  before the supply monitor and the charge path resistor, completed from 0 V with the same count of
  390 and step of 3.
- **The sourcing margin through the charge path at ff_hot_slowrc with 0 ohm** (53.0 deg, 45.4 deg in
  one sample) and **the overshoot at 0 ohm** stand on signoff/pending under
  crossings:spec:buffer_pm_sourcing_path* and crossings:spec:charge_overshoot*.

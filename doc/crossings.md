# Range crossings

Besides the four sign-off corners, the specification's ranges allow three crossings that no corner
covers. They are corners of crossings/crossings.toml, which includes the channel's configuration and
stays out of CI, and `make crossings` runs them.

| Crossing | Transistors | Passives | Temperature | vdda, vddd |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 125 C | 3.0 V, 1.08 V |
| ss_cold_fastrc | ss | bcs | -40 C | 3.0 V, 1.08 V |
| ff_hot_slowrc | ff | wcs | 125 C | 3.6 V, 1.32 V |

The figures below come from the steps of `make crossings` on the channel with the class-AB buffer,
with the seven drawn cells extracted and the rest as schematics, 2 mismatch samples where a row
takes samples:

- the blocks' benches other than powerup and supmon at all three crossings (`signoff sim
  crossings/crossings.toml pm pmsource pmopen cdelay startup switches offset --corner
  ff_hot_low,ss_cold_fastrc,ff_hot_slowrc --samples 2 -j 5`);
- the charge bench from 0 V at ss_cold_fastrc without samples, and from 0.2 V at all three crossings
  with 2 samples, at 0 and 500 ohm (see "Charge bench");
- conv at ff_hot_low from 0.2 V and tmode at ff_hot_low, each on its own.

The steps were run by hand with the target's commands and 5 jobs in place of 2, and took 10 minutes
of wall time. powerup and supmon were not run again: the supply monitor and the shifters have not
changed since the run on the released channel, and their figures below are from that run (with the
120 ohm charge path, which the powerup bench drives from a source through 1 kohm, not from the
buffer).

## Results

| Figure | Limit | ff_hot_low | ss_cold_fastrc | ff_hot_slowrc |
|---|---|---|---|---|
| buffer margin, worst of 2 to 72 pF at 0 and 500 ohm (pm) | 55 deg | 69.8 deg | 69.1 deg | 74.3 deg |
| the same at rest with 2 and 72 pF on Vcp, 2 samples | 55 deg | 69.8 deg | 69.3 deg | 74.3 deg |
| buffer margin while sourcing 0.2 to 3 mA at vcp, 500 ohm (pm) | 55 deg | 106 deg | 88.2 deg | 108 deg |
| the same at 0.2 and 3 mA, 2 samples | 55 deg | 106 deg | 88.5 deg | 108 deg |
| margin through the charge path, 0 to 3.5 mA at 0 ohm and to 2 mA at 500 ohm (pmsource) | 55 deg | 84.6 deg | 85.6 deg | 84.9 deg |
| the same at 0.2 and 3.5 mA at 0 ohm, 2 samples | 55 deg | 86.0 deg | 89.9 deg | 87.4 deg |
| buffer margin, charge switch open (pmopen), nominal and 2 samples | 55 deg | 69.4 deg | 68.8 deg | 74.0 deg |
| comparator delay (cdelay) | 150 ns | 16.0 ns | 37.9 ns | 36.7 ns |
| bias start-up (startup) | 5 us | 0 us | 0 us | 0 us |
| highest switch gate in power-up, every order and ramp that gave a result, with samples (powerup, released channel) | 0.3 V | 0.064 V | 0.076 V | 0.056 V |
| supply monitor: vddd release, vdda release, with samples (supmon, released channel) | 0.6 to 1.0 V, 1.5 to 2.7 V | 0.607 V, 1.70 V | 0.886 V, 2.025 V | 0.662 V, 1.99 V |
| supply monitor: vddd and vdda hysteresis, with samples (supmon, released channel) | 30 mV, 50 mV | 73 mV, 155 mV | 41 mV, 123 mV | 81 mV, 170 mV |
| supply monitor current (supmon, released channel) | 3 uA | 0.63 uA | 1.04 uA | 0.95 uA |
| worst switch and shifter rows (switches) | each row | met | met | met |
| comparator offset sigma, 2 samples (offset) | 3 mV, stretch | 1.88 mV | 1.73 mV | 1.86 mV |
| count at 70 pF (conv, from 0.2 V) | 300 to 1500 | 390 | | |
| count step, 70 to 72 pF (conv) | 2 | 3 | | |
| conversion time (conv) | 12.5 us | 4.79 us | | |
| Vref at the crossing (conv) | 0.2 mV | 0.099 mV | | |
| analog power while converting (conv) | | 3.17 mW | | |
| test-mode count against the equation (tmode) | 3 % | 0.009 % | | |

The thinnest 2 pF step is 3 counts at ff_hot_low, as the review predicted (2.9 to 3.1).
converts_tt, the count window at typical, is printed as missed at ff_hot_low, where it does not
apply: the signoff configuration takes it at tt alone. Every margin row holds at the three
crossings, nominal and in both samples, with 68.8 deg or more.

## Charge bench

In ngspice the area diode of the dantenna in the pad cell's secondary protection steps its reverse
current 1000-fold at about 0.1 V, and a charge from 0 V crosses that step within a few nanoseconds.
At 125 C the transient stops there, so every crossing charges from 0.2 V with 2 samples, as the
stand-in rows at ss_hot do. It then charges through 1.8 V instead of 2.0 V, and its voltage limits
shrink by the same tenth. ss_cold_fastrc also charges from 0 V without samples.

| Figure | Limit | ff_hot_low | ss_cold_fastrc | ff_hot_slowrc |
|---|---|---|---|---|
| Vcharge error at 600 ns, 500 ohm, from 0.2 V, nominal and 2 samples | 1.8 mV | 0.049 mV | 0.066 mV | 0.144 mV |
| the same from 0 V | 2 mV | | 0.066 mV | |
| Vcp overshoot, 0 and 500 ohm, from 0.2 V, nominal and 2 samples | 90 mV | 3.1 mV | 8.2 mV | 1.75 mV |
| peak sourced current, 500 and 0 ohm, from 0.2 V | 0.8 mA | 1.68 and 3.01 mA | 1.84 and 3.49 mA | 1.51 and 2.56 mA |
| crossings of the settled Vcp after its peak, with samples | 2 | 0 | 1 | 0 |
| undershoot after the peak, with samples | 9 mV | 0.01 mV | 2.90 mV | 0.002 mV |
| push and pull both over 0.1 mA, with samples | 30 ns | **2673 to 2801 ns** | 0 ns | 0 ns |
| output current under half the string current after Vcp's peak, with samples | 50 ns | **never** | **never** | **never** |

Figures in bold miss their limits. At ff_hot_low the pull device rests at 119 uA, over the 0.1 mA
level, while the push device rests at 204 uA, so the two count as overlapping for the whole run
after the charge, though neither pushes against the other. The constant-gm bias gives 2.35 times
its ss_cold current at that crossing, while the string current moves by a fifth, and the pull
device rests at the class-AB rest current less about half the string current. A smaller rest point
cut the pull device off at rest in mismatch samples at ss_cold (doc/failures.md), so the miss
stands on signoff/pending under crossings:spec:charge_overlap*. The release rows miss here as at
every corner, because the buffer brings Vcp to its level from below and the electrode still draws
current at Vcp's peak (crossings:spec:charge_release*).

Against the released buffer, ff_hot_slowrc now settles to 0.144 mV behind 500 ohm (was 9.65 mV),
the overshoot at 0 ohm fell from 112 to 173 mV to 8.2 mV at most, and the margin through the charge
path at 0 ohm holds 84.9 deg at ff_hot_slowrc (was 53.0 deg at 2 mA).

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

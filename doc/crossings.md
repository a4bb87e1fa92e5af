# Range crossings

Besides the four sign-off corners, the specification's ranges allow three crossings that no corner
covers. They are corners of crossings/crossings.toml, which includes the channel's configuration and
stays out of CI, and `make crossings` runs them. The figures below come from one such run with the
seven drawn cells extracted (`signoff sim crossings/crossings.toml ... --samples 2`, the blocks'
benches at all three crossings, then conv and tmode at ff_hot_low). The charge bench's figures come
from the two charge steps of the target, run on their own (see "Charge bench" below).

| Crossing | Transistors | Passives | Temperature | vdda, vddd |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 125 C | 3.0 V, 1.08 V |
| ss_cold_fastrc | ss | bcs | -40 C | 3.0 V, 1.08 V |
| ff_hot_slowrc | ff | wcs | 125 C | 3.6 V, 1.32 V |

## Results

| Figure | Limit | ff_hot_low | ss_cold_fastrc | ff_hot_slowrc |
|---|---|---|---|---|
| buffer margin, worst of 2 to 72 pF (pm) | 55 deg | 57.1 deg | 55.3 deg | 72.2 deg |
| buffer margin while sourcing, worst of 0.2 to 2 mA (pm) | 55 deg | above 60.7 | 60.7 deg | above 60.7 |
| the same, 2 mismatch samples | 55 deg | above 58.4 | 58.4 deg | above 58.4 |
| buffer margin, charge switch open (pmopen) | 55 deg | 81.1 deg | 73.6 deg | 85.0 deg |
| Vcharge error at 600 ns, 500 ohm (charge) | 2 mV, 1.8 mV from 0.2 V | 1.90 mV | 0.052 mV | 7.90 mV |
| Vcp overshoot while charging, 500 ohm (charge) | 100 mV, 90 mV from 0.2 V | 89.2 mV | 75.4 mV | 75.4 mV |
| peak current sourced while charging, 500 ohm (charge) | 0.8 mA | 1.38 mA | 2.10 mA | 0.86 mA |
| comparator delay (cdelay) | 150 ns | 16.0 ns | 37.9 ns | 36.7 ns |
| bias start-up (startup) | 5 us | 0 us | 0 us | 0 us |
| highest switch enable in power-up (powerup) | 0.3 V | 0.098 V | 0.077 V | 0.089 V |
| worst switch and shifter rows (switches) | each row | met | met | met |
| comparator offset sigma, 2 samples (offset) | 3 mV, stretch | 1.88 mV | 1.73 mV | 1.86 mV |
| count at 70 pF (conv) | 300 to 1500 | 390 | | |
| count step, 70 to 72 pF (conv) | 2 | 3 | | |
| conversion time (conv) | 12.5 us | 4.79 us | | |
| Vref at the crossing (conv) | 0.2 mV | 0.086 mV | | |
| test-mode count against the equation (tmode) | 3 % | 0.03 % | | |

The thinnest 2 pF step is 3 counts at ff_hot_low, as the review predicted (2.9 to 3.1), and every row
holds except the charge bench's at the two 125 C crossings, where the electrode starts at 0.2 V (see
"Charge bench" and "Failures" below). The buffer's margin at 72 pF with no series resistance is 55.3 deg at
ss_cold_fastrc, the smallest anywhere, so that crossing is worth keeping in mind when the buffer
changes again.

## Charge bench

In ngspice the area diode of the dantenna in the pad cell's secondary protection steps its reverse
current 1000-fold at about 0.1 V, and a charge from 0 V crosses that step within a few nanoseconds.
At 125 C the transient stops there, so at ff_hot_low and ff_hot_slowrc the electrode starts at 0.2 V,
as the stand-in rows at ss_hot do. It then charges through 1.8 V instead of 2.0 V, and its limits
shrink by the same tenth to 1.8 mV and 90 mV. At ss_cold_fastrc it starts at 0 V. The runs are
schematic, with ps_bias extracted, and are made by these two commands (the charge steps of `make
crossings`):

    signoff sim crossings/crossings.toml charge --corner ss_cold_fastrc --at v0=0 --at rser=0,500 --samples 0 -j 2
    signoff sim crossings/crossings.toml charge --corner ff_hot_low,ff_hot_slowrc --at v0=0.2 --at rser=0,500 --samples 2 -j 2

The table gives the runs' other figures, with the 500 ohm figures in the results above.

| Figure | Limit | ff_hot_low | ss_cold_fastrc | ff_hot_slowrc |
|---|---|---|---|---|
| electrode start | | 0.2 V | 0 V | 0.2 V |
| Vcharge error at 600 ns, 0 ohm | 2 mV, 1.8 mV from 0.2 V | 0.21 mV | 0.001 mV | 0.021 mV |
| the same, 2 mismatch samples, 500 ohm | | 1.36 to 2.01 mV | not run | 6.84 to 13.8 mV |
| the same, 2 mismatch samples, 0 ohm | | 1.34 to 2.82 mV | not run | 0.067 to 3.85 mV |
| Vcp overshoot, 0 ohm | 100 mV, 90 mV from 0.2 V | 211 mV | 236 mV | 134 mV |
| the same, 2 mismatch samples, 500 ohm | | 90.0 to 92.9 mV | not run | 76.3 to 77.5 mV |
| the same, 2 mismatch samples, 0 ohm | | 212 to 215 mV | not run | 128 to 131 mV |
| peak sourced current, 0 ohm | 0.8 mA | 1.73 mA | 2.76 mA | 0.97 mA |
| the same, 2 mismatch samples, 500 ohm | | 1.38 to 1.46 mA | not run | 0.81 to 0.88 mA |
| the same, 2 mismatch samples, 0 ohm | | 1.73 to 1.86 mA | not run | 0.91 to 0.98 mA |

## Failures

From 0 V the charge bench gives no result at either 125 C crossing. At ff_hot_low it stops with
"timestep too small" 1.2 ns after charge is asserted behind 500 ohm, with the pad at 0.23 V, and
2.5 ns after it with no series resistance. At ff_hot_slowrc it stops after 2.1 ns with no series
resistance, and behind 500 ohm it crawls at steps of 3 to 11 fs from 0.95 ns on, with the pad at
0.27 V. This is the stop of the dantenna that holds the charge rows at ss_hot on signoff/pending.
From 0.2 V every run at both crossings completes. At ss_cold_fastrc the nominal runs complete from
0 V, but mismatch sample 2 with no series resistance crawls on the same diode at femtosecond steps
2.5 ns after charge is asserted, with the pad at 84 mV, so that crossing runs without samples.

The new runs also show three misses of the circuit itself:

- With no series resistance Vcp overshoots by 134 to 236 mV at every crossing. This is the buffer's
  margin at 0 ohm (review finding R14), whose fix is a series resistance in the charge path or a
  buffer that holds its margin at 0 ohm.
- At ff_hot_slowrc behind 500 ohm the electrode is still 7.9 mV above its final level 600 ns after
  charge is asserted (13.8 mV in sample 1, which also gives 3.85 mV with no series resistance)
  against 1.8 mV. The buffer sources only 0.86 mA there
  (0.81 mA in sample 1), so the slew ends about 250 ns after charge is asserted, and the overshoot
  that follows has not decayed by 600 ns. Vcp and the electrode move together, so it is the
  buffer's recovery and not the electrode's RC. From 0 V the slew would be longer still.
- At ff_hot_low behind 500 ohm the settling error of 1.90 mV holds 2 mV but not the stand-in's
  1.8 mV, and the two samples give up to 2.01 mV behind 500 ohm and 2.82 mV with none. The
  overshoot of 89.2 mV is within 90 mV, but its two samples give 90.0 and 92.9 mV.

The conv bench passes the charge phase at ff_hot_low (charge residual 0.22 mV).

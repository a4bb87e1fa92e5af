# Range crossings

Besides the four sign-off corners, the specification's ranges allow three crossings that no corner
covers. They are corners of crossings/crossings.toml, which includes the channel's configuration and
stays out of CI, and `make crossings` runs them. The figures below come from one such run with the
seven drawn cells extracted (`signoff sim crossings/crossings.toml ... --samples 2`, the blocks'
benches at all three crossings, then conv and tmode at ff_hot_low).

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
| Vcharge error at 600 ns (charge) | 2 mV | no result | 0.05 mV | no result |
| Vcp overshoot while charging (charge) | 100 mV | no result | 75.4 mV | no result |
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
that gave a figure holds. The buffer's margin at 72 pF with no series resistance is 55.3 deg at
ss_cold_fastrc, the smallest anywhere, so that crossing is worth keeping in mind when the buffer
changes again.

## Failures

The charge bench gives no result at either 125 C crossing. At ff_hot_low it stops with "timestep too
small" 1 ns after charge is asserted, as it does at ss_hot. At ff_hot_slowrc it crawls, reached the
30-minute limit with no result, and its two mismatch samples were ended after 23 minutes with none.
This is the same stall of the pad cell's protection diode at 125 C that doc/failures.md records for
ss_hot, and it stands on signoff/pending under vcharge_settle, charge_slew_current and
charge_overshoot. The conv bench passes the charge phase at ff_hot_low (charge residual 0.22 mV).

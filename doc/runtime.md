# Simulation time

The full-channel transients dominate CI. One conv run at ss_cold (`signoff sim signoff/pocketsense.toml
conv --corner ss_cold`, schematic, one ngspice thread) simulated 50.4 us, that is 5,040 cycles of the
100 MHz clock with four conversions, in 842 s of wall time: 0.17 s a clock cycle, against the 0.35 s
budgeted in the architecture.

Two settings of the channel decks bring it there. XSPICE cuts trtol to 1 whenever a digital device is
present, which doubled the time points, so the decks set `xtrtol=7`. They also run at the ngspice
default `reltol=1e-3`, where the block benches keep 1e-4. Conversions chain on done and the run stops
20 ns after the last one, so the slow corner pays for its own conversion time and no more.

The first whole `signoff run signoff/pocketsense.toml` on this machine's 8 cores spent 1,052 s in its
spec group, the four conv runs and the nine tmode runs (four corners and eight mismatch samples) being
the longest.

## With the drawn core

Two whole `.ci/run`s on clean clones of main with an empty HOME, on this machine's 8 cores, took 14 min
49 s and 16 min 57 s of wall time, and 91 and 106 core-minutes (user and system time together). That covers the layout script,
the rule check, 21 pytest tests, `signoff run signoff/pocketsense.toml` (its spec group 854 s, with the
seven drawn cells extracted) and `signoff run signoff/pocketsense_core.toml` (DRC, LVS and pex of the
seven cells, the core's cdelay and offset benches and both layout faults, under a minute). The charge
bench at ss_hot ends at once with "timestep too small", so it costs no time. On a 2-core machine the
same work should take about 45 minutes.

## With the model, the logic and the production test

One whole `.ci/run` on a clean clone of main with an empty HOME, on this machine's 8 cores, took
17 min 34 s of wall time and 109 core-minutes (108 min 13 s user and 56 s system time). Besides the
work above it now runs the model bench at four corners (about 50 s of CPU each), the logic bench and
reset test (under 20 s), the OpenROAD flow of ps_core on 2 threads (about 100 s wall, 2 CPU-minutes),
and two more planted faults: the logic fault reruns the logic bench, and the ps_testmux fault reruns
the switches bench at four corners (about 70 s each). pytest now runs 68 tests in 10 s. The spec
group of `signoff run signoff/pocketsense.toml` took 887 s and its faults 128 s. On a 2-core machine
the same work should take about 55 minutes.

The runs outside CI took, on this machine: `make convert` about 5 minutes on one core, `make
linearity` 4 minutes, `make window` 36 minutes of wall time and 65 CPU-minutes on 2 cores (15 test-mode
runs, 8 of them mismatch samples), and `make flow` about 2 minutes. On the released channel the blocks' step of `make crossings` took
99 minutes of wall time on 2 cores, an hour of it in four power-up runs at the fast 125 C crossings
that stop in ngspice and run into their 30-minute time-out. Its two charge steps took under 2
minutes each and conv at ff_hot_low from 0.2 V 8 minutes; tmode ran beside an earlier conv run and
ended within its 30 minutes (doc/crossings.md).

## Release run

`signoff run signoff/pocketsense.toml --release`, run once on the clean clone after CI, took 16 min
46 s of wall time and 102 core-minutes, and ended SIGNOFF FAIL (exit 1). The spec group met 35 of 38
rows. The three rows that failed are vcharge_settle, charge_overshoot and charge_slew_current, which
give no value at ss_hot because the charge bench's transient stops with "Timestep too small" at
1.002 us on the pad cell. Under --release a pending row does not excuse a failure, and these rows carry
no out_of_reach record in the locked limits, so no release can be cut while they stand. The goal
(total_power_mw 5.78 mW) and the three planted faults passed.

## Release of the single channel

With the supply monitor, the 120 ohm charge path, the stand-in charge rows from 0.2 V and the
sourcing-margin rows through the charge path, `.ci/run` ran twice on clean clones of main, each with
an empty HOME and in a new Python virtual environment that held none of the project's packages (it
installed requirements.txt), on this machine's 8 cores. Both exited 0. The first took 15 min 18 s of
wall time and 107 core-minutes (6,340 s user and 69 s system time); the second, on the commit that
added the crossings' bench changes (conv's electrode start v0, powerup's release measure), took
15 min 42 s and 108 core-minutes (6,387 s user and 72 s system time). In each, pytest ran 79 tests
in under 10 s, `signoff run signoff/pocketsense_core.toml` ended SIGNOFF PASS, and `signoff run
signoff/pocketsense.toml` ended SIGNOFF OPEN: its spec group met 56 of 61 rows (788 s and 796 s),
the goal (total_power_mw 5.7671) and the three planted faults passed, and the five open rows are
the five figures on signoff/pending: vcharge_settle, charge_overshoot and charge_slew_current, which
give no value at ss_hot where the charge from 0 V stops with "Timestep too small" at 1.002 us on the
pad cell's dantenna, and charge_overshoot_from_0v2 (134.0 mV at ss_hot) and charge_overshoot_0ohm
(122.4 to 131.9 mV), the Vcp overshoot with no series resistance against 90 mV. On a 2-core machine
the same work should take about 55 minutes.

`signoff run signoff/pocketsense.toml --release` ran once on each clone after its CI run. On the
second, alone on the machine, it took 15 min 15 s of wall time and 105 core-minutes (6,209 s user
and 64 s system time); on the first, beside `make crossings` on 2 other cores, 19 min 2 s and 111
core-minutes. Both ended SIGNOFF FAIL (exit 1): the spec group met the same 56 of 61 rows (820 s and
1,029 s) and failed on the same five rows, since under --release a pending row does not excuse a
failure. The goal (total_power_mw 5.7671) and the three planted faults passed. The figures of the
second release run equal those of its CI run row for row (values.csv). Three of the five rows are
the ngspice stop on the kit's pad cell, whose stand-in rows from 0.2 V are met, and two are the
overshoot at 0 ohm, which stays unmet with its best figure after four recorded attempts
(doc/failures.md).

## Class-AB buffer

With the class-AB buffer and the charge and margin rows in mismatch at every corner, `.ci/run` ran
on a clean clone with an empty HOME in a new Python virtual environment, on this machine's 8 cores
while two other simulations shared them. It exited 0 in 25 min 37 s of wall time and 148
core-minutes (8,786 s user and 90 s system time). pytest ran 115 tests in 15 s, `signoff run
signoff/pocketsense_core.toml` ended SIGNOFF PASS, and `signoff run signoff/pocketsense.toml` ended
SIGNOFF OPEN with 77 of 88 rows met in its spec group (1,338 s) and the three planted faults passed
(140 s). By the run folders' times the spec group's CPU went to conv (55 minutes for four runs),
tmode (52 minutes for twelve), powerup (16), charge (11, 41 runs), pmsource (8, 176 runs), switches
(5), pm and pmopen (3 each). The margin rows in 8 samples at every corner and the charge rows in 8
samples at tt and ss_cold added about 25 core-minutes. On a 2-core machine the same work should take
about 75 minutes.

The steps of `make crossings` other than powerup and supmon took 10 minutes of wall time with 5
jobs.

The same `.ci/run`, again on a clean clone of main with an empty HOME in a new virtual environment,
on the commit that carries the buffer's documents (806a022), exited 0 in 30 min 32 s of wall time
and 170 core-minutes (10,075 s user and 102 s system time), with two other simulations on 2 of the 8
cores. It gave the same verdicts: pytest 115 passed, SIGNOFF PASS for the drawn core, and SIGNOFF
OPEN with 77 of 88 rows met (spec group 1,577 s, faults 187 s). The two runs differ by 22
core-minutes on the same work, so the machine's load counts for about a sixth of the figure.


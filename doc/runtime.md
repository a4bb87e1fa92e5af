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

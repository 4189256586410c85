# Bench CPU times

These times come from one run of .ci/run on a clean clone, limited to two cores with taskset, each
ngspice run on one thread. We took each run's time from the first and last files written in its run
folder, so a run that waited for a core is not counted while it waited. The spec check used 70 CPU
minutes and took 35 minutes, the planted faults 2 minutes more, and the whole of .ci/run took 37 minutes
25 seconds, inside the 120 minutes that CI allows.

| Bench | Runs | Seconds a run | CPU minutes |
|---|---|---|---|
| trim | 93 | 16 | 24.8 |
| toggle | 3 | 296 | 14.8 |
| sense | 30 | 13 | 6.7 |
| stress | 3 | 119 | 6.0 |
| supply | 3 | 95 | 4.8 |
| detector | 9 | 26 | 3.8 |
| codes | 3 | 44 | 2.2 |
| slowramp | 3 | 32 | 1.6 |
| loop | 3 | 31 | 1.6 |
| step | 3 | 24 | 1.2 |
| startup | 6 | 12 | 1.2 |
| reg | 1 | 23 | 0.4 |
| restart | 3 | 7 | 0.4 |
| bgloop | 3 | 6 | 0.3 |
| psrr | 3 | 3 | 0.2 |
| power | 1 | 4 | 0.1 |

Two benches hold the time. The trim bench runs 93 DC sweeps, and the toggle bench needs 1 ns steps
through 30 us of 10 MHz toggling at two loads. On eight cores the same run should take about ten
minutes, set by the toggle bench's longest single run. The noise bench has no row, so sign-off does not
run it. The model bench is not built yet and will add to these figures.

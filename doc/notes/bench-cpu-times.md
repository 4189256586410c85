# Bench CPU times

These times come from one run of .ci/run on a clean clone of commit 5df4a1e on eight cores, with each
ngspice run on one thread. The whole of .ci/run took 42 minutes and 267 CPU minutes, of which the spec
check of signoff/ldo.toml took 35 minutes and its planted faults 5. We took each run's time from the
first and last files written in its run folder, so a run that waited for a core is not counted while it
waited. The runs add up to 253 minutes, close to the CPU time.

| Bench | Runs | Seconds a run | Minutes in all |
|---|---|---|---|
| trim | 93 | 44 | 67.9 |
| toggle | 3 | 916 | 45.8 |
| rectify | 3 | 536 | 26.8 |
| sense | 30 | 38 | 19.0 |
| stress | 3 | 374 | 18.7 |
| supply | 3 | 289 | 14.4 |
| detector | 9 | 79 | 11.9 |
| trimwrite | 3 | 152 | 7.6 |
| startup | 6 | 67 | 6.7 |
| slowramp | 3 | 131 | 6.5 |
| model | 3 | 114 | 5.7 |
| loop | 3 | 76 | 3.8 |
| step | 3 | 67 | 3.4 |
| enable | 3 | 67 | 3.3 |
| wakeup | 3 | 58 | 2.9 |
| codes | 3 | 39 | 2.0 |
| powerdown | 3 | 32 | 1.6 |
| reg | 1 | 71 | 1.2 |
| restart | 3 | 23 | 1.2 |
| bgloop | 3 | 19 | 1.0 |
| noise | 3 | 15 | 0.7 |
| psrr | 3 | 9 | 0.4 |
| power | 1 | 10 | 0.2 |

Four benches hold 63% of the time. The trim bench runs 93 sets of DC sweeps, the toggle bench needs
1 ns steps through 30 us of 10 MHz toggling at two loads, the rectify bench repeats those toggles at
three held levels of VREF, and the sense bench runs 30 mismatch samples. The toggle bench's runs, about
15 minutes each, are the longest single runs.

# Bench CPU times

These times come from one run of .ci/run on a clean clone of commit ccd41aa on eight cores, with each
ngspice run on one thread. The whole of .ci/run took 42 minutes and 261 CPU minutes, of which the spec
check of signoff/ldo.toml took 34 minutes and its planted faults 6. We took each run's time from the
first and last files written in its run folder, so a run that waited for a core is not counted while it
waited. The runs add up to 244 minutes, close to the CPU time.

| Bench | Runs | Seconds a run | Minutes in all |
|---|---|---|---|
| trim | 93 | 43 | 67.0 |
| toggle | 3 | 908 | 45.4 |
| rectify | 3 | 551 | 27.5 |
| stress | 3 | 374 | 18.7 |
| sense | 30 | 37 | 18.4 |
| supply | 3 | 285 | 14.2 |
| detector | 9 | 74 | 11.1 |
| trimwrite | 3 | 143 | 7.2 |
| slowramp | 3 | 124 | 6.2 |
| startup | 6 | 57 | 5.7 |
| model | 3 | 90 | 4.5 |
| loop | 3 | 68 | 3.4 |
| enable | 3 | 58 | 2.9 |
| step | 3 | 57 | 2.9 |
| wakeup | 3 | 44 | 2.2 |
| codes | 3 | 35 | 1.7 |
| reg | 1 | 74 | 1.2 |
| powerdown | 3 | 24 | 1.2 |
| bgloop | 3 | 17 | 0.8 |
| restart | 3 | 15 | 0.8 |
| noise | 3 | 13 | 0.7 |
| psrr | 3 | 7 | 0.4 |
| power | 1 | 8 | 0.1 |

Four benches hold 65% of the time. The trim bench runs 93 sets of DC sweeps, the toggle bench needs 1 ns
steps through 30 us of 10 MHz toggling at two loads, the rectify bench repeats those toggles at three
held levels of VREF, and the stress bench runs the start-up ramps, the supply steps and the restart again
with every device's voltages saved. The toggle bench's runs, about 15 minutes each, are the longest
single runs.

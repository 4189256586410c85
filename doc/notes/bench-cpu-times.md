# Bench CPU times

These times come from one run of .ci/run on a clean clone of commit 36e0c83 on eight cores, with each
ngspice run on one thread. The whole of .ci/run took 32 minutes and 189 CPU minutes, of which the spec
check of signoff/ldo.toml took 25 minutes and its planted faults 5. We took each run's time from the
first and last files written in its run folder, so a run that waited for a core is not counted while it
waited. The runs add up to 178 minutes, close to the CPU time.

| Bench | Runs | Seconds a run | Minutes in all |
|---|---|---|---|
| trim | 93 | 24 | 37.6 |
| toggle | 3 | 688 | 34.4 |
| rectify | 3 | 418 | 20.9 |
| stress | 3 | 405 | 20.3 |
| sense | 30 | 24 | 12.1 |
| supply | 3 | 203 | 10.1 |
| detector | 9 | 58 | 8.7 |
| trimwrite | 3 | 109 | 5.5 |
| startup | 6 | 53 | 5.3 |
| slowramp | 3 | 96 | 4.8 |
| model | 3 | 65 | 3.2 |
| loop | 3 | 64 | 3.2 |
| step | 3 | 53 | 2.7 |
| enable | 3 | 43 | 2.1 |
| wakeup | 3 | 34 | 1.7 |
| reg | 1 | 61 | 1.0 |
| codes | 3 | 19 | 0.9 |
| powerdown | 3 | 16 | 0.8 |
| restart | 3 | 15 | 0.8 |
| bgloop | 3 | 12 | 0.6 |
| noise | 3 | 9 | 0.5 |
| psrr | 3 | 6 | 0.3 |
| power | 1 | 7 | 0.1 |

Four benches hold 64% of the time. The trim bench runs 93 sets of DC sweeps, the toggle bench needs 1 ns
steps through 30 us of 10 MHz toggling at two loads, the rectify bench repeats those toggles at three
held levels of VREF, and the stress bench runs the start-up ramps, the supply steps, the restart and EN
falling and rising at two supplies again with every device's voltages saved. The toggle bench's runs,
about 11 minutes each, are the longest single runs. The CI run of ccd41aa took 42 minutes and 261 CPU
minutes, with 43 s a trim run against 24 s here, although the trim bench has not changed since. Times
therefore compare only within one run.

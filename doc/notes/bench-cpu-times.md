# Bench CPU times

These times come from one run of .ci/run on a clean clone of commit 094e936 on eight cores, with each
ngspice run on one thread. The whole of .ci/run took 25 minutes and 142 CPU minutes, of which the spec
check of signoff/ldo.toml took 19 minutes and its planted faults 4. We took each run's time from the
first and last files written in its run folder, so a run that waited for a core is not counted while it
waited. The runs add up to 132 minutes, close to the CPU time.

| Bench | Runs | Seconds a run | Minutes in all |
|---|---|---|---|
| trim | 93 | 19 | 29.3 |
| toggle | 3 | 434 | 21.7 |
| rectify | 3 | 293 | 14.6 |
| stress | 3 | 268 | 13.4 |
| sense | 30 | 22 | 10.8 |
| ramps | 3 | 192 | 9.6 |
| supply | 3 | 116 | 5.8 |
| detector | 9 | 36 | 5.4 |
| trimwrite | 3 | 71 | 3.6 |
| startup | 6 | 33 | 3.3 |
| slowramp | 3 | 57 | 2.8 |
| model | 3 | 46 | 2.3 |
| loop | 3 | 41 | 2.1 |
| enable | 3 | 29 | 1.5 |
| step | 3 | 29 | 1.4 |
| wakeup | 3 | 25 | 1.2 |
| reg | 1 | 39 | 0.6 |
| powerdown | 3 | 11 | 0.6 |
| codes | 3 | 11 | 0.5 |
| bgloop | 3 | 9 | 0.5 |
| restart | 3 | 9 | 0.4 |
| noise | 3 | 7 | 0.4 |
| psrr | 3 | 4 | 0.2 |
| power | 1 | 4 | 0.1 |

Four benches hold 60% of the time. The trim bench runs 93 sets of DC sweeps, the toggle bench needs 1 ns
steps through 30 us of 10 MHz toggling at two loads, the rectify bench repeats those toggles at three
held levels of VREF, and the stress bench runs the start-up ramps, the supply steps, the restart and EN
falling and rising at two supplies again with every device's voltages saved. The ramps bench runs four
1 ms ramps and four 10 us ramps at each corner. The toggle bench's runs, about 7 minutes each, are the
longest single runs. The CI run of 36e0c83 took 32 minutes and 189 CPU minutes, with 24 s a trim run
against 19 s here, although the trim bench has not changed since. Times therefore compare only within
one run.

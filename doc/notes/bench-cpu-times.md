# Bench CPU times

These times come from one `signoff run signoff/ldo.toml` on the schematic with 8 cores, each ngspice run
on one thread. We took each run's time from the first and last files written in its run folder, so a
run that waited for a core is not counted while it waited. The whole run used 24.8 CPU minutes and took
3 minutes 52 seconds.

| Bench | Runs | Seconds a run | CPU minutes |
|---|---|---|---|
| trim | 93 | 10 | 15.4 |
| supply | 3 | 75 | 3.7 |
| codes | 6 | 16 | 1.6 |
| loop | 3 | 24 | 1.2 |
| startup | 6 | 10 | 1.0 |
| step | 3 | 19 | 1.0 |
| slowramp | 3 | 12 | 0.6 |
| restart | 3 | 7 | 0.3 |
| bgloop | 3 | 4 | 0.2 |
| psrr | 3 | 2 | 0.1 |
| reg | 1 | 7 | 0.1 |
| power | 1 | 2 | under 0.1 |

On two cores the same run should take about 13 minutes. The supply bench is the slowest single run,
because its 10 ns edges hold the time step down over 110 us twice. The model bench and the planted
faults are not built yet and will add to these figures.

# Trim sweeps fell back to a transient operating point

The first trim bench solved every point of its temperature and supply grid as a separate operating
point. Each started from nothing, took the long way through gmin and source stepping, and often ended
in ngspice's transient fallback, so one run took more than ten minutes at tt and failed the check.

We tried four ways of walking the grid on the fast corner with 30 mismatch samples (signoff sim, trim,
schematic). Nested sweeps with the supply as the outer variable restart the inner temperature sweep far
from its last solution and failed in up to 25 of 30 samples. Stepping the supply from 3.3 V in 0.1 V
operating points did not help, because every operating point starts from the hints again and not from
the previous solution. Hints taken at each temperature failed at -40 C on the fast process, since they
were fitted to the slow process there. What works best is one temperature sweep from 27 C to each end at
every supply and load, each after a reset so that it starts from the hints at 27 C and that supply,
with the load drawn by a resistor. An ideal current sink could drag VOUT below ground while the solver
searched, and the whole chip then settled into a false solution.

With that, the nominal runs converge at tt, slow and fast, and a run takes about 15 s. Three of the
30 mismatch samples at fast still reach some point only through the fallback. The bench refuses those
runs rather than measuring them, so output_high, output_low and output_untrimmed stay open at fast.
Better hints for the fast process at low temperature are the next step.

## Retries without the fallback

The sweeps at 2.7 and 3.6 V had held the trim pins at 3.3 V, because the deck set them from the
search's supply. At 2.7 V the pins then sat 0.6 V above VDD. The pins now follow the supply node
through a behavioural source, and the bench refuses a sweep whose pins sit more than 1% away from
either rail.

The bench disables ngspice's transient operating point, so that a point that does not converge ends
its sweep short, and tries the sweep again in the same process. Our first retries walked the supply
in a nested sweep, with the temperature outside and a walk from 3.3 V to the sweep's supply and back
inside. They rescued no sample. ngspice solves the first point of every analysis, and of every outer
step of a nested one, afresh from the operating-point hints with the junctions set to their starting
values. Only the inner variable of one analysis carries a solution from point to point. Each
temperature step of the walk was therefore a fresh solve at a cold temperature, where the hints are
weakest, and that is where the walks failed.

### Ramped sweeps

With the regulator cells in the tree, the fast corner with 30 samples (`signoff sim signoff/ldo.toml
trim --corner fast --samples 30`, schematic) left samples 2, 3, 18 and 29 unmeasured. In each, the
first point of a 2.7 V sweep, at 27 C from the hints for 2.7 V, did not converge, and no attempt
got past it. A DC supply sweep from the converged point at 3.3 V reaches 2.7 V in every sample.

The retries now make the supply a function of the temperature inside one temperature sweep. A
ramped sweep starts from the hints for 3.3 V at 8 of its steps beyond 27 C on the far side of its
stop, at 40.4 C for the cold side and 13 C for the hot side. A behavioural source moves the supply
linearly from 3.3 V there to the sweep's own supply at 27 C and holds it from there to the stop, so
every point after the first starts from the one before. The bench keeps only the rows at the sweep's
supply after the ramp. The second attempt takes steps four times finer than the first, and the third
sixteen times finer. At 3.3 V the retry only takes steps four times finer. The figure retried_points
counts the attempts after the first, and a sample that fails its last attempt is still refused.

We ran `signoff sim signoff/ldo.toml trim --corner C --samples 30` on the schematic before and after
the change. The seconds are the CPU time of the whole run over its 31 runs, taken with two cores
while other jobs shared the machine, so they scatter by about 15%.

| Corner | Samples measured, before | after | retried_points, after | Seconds a sample, before | after |
|---|---|---|---|---|---|
| tt | 30 | 30 | 0 in every sample | 11.9 | 12.8 |
| slow | 30 | 30 | 0 in every sample | 10.5 | 8.9 |
| fast | 26 | 30 | 2 in samples 2, 4, 18 and 29, 0 in the others | 21.6 | 13.2 and 14.9 in two runs |

All four fast samples that needed a retry measured at the first ramped attempt and took about 21 s
each, against 68 to 121 s for the walks that failed. Their ramped sweeps lie on the curves of the
plain sweeps at 3.3 and 3.6 V, offset only by the line and load terms. Sample 3 now converges at the
first attempt and sample 4 needs the ramp, so the fresh solve at 2.7 V from the hints stays marginal
on the fast process, and the change of the pin sources moves its first iterations. A sample that
needs no retry runs the same analyses as before. The retry at 3.3 V still starts from the hints at
27 C, so a first point that failed there would still void the sample. No sample has needed it yet.

## Drift read high once the power-down devices came

With EN and its switches in the circuit, the CI run gave a drift of 9.27 ppm/C at tt against 8.70
before. Each sweep at 3.3 V now began with gmin stepping, and its first point, 27 C, left VREF 53 uV
above the summing node while the next point, 6.7 C away, lay 6 uV below it. VREF hangs on XMR's
gigaohms, so the Newton tolerance of 61 uV is all that places it after such a solve, and the box method
took that point as the highest VREF. The hints held the power-down buffer's output but not the nodes
past it, ENABLE, the detector's gated supply and the switched ends of the hold's divider, its feed, the
amplifier bias floors and the cascode bias diodes. With those hinted at VDD, no sweep needs gmin
stepping, the first point lies within 3 uV of the summing node, and the drift reads 8.67, 7.66 and 6.97
ppm/C at tt, slow and fast (`signoff sim signoff/ldo.toml trim --samples 0`, extracted core). The
bandgap alone reads 8.71 ppm/C at tt, against 8.80 in the CI run.

A nodeset on a node that does not exist, here with an expression as its value, stopped ngspice with
a syntax error. The planted fault that ungates the detector first deleted XPE and with it the gated node,
so its powerdown run gave no value. The fault now ties the gates of XPE and XNE to VSS instead, which
keeps the node and draws the same 42 uA with EN low at tt.

## Regulation grid

The regulation bench's DC grid showed the same tolerance. At 5 mA VOUT stepped down by 110 uV between
3.1 and 3.2 V, twice the Newton tolerance on VREF, and that step made the line regulation at 5 mA read
-0.19 mV/V against 0.09 mV/V at no load (CI run of commit 5df4a1e, tt). Its grid now solves to a reltol
of 1e-6, as the codes bench does. The step is gone, VREF stays within 6 uV over the loads at each
supply, and the line regulation reads 0.076 mV/V at no load and -0.060 mV/V at 5 mA, the load
regulation 0.046 mV/mA (`signoff sim signoff/ldo.toml reg --corner tt`, extracted core). The
transient part of the bench keeps the default tolerance.

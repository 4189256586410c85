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
search's supply. At 2.7 V the pins then sat 0.6 V above VDD. Each sweep now drives them at its own
supply, and the bench refuses a sweep whose pins sit more than 1% away from either rail.

We then tried to reach the failing points by continuation. A DC supply sweep from the converged point
at 3.3 V reached 2.7 V in every sample, but a temperature sweep started after it failed where the
first had. Every new analysis applies the hints again and starts its first Newton solve from fresh
junction voltages, and gmin stepping clears the previous solution, so a solution is carried only
inside one analysis. The bench therefore disables ngspice's transient operating point, so that a
point that does not converge ends its sweep short, and tries each short sweep again in the same
process. The second attempt is one nested sweep, with the temperature outside and a walk of the supply
from 3.3 V to the sweep's supply and back inside, so that only 3.3 V points change temperature. The
third does the same with temperature steps four times finer. The figure retried_points counts the
attempts after the first.

At fast with 30 samples (`signoff sim signoff/ldo.toml trim --corner fast --samples 30`, schematic)
28 samples measure, against 27 before. Samples 1 and 6 now converge at the first attempt, which we
put down to the pins at the sweep's supply, and sample 17 no longer does. The attempts after the first
rescued none of the samples in this draw. Samples 17 and 29 fail every attempt in the 2.7 V sweeps
towards -40 C. Their first attempt fails at 27 C, and in sample 17 the walks fail on a temperature
step at 3.3 V between -33 and -40 C, although the plain 3.3 V sweep of the same sample converges there. Over the 28 samples the mean + 3 sigma of the highest VOUT is
1.2221 V and the mean - 3 sigma of the lowest is 1.1812 V, inside the rows, and output_high,
output_low and output_untrimmed stay open at fast for the two samples.

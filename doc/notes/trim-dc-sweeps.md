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

# EN pull-down: a long stack left the operating point without a solution

The power-down pin needs a weak pull-down inside, so that a floating pin leaves the IP off, and it
should draw only a fraction of a microamp while EN is high. The first cut was a stack of sg13_hv NMOS
of 0.3/10 um, the narrowest and longest channel the kit draws, with their gates on VDD. One such device
carries about 10 uA, so the stack needed 40 to 64 devices for 0.18 to 0.26 uA (scratch DC runs at tt,
slow and fast).

With 64 in series the power bench's operating point failed at tt: dynamic and true gmin stepping and
source stepping all gave up, and ngspice fell back to a transient operating point. A scratch copy of the
deck converged at once with 16 devices and failed with 32. A stack that long also repeats the floating
inner nodes of the start-up detector's pull-down (T11) while VDD is below threshold.

## Fix

EN now sinks a copy of the cascode bias, XNEW, 0.3/10 um on nbias, which is 0.06 of XMN5's 1 uA. It
draws 35 to 100 nA with EN high over the corners, about 55 MOhm at 3.3 V, so a pin left floating
falls to the buffer's threshold. In power-down that bias is gone, and the keeper XNEK, gated by
DISABLE, holds a pin that reads low at VSS through about 0.1 MOhm. The keeper never fights a driver
that holds EN high, and against one that raises EN it sinks about 10 uA until DISABLE falls.

## The buffer's hint at slow

With the buffers in place the power-down bench's start in regulation fell back to a transient operating
point at slow, where the same deck on the previous cells converged without gmin stepping. A scratch copy
converged again with a node set on DISABLE at 0 V, the buffer's output with EN high, and not with one on
ENABLE alone. benches/nodeset_bandgap.spice now carries it, so every deck that holds the bandgap gets
the hint.

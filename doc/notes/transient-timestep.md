# Start-up transients stopped on "Timestep too small"

The startup bench at tt and 3.6 V and the slowramp bench at tt stopped with "Timestep too small" in
the upper npn13G2 of stack A, at 3.4 us and 367 us. Lower gmin, a shunt resistance, a tighter abstol
and trapezoidal integration did not help. Setting trtol to 1 in [spice] options (default 7) did, and
both benches then finished. We did not isolate the mechanism further. The smaller truncation-error
allowance keeps the steps short through the kick's edges, where the stacks leave their zero-current
state.

The change also moved a figure. With trtol 7 the startup bench at tt, 2.7 V and 5 mA gave a VOUT peak
of 1.24 V. With trtol 1 it gave 1.45 V, because the coarser steps had stepped over VREF's overshoot
during the bandgap's start. The start-up peak is therefore judged with trtol 1 only.

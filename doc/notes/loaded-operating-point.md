# Operating points under load lost after a reordering

After the bandgap was split into bgr_core and bgr_support, the whole sign-off run on the schematic gave
the same figures as before the split, except that the detector bench at slow stopped. Its last run, the
supply steps at code 0 and 5 mA, begins with an operating point at 2.7 V and 5 mA, and at slow that
solve now failed through gmin stepping, source stepping and the transient fallback. The circuit had not
changed. Only the order of its instances had, which changes the solver's pivoting. The next commit,
which changed resistor lengths by a few nanometres, made the same solve converge again, so the point was
marginal.

The bench now solves its operating point at no load, as in every run before it, and ramps the load from
zero to 5 mA within that transient, 1 to 2 us in. The supply steps follow at 10 and 35 us, when VOUT has
recovered from the ramp. The trip, release and kick figures at slow and fast came out the same as before
(signoff sim detector at slow, 2.7 V and fast, 3.6 V, schematic).

The step bench met the same failure at slow once the regulator simulated the drawn core's extraction:
its operating point at 0.5 mA went to the transient fallback and stopped. It now also solves at no load,
ramps the load to 0.5 mA by 2 us and keeps its data from 5 us on, 15 us before the step. Undershoot,
overshoot and settling came out as before at tt, slow and fast (56.1, 48.0 and 71.6 mV of undershoot,
signoff sim step, extracted core).

## Supply, toggle and stress benches at slow and 3.6 V

Once the reference filter, the error amplifier's bias and the divider changed, the operating point at
5 mA failed at slow with VDD at 3.6 V (gmin and source stepping, then the transient operating point),
in the supply bench, the toggle bench's 10 MHz run and the stress bench's supply steps. Hints for the
replica's new nodes made it no better. The operating point at no load still solves there, so these
benches now solve at no load and ramp the load to 5 mA in 1 us inside the transient, 3.5 to 8 us before
the first supply edge. The supply post measures the excursion from VOUT just before that edge.

## Operating points beside XMR's gigaohms

After the trim edge detector, the power-down devices and the capacitor at node A came, `make schematic`
found the supply, toggle and stress benches at slow through the transient fallback again, at no load.
The whole sign-off run then did the same in the codes bench at slow, which solves to a reltol of 1e-6,
while every other bench solved. XMR ties VREF to the summing node with about 16 GOhm at slow, and
ngspice's default gmin of 1 pS beside every junction is of the same order as that path, so the
stepping leaves the solution at each step in another place. These four decks now set gmin to 1e-15 S.
The codes bench then solves directly at every corner and gives the same span and largest step as before,
12.15% and 0.3975% (signoff sim codes at tt, slow and fast, extracted core).

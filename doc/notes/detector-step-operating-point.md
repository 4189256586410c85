# Detector bench lost its operating point at 5 mA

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

# Detector bench stops when the kick fires at code 31

Since the reference filter got its bypass timer, the detector bench stops with a time step too small
(6.25e-18 s) at code 31 at tt (3.3 and 3.6 V) and at fast (3.6 V), at the instant the kick fires while
the drawn current ramps. Code 0 and every slow run still finish. ngspice names the trim pins' sources
as the trouble, which says little. The supply steps that follow the code loop then give no value either,
so detector_trip and detector_kick stand in signoff/pending.

At the stop KICK has risen to 1.8 V, XNQK is pulling quiet down through the bypass inverter's threshold
(1.14 V and falling), and bypass is rising to 2.35 V, so XMBY is turning on and ties the 80 pF of VREF to
the summing node. Nothing else in the core moves. The regulator itself keeps running, and the restart
bench shows the kick firing and the bypass acting at every corner.

Three tries with a scratch copy of the tt deck at code 31 stopped at the same instant: a largest time
step of 1 us in the transient, and options set in the control block (trtol 7, reltol 1e-3, abstol and
vntol, rshunt). The bench resets the circuit before each code, which may restore the deck's own options,
so the second and third say little. Not fixed. The next step is to look at the bypass inverter and the
detector's hysteresis together, since the stop falls where both switch at once.

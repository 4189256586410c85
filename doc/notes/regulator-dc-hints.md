# Regulator operating point needs hints that follow temperature and load

The DC solve of the whole regulator failed at the slow corner even with the node sets
that the bandgap alone needed, and ngspice fell back to a transient operating point that left the CTAT loop collapsed
(VREF 34 mV, VOUT 0.8 mV). The power, psrr, step and loop benches all showed it at slow. The bandgap
alone converged at slow, so the hints were not enough once the error amplifier hung on IBIAS. The
amplifier's adaptive bias also moves its internal nodes with load (FOLDN from 0.13 to 0.53 V and the
pass gate from VDD - 0.70 to VDD - 1.06 V between no load and 5 mA at slow), so hints taken at no load
failed for a loaded start.

We read the node voltages from a transient at slow with the load ramped from 0 to 5 mA and wrote the
hints as functions of the supply, the temperature and the load (benches/nodeset_bandgap.spice and
benches/nodeset_regulator.spice). A nodeset cannot read the temperature, so each deck copies it into a
parameter with alterparam and reset before its first analysis. The trim bench starts every
temperature sweep from 27 C for the same reason. With these, psrr, step and loop converged at slow
without the fallback (signoff sim, schematic). The hints are only starting values, and each bench
still checks the operating point it reached.

## DC sweeps after a transient

The reg bench's load sweep ran with the supply's PWL at its t = 0 value, 0 V, so its plot showed VOUT
falling to -30 V. With VSUP given a DC value beside its ramp, the sweeps that followed the transient in
the same control block still went wrong at tt. The first load point landed at VOUT 1.535 V and VREF
0.767 V, and the sweep then stayed on a branch 22 mV low (VREF 0.589 V, PTAT voltage 0.108 V against
0.110 V), which the operating-point check's ±40% on the PTAT voltage let through. A sweep started from
the transient's last point, not from the hints. A reset before each sweep gave 1.2004 V at no load,
the trim bench's figure at code 16. At slow the no-load start from the hints then fell back to a
transient operating point, while the 5 mA start converges as in the psrr bench. The bench now runs one
grid after a reset with the 5 mA hints, the load from 5 mA down to 0 inside and the supply from 2.7 to
3.6 V outside, and every grid point passes the check at tt, slow and fast.

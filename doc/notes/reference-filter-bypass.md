# Reference filter bypass opened before VREF had settled

On the restart from the zero-current state, VREF ended 1.3 mV below the summing node at tt and 2.2 mV
below its operating point at fast, and stayed there. The first bypass timer had 0.5 pF on quiet and
let go about 22 us after the kick.

## Cause

While the bypass is on, the summing node charges the 80 pF through R3, a time constant of about
4.5 us, and the summing node itself still rose by 1.5 mV after 25 us. When the switch opened, the
summing node went to its final value at once. VREF kept the value it had, and the filter's time
constant of a tenth of a second or more holds it there for the rest of any bench.

At the same time VREF sat 1.0 mV low at tt and 1.8 mV low at fast in every operating point, because
the replica diode of the filter resistor draws 25 nA from the summing node into R3.

## Fix

quiet now has 1.5 pF, and the bypass opens 60 us after the kick at fast, 80 us at tt and 95 us at
slow. VREF then ends within 0.17 mV of the summing node at every corner, the rest being the switch's
charge and, at fast, leakage (restart bench, schematic). XMRC returns a copy of the PTAT current from
GP into the summing node, so VREF's operating point moves by at most 0.6 mV against the filter as
found.

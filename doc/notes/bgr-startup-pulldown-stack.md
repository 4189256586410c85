# Start-up pull-down stack floats above the rail

The start-up detector's weak pull-down is a stack of eight sg13_hv NMOS of 0.5/50 um with their gates at
VDD, between the sense node and VSS. While VDD is below threshold the inner nodes weak1 to weak7 have no DC
path, and the gate capacitance of the long channels carries them up with the supply. In the slow start-up
at 3.6 V they reached 3.9 to 5.8 V and briefly reversed XMW1. At fast the stress bench saw 3.62 V on the
stack and 3.611 V on XPI, whose gate sits on the sense node, with the gate 11 mV below VSS in the restart.
The kit's PCells also draw no channel longer than 10 um. The stack is still in the cell, because the
replacement below upsets the core's start-up in two ways.

## A resistor string

We replaced the stack with a string of rppd from the sense node to VSS, 4.9 MOhm in five sections of
0.5 um width (9.6 mm in all), with XMH shorting the last section while the kick is on. Every node then has
a DC path at any supply, and the pull-down current follows the inverter's threshold instead of the square
of VDD less the NMOS threshold. The detector bench gave trip currents of 0.19 to 0.32 uA and release
currents of 0.33 to 0.51 uA over the corners at 2.7 and 3.6 V. The lowest running PTAT copy was 9.5 times
the trip current or more, and the stress bench saw at most 3.6000 V on any device of bgr_startup.

The string pulls the sense node down from the first few hundred millivolts of VDD, where the stack is all
but off. On the 10 us ramp at fast and 3.6 V the kick then fired from about 0.6 V of VDD. The core started
while the amplifiers had no headroom, ran at 3.5 times its final PTAT voltage near the end of the ramp,
and VOUT overshot to 1.557 V. A capacitor from the sense node to VDD (XCS) lets the sense node follow a fast
ramp and keeps the kick off as the stack did, but it also delays the kick's release in the restart by a
few tens of nanoseconds, and the core overshoots after a late release.

| Run (signoff sim, schematic) | Stack | String | String, XCS 0.5 pF | String, XCS 1 pF | String below a 0.5/10 um NMOS |
|---|---|---|---|---|---|
| startup at fast, 3.6 V, vout_peak_v | 1.194 V | 1.557 V | 1.548 V | 1.194 V | 1.509 V |
| startup at fast, 2.7 V, vout_peak_v | 1.218 V | 1.284 V | 1.260 V | 1.231 V | 1.267 V |
| restart at fast, -40 C, highest VOUT | 1.200 V | 1.200 V | 1.467 V | 2.162 V | |
| restart at fast, highest VOUT | 1.677 V | | | 1.960 V | |

The restart row judges only the final VOUT, so every column meets it, but a kick that must release within
tens of nanoseconds to keep VOUT below 2 V leaves no margin. The same sensitivity is behind the stack's own
1.677 V at fast. The detector can take the string once the core no longer runs away after a late release
or an early kick, which the rework of the core's slow-ramp high-current state may bring.

# Start-up pull-down stack floated above the rail

The start-up detector's weak pull-down was a stack of eight sg13_hv NMOS of 0.5/50 um with their gates at
VDD, between the sense node and VSS. While VDD is below threshold the inner nodes weak1 to weak7 have no DC
path, and the gate capacitance of the long channels carried them up with the supply. In the slow start-up
at 3.6 V they reached 3.9 to 5.8 V and briefly reversed XMW1. At fast the stress bench saw 3.62 V on the
stack and 3.611 V on XPI, whose gate sits on the sense node, with the gate 11 mV below VSS in the restart.
The kit's PCells also draw no channel longer than 10 um.

The pull-down is now a string of rppd from the sense node to VSS, 4.9 MOhm in five sections. Every node of
a resistor string has a DC path to VSS at any supply, and no node can rise above the sense node. The
current it draws at the inverter's threshold sets the trip, and that current now follows the threshold, a
fixed share of VDD, instead of the square of VDD less the NMOS threshold. The trip current therefore spans
only 0.19 to 0.32 uA over the corners and supply, where the stack's pull-down spanned 0.16 to 0.6 uA. Once
the core runs, XMS holds the sense node at VDD, so the string draws 0.55 to 0.8 uA, within the 1 uA that
the plan allows the start-up.

The string pulls the sense node down from the first few hundred millivolts of VDD, where the stack had
been all but off. On the 10 us ramp at fast and 3.6 V the kick then fired from about 0.6 V of VDD. The core
started while the amplifiers had no headroom, ran at 3.5 times its final PTAT voltage near the end of the
ramp, and VOUT overshot to 1.557 V against 1.194 V with the stack. XCS, 1 pF from the sense node to VDD,
carries 0.36 uA on that ramp, more than the string draws, so the sense node follows VDD up and the kick
waits as it did with the stack. On slower ramps and at steady VDD the capacitor carries nothing and the
kick fires as before.

| Run (signoff sim, schematic) | Stack | String | String and XCS |
|---|---|---|---|
| startup at fast, 3.6 V, vout_peak_v | 1.194 V | 1.557 V | 1.194 V |
| startup at fast, 2.7 V, vout_peak_v | 1.218 V | 1.284 V | 1.231 V |

The hysteresis switch XMH shorts the last section while the kick is on. The remaining 3.05 MOhm then has to
be overcome before the kick releases, at 1.6 times the trip current, as before.

The string is 9.6 mm of 0.5 um rppd, about 0.01 mm² with its spacing. A few 10 um NMOS in series with a
shorter resistor would not save area. With their gates at VDD they conduct far more than 0.5 uA, so the
resistor must drop nearly all of VDD and stay close to the same length, and the nodes between the NMOS
would again float below threshold.

The detector bench reads the thresholds in the regulator with both mirror gates held, at codes 0 and 31.
The running PTAT copy is the lowest at code 0, and the trip and release currents are the highest at 3.6 V.

| Run (signoff sim detector, schematic) | Lowest running copy | Trip | Release | Running over trip |
|---|---|---|---|---|
| tt, 2.7 V | 3.34 uA | 0.213 uA | 0.363 uA | 15.7 |
| tt, 3.6 V | 3.34 uA | 0.278 uA | 0.458 uA | 12.0 |
| slow, 2.7 V | 2.36 uA | 0.194 uA | 0.331 uA | 12.1 |
| slow, 3.6 V | 2.36 uA | 0.248 uA | 0.412 uA | 9.5 |
| fast, 2.7 V | 4.91 uA | 0.236 uA | 0.396 uA | 20.8 |
| fast, 3.6 V | 4.91 uA | 0.323 uA | 0.505 uA | 15.2 |

# Model's VOUT overshot to 1.6 V on a supply ramp

The first model drove the pass gate as a voltage, ea_gate plus the gain times the input error, through
the amplifier's output conductance gm/A, with the gate's capacitance to VSS. In a transient with a 10 us
supply ramp and the tt fit, the operating point at 0 V of VDD failed with a NaN, because the gate target
lay 1700 V below ground and the pass device's exp() overflowed. With the target held within the rails the
run went through, but VOUT rose to 1.6 V and was still at 1.48 V after 180 us. Once the target sat at a
rail, the gate moved on (gate - target)·gm/A, a few nanoamps.

The error amplifier is now a transconductance into the gate, gm times the input error, which levels off at
gm·80 mV like a weak-inversion pair's tail current. The input error includes the gate's distance from
ea_gate over the gain, so DC is unchanged. A conductance of gm beyond each rail stops the gate there, and
the pass device's softplus is written so that it cannot overflow. That alone still let VOUT reach 1.59 V,
because 1.4 uA into 6 pF slews the gate at 0.24 V/us against the ramp's 0.33 V/us. In the transistors XCG
and the pass device's Cgs tie the gate to VDD, so the model's gate capacitance now sits there too. The
same transient now rises to 1.200 V without overshoot within 3 us of the ramp's end, and recovers from
0.5 to 5 mA steps and back in a few microseconds.

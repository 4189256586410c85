# Load step kicked the filtered reference

After the 0.5 to 5 mA step of the step bench, VOUT undershot, came back above its final value and then
crept down over about 8 us. The same slow tail was in VREF, which rose by 5.5 mV at fast (8 mV with the
first amplifier) and decayed with the reference filter. The filtered adaptive bias, with its pole near
270 kHz, was our first suspect, but its 0.6 us time constant is far shorter than the tail.

The cause is the input pair. The adaptive bias raises the tail current forty times with load, and the
pair's source node TAIL moves by 0.15 to 0.2 V with it. XMIN's gate sits on VREF, which is the high
impedance output of the bandgap's RC filter, and its gate-source capacitance couples TAIL's step into
it. VFB on the other input is held by the divider and barely moves.

We cut the pair from 160/1 um to 80/0.5 um, a quarter of the gate area. The pair stays in weak
inversion, and the loop's crossover at 5 mA moved by less than 10%. In the same run at fast (signoff
sim, step, schematic), VREF's kick fell from 5.5 mV to 1.25 mV and the tail in VOUT from about 10 mV
to 2.5 mV. The smaller pair's own mismatch is about 0.7 mV a device, which the trim removes at no load
and which does not change with load.

After this change, with the rest of the amplifier as it is now, the step bench settles into 1% of VOUT
within 1.2 us of each edge at every corner. VOUT comes back at most 1.9 mV above its final value after
the rising edge and dips at most 5.8 mV below it after the release. The first amplifier took 3.3 us
after the rising edge and 4.2 us after the release at fast.

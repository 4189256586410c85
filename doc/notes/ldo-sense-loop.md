# Adaptive-bias loop through ISENSE

The adaptive bias closes a second loop: the pass gate sets the replica's current, the replica's current
sets the amplifier's tail, sinks and PMOS cascode bias, and their imbalance moves the pass gate again.
The sense bench breaks this loop between the replica and the amplifier's sense diode with voltage and
current injection, at 5 mA, once with the main loop closed and once with it held open above a
microhertz by an inductor and a capacitor at VFB. It prints each loop's largest gain over frequency
and the largest part of it in phase opposition, which is the positive feedback that could latch.

With the main loop closed, the largest gain is 0.004 to 0.005 at 4 to 5 MHz at every corner, all of it
negative feedback but 0.002, and 30 mismatch samples at fast stay between 0.0016 and 0.0018. The main
loop holds the gate, so the replica sees almost none of what the adaptive bias does to the amplifier.

With the main loop held open, the gain is largest at DC, where the amplifier's output resistance turns
any imbalance between the two halves of the folded cascode into a large gate swing. It reads 0.54 at
fast with positive feedback, 0.03 at tt and 0.95 at slow with negative feedback, against 0.88 at fast
for the first amplifier. The balance at DC rests on the match of the
adaptive sinks, the PMOS mirror and the adaptive part of VBPC. With 30 mismatch samples at fast it
scatters from 0.003 to 4.6 and 13 samples exceed one, while above 1 kHz no sample exceeds 0.1. Cutting the adaptive sinks from 3.5 to 2.5 times
the sense current brought the nominal figure to 0.35, but the gate-side margins fell to 42 deg, so we
kept 3.5. The open-loop figure has no meaning while the main loop regulates, and when the main loop
saturates the output devices leave saturation and the output resistance collapses with them.

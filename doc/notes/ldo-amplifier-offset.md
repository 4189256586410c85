# Error amplifier offset moved with load

The first error amplifier ran its tail on 1 uA at no load against fixed folding sinks of 3 uA each, drawn
at L = 2 um where their gm/Id is 12 to 15. Each sink's current error, referred through the input pair in
weak inversion at 0.5 uA a side, gave about 3 mV at VFB. At 5 mA the adaptive bias raised the tail forty
times, so the same error mattered much less. A scratch deck that reads VFB - VREF at 0 and 5 mA with
30 mismatch samples at tt (signoff sim, schematic) gave a sigma of 4.5 mV at no load, 2.3 mV at 5 mA and
3.3 mV for the difference. The trim at no load turned the first part into a PTAT weight error, and the
rest came back as a load shift.

The no-load tail sets the no-load crossover, so we kept it and changed what it works against. The
input-referred error of a sink is its current error divided by the pair's gm, so we made the sinks carry
little current at low gm/Id and put the mirror devices on a large area.

| Device | Before | After | Why |
|---|---|---|---|
| XMSP, XMSN | 12/2 um, 3 uA | 3/10 um, 1.5 uA | half the sink current against the same tail, gm/Id near 4 |
| XMNB, XMNT, XMNPC | L = 2 um | L = 10 um | the same unit as the sinks, the kit's longest L |
| XMSAP, XMSAN | 72/2 um, 3.6x | 70/5 um, 3.5x | gm/Id near 6 at 5 mA on five times the area |
| XMNS, XMNTA, XMNPCA | L = 2 um | L = 5 um | the same unit as the adaptive sinks |
| XMMP, XMMN | 40/1 um | 160/2 um | eight times the area, and still less Vsg at 50 uA |
| XMCP, XMCN | L = 0.5 um | L = 0.6 um | the shortest L rated for 3.3 V |

The sinks need about 0.3 V across them now, so FOLDP and FOLDN had to sit higher. The cascode bias VBNC
used to follow the tail and took the folding nodes from 0.13 V at no load to 0.53 V at 5 mA. It now
comes from a fixed 1 uA (XMNF, XMPF, XMPNC) into a diode at twice the sinks' density, which puts the
folding nodes between 0.26 V (slow, 5 mA) and 0.62 V (fast, no load).

The same deck now gives a sigma of 1.6 mV at no load, 1.7 mV at 5 mA and 0.8 to 1.0 mV for the
difference at the three corners. The input pair, which we later made smaller for the load step (the note
"Load step kicked the filtered reference"), is most of what is left, and it does not change with load. The trim bench with
30 samples at tt puts output_high at 1.2088 V and output_low at 1.1887 V, 3 sigma.

The DC solve of the regulator at slow failed at 0.1 mA in the loop bench until the IBIAS hint followed
the new diode, 0.93 V in place of 0.7 V. Hints for the other moved nodes made the slow solve fail in
other places, so only IBIAS and the two new nodes VBF and KNEE have new hints.

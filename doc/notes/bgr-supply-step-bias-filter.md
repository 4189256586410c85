# Reference swung by 25% on a supply step

The supply bench (VDD 3.6 to 2.7 V and back with 10 ns edges) took VOUT to 1.44 V at tt, 1.47 V at slow and 1.45 V at fast, against the 1.32 V row, and the bandgap alone showed VREF between 0.447 and 0.720 V for about 5 us after each edge. The filtered bias node carried most of the error. Its 0.94 pF to VDD stood against about 70 fF to VSS, so it missed 6% of every edge, and its 3 us time constant held both amplifiers' tail and sink currents off by 6% while the loops tried to recover. We enlarged XCF to 2.9 pF and shortened the filter devices from 50 to 16 um, so the pole stays near 50 kHz and the start-up time is unchanged. With that alone the summing node moved by only ±50 mV for about a microsecond.

The remaining spike is removed by a series RC between the summing node and the VREF pin (XRF, about 500 kOhm, and XCRF, 4 pF, pole near 80 kHz). The error amplifier's gate draws no current, so it adds no DC error. It costs about 2 us of VREF settling and 4 pF of cap_cmim.

A 1 pF cap_cmim from VCP to VDD (XCVCP) cuts the cascode gate's error on an edge from 13% to 4%. Capacitors of 1 to 2 pF from GP and GC to VDD improved their tracking only from 8% to 3 to 5%, because each line sees 60 to 110 fF to VSS, and at slow they lengthened the start-up from 18 to 30 us, so they were left out. GP still misses about 50 mV of a 0.9 V edge, and the PTAT current dips by 25% for about 1 us, which the reference filter absorbs.

| Run | Before | After |
|---|---|---|
| Bandgap alone at tt, VREF range on the step | 0.447 to 0.720 V | 0.595 to 0.604 V |
| supply at tt, vout_peak_v | 1.440 V | 1.262 V |
| psrr at tt, psrr_1m_db | 8.6 dB | 32.7 dB |

# Sense current must be filtered before the adaptive mirrors

The adaptive bias in ldo_ea copies the sense replica's current into both folding sinks and the tail. At 5 mA the ISENSE node moves by 0.64 times the pass gate voltage, which gives each folding sink about 0.37 mS of common-mode transconductance from the gate. That is larger than the compensation current gm_pass·Cc/CL (0.28 mS). At FOLDN part of this current flows through Cc instead of the cascode, so it no longer cancels against the mirrored copy from FOLDP, and it enters the inner loop with a phase lead. With the cascode bias decoupled, double injection at the gate still read only 35 degrees at 5 mA and typical. We now feed the adaptive mirrors from VBS, which is ISENSE through 300 kOhm of rppd with 2 pF of cap_cmim to VSS, a pole near 270 kHz. The gate-side margin went to 61 degrees in the same run (52 degrees after the later increase of the crossover), and the load-step undershoot stays near 50 mV because the inner loop, not the adaptive bias, answers the first microsecond.

# Amplifier output stage moved the drift and the CTAT margin

Moving the amplifier inputs into strong inversion (tail 2 uA) to speed up start-up raised the box drift at tt from 7.9 to 11.2 ppm/C and lowered VREF by 0.7 mV. The output PMOS ran at sixteen times the current density of the mirror load, so stage one settled off balance and gave a systematic offset that moves with temperature. Matching the output stage to the load density removed the offset (drift 7.95 ppm/C) but lowered its transconductance, so the 51 kOhm zero resistor fell below 1/gm and the CTAT loop kept only 20 to 24 degrees of margin. A 77 kOhm zero resistor and a larger CTAT Miller capacitor (85 um side) restored 67 to 76 degrees in the CTAT loop and 63 to 71 degrees in the PTAT loop over the three corners, with at least 10.7 dB of gain margin.

# Trim bench with 300 samples

We ran the trim bench once at each corner with 300 mismatch samples, outside CI
(`signoff sim signoff/ldo.toml trim --corner X --samples 300`, schematic), on the cells of the supply
hold, the resistor bias floors and the low-offset error amplifier. Each sample is trimmed at 27 C and
3.3 V with no load and swept over 2.7 to 3.6 V, -40 to 125 C and 0 to 5 mA. Every sample of the 900
measured, and one sample at fast needed a retried sweep.

| Figure | tt | slow | fast |
|---|---|---|---|
| output_high, mean + 3 sigma of the highest VOUT | 1.2080 V | 1.2086 V | 1.2083 V |
| output_low, mean - 3 sigma of the lowest VOUT | 1.1887 V | 1.1891 V | 1.1891 V |
| worst single sample's error from 1.20 V | 1.15% | 1.00% | 1.04% |
| samples outside ±2.5% | none | none | none |
| output_untrimmed, 3 sigma band | 1.1577 to 1.2445 V | 1.1639 to 1.2507 V | 1.1539 to 1.2407 V |
| sigma of the 0 to 5 mA load shift at 27 C | 1.90 mV | 1.94 mV | 1.85 mV |
| largest VOUT drift of a sample after trim | 74.6 ppm/C | 79.2 ppm/C | 76.7 ppm/C |
| samples above 60 ppm/C of VOUT drift | 3 | 4 | 3 |
| samples with a retried point | 0 | 0 | 1 |

The three-sigma band of the trimmed output lies within -0.95% and +0.72% of 1.20 V at every corner,
inside the ±1.5% that we aimed for and well inside the specification's ±2.5%.

Two figures miss. The untrimmed band at slow reaches 1.2507 V against the stretch row's 1.248 V, because
the slow corner's passives and bipolars put the nominal untrimmed VOUT at 1.2063 V, and 3 sigma of the
stacks' mismatch is 43.5 mV. The stretch row gates nothing, and the trim covers the band. Ten of the 900
samples drift more than 60 ppm/C after trim. The drift row judges nominal devices only, so this is no
row's failure, but it shows what is left after the error amplifier's offset was made small. The plan's budget puts
the largest remaining parts in the PTAT amplifier's offset and the CTAT weight's mismatch, which the
one-temperature trim turns into drift. The error budget ("Error budget of VOUT") splits it by contributor. The PTAT amplifier's
offset leads at both ends of the range, ahead of the error amplifier's offset and the CTAT copy M7:M6.

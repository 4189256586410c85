# Error amplifier cascode bias needs decoupling

The first cut of ldo_ea left the cascode gate lines VBNC and VBPC on their bias diodes alone. With double injection at the pass gate at 5 mA and the typical corner, the gate-side loop had -41 degrees of margin, while injection at VFB read 100 degrees because its gain curve dipped through a resonance near 5 MHz. The folding nodes couple into VBNC through the cascodes' Cgs, and the diodes that set VBNC and VBPC have 50 to 100 kOhm of impedance, so the cascodes stop holding FOLDN at low impedance and the inner loop (VOUT, Cc, FOLDN, cascode, gate) loses its phase. We added 1 pF cap_cmim from VBNC to VSS and from VBPC to VDD (XCDN, XCDP). The same run then read 35 degrees at the gate, and the sense filter described in ldo-sense-filter.md brought it to 52 degrees.

# Output-side PMOS cascode in triode at the fast corner

At the fast corner the pass gate sits at VDD - 0.35 V with no load, and at VDD - 0.82 V at 5 mA. In the first sizing the PMOS cascode bias diode XMBPC was 1 um wide and took a tenth of the sense current, so VBPC sat too low. XMQN had only 0.06 V across it with no load and 0.07 V at 5 mA (its saturation voltage at 5 mA is 0.23 V), while the mirror device XMMN took 0.74 V at 5 mA. An operating-point dump at fast, 0 and 5 mA, showed it. We widened XMBPC to 2.5 um and cut its adaptive leg XMNPCA to 2 um, which gives XMMN 0.19 V and XMQN 0.16 V at fast with no load (saturation voltages 0.15 and 0.14 V) and keeps XMQN at 0.53 V or more at 5 mA at every corner. VOUT still reads 1.6 mV high at fast with no load. That offset shrinks as the gate moves down with load, and we have not yet separated the output stage's loss of gain near the top of its range from junction leakage at 125 C.

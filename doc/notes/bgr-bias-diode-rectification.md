# Bandgap rectified a 10 MHz supply toggle at its amplifier bias diodes

With VDD toggling between 3.6 and 3.3 V at 10 MHz with 1 ns edges through the 1 Ohm rail resistance, VREF's
mean over the toggle fell 6.85 mV and VOUT's 13.70 mV at slow, at no load and at 5 mA alike. The DC line
sensitivity accounts for almost none of it. At slow VOUT moves 0.024 mV between 3.6 V and the toggle's
mean of 3.45 V.

We found the node with a scratch copy of the toggle deck that saved the mirror gates GP and GC, the
cascode bias VCP, the filtered bias, the amplifiers' bias lines IBP and IBC and first stages, the stacks
and the start-up detector, and took each node's mean over the second half of the toggle against its
settled value. Only the PTAT voltage across R1 and the bias lines moved by more than the rail allows.
The PTAT voltage fell 3.1 mV (3.7%), the core current with it, and VREF followed through the PTAT share
of R3's current. IBP and IBC swung 223 mV peak to peak and their mean fell 11.6 mV. The kick gate moved
5 mV with no mean shift and the sense node followed VDD, so the start-up detector takes no part.

The bias lines are the gates of the NMOS bias diodes in bgr_amp, held only by a diode at about 1 uA.
Each VDD edge couples into them through the drain-to-well and gate-to-drain capacitance of the PMOS bias
copies XMP8 and XMP9. A rising kick is absorbed at once by the diode's rising conductance, and a falling
kick turns the diode off, so the line recovers only at its bias current. The mean of the bias line
therefore falls, and with it the amplifiers' tail and sink currents, which moves both loops.

Capacitance on the bias lines removes it. These figures come from the scratch deck at slow, 10 MHz,
no load (schematic), with ideal capacitors on the named nodes.

| Change | VREF mean shift | VOUT mean shift | IBP peak to peak |
|---|---|---|---|
| none | -6.85 mV | -13.70 mV | 223 mV |
| 20 pF from GP and from GC to VDD | -4.63 mV | -9.25 mV | 223 mV |
| 0.3 pF from IBP and from IBC to VSS | -2.34 mV | -4.69 mV | 60.5 mV |
| 1 pF from IBP and from IBC to VSS | -1.10 mV | -2.21 mV | 19.6 mV |
| 2 pF from IBP and from IBC to VSS | -0.82 mV | -1.66 mV | 9.7 mV |
| 20 pF from IBP and from IBC to VSS | -0.60 mV | -1.21 mV | 1.0 mV |
| 1 pF on the bias lines and 20 pF on the gates | -0.47 mV | -0.94 mV | 19.5 mV |

The change belongs in bgr_core, next to the bias copies: a cap_cmim of 26 by 26 um (1 pF) from IBP to
VSS and another from IBC to VSS. In a scratch copy of the cells with those two capacitors, the toggle
bench at slow gave a largest mean shift of VOUT of -2.48 mV over both rates and loads, and the bandgap
loop bench at tt gave phase margins of 72.7 and 91.1 degrees for the PTAT and CTAT loops.

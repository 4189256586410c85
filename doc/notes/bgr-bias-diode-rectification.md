# Bandgap rectified a 10 MHz supply toggle at its amplifier bias diodes

With VDD toggling between 3.6 and 3.3 V at 10 MHz with 1 ns edges through the 1 Ohm rail resistance,
VREF's mean over the toggle fell 6.85 mV and VOUT's 13.70 mV at slow, at no load and at 5 mA alike. The DC
line sensitivity accounts for almost none of it. At slow VOUT moves 0.024 mV between 3.6 V and the
toggle's mean of 3.45 V.

We found the node with a scratch copy of the toggle deck that saved the mirror gates GP and GC, the
cascode bias VCP, the filtered bias, the amplifiers' bias lines IBP and IBC and first stages, the stacks
and the start-up detector, and took each node's mean over the second half of the toggle against its
settled value, referred to VDD for the nodes that sit near it. The bias lines IBP and IBC swung 223 mV
peak to peak and their mean fell 11.6 mV, and the amplifiers' first stages followed them by 11.3 mV. The
PTAT voltage across R1 fell 3.1 mV (3.7%), the core current with it, and VREF followed through the PTAT
share of R3's current. The mirror gates and VCP moved by 4.5 mV or less. The kick gate moved 5 mV with no
mean shift and the sense node followed VDD, so the start-up detector takes no part.

The bias lines are the gates of the NMOS bias diodes in bgr_amp, held only by a diode at about 1 uA. Each
VDD edge kicks them by about 0.1 V against its direction, up on a falling edge and down on a rising one.
An upward kick decays within about 10 ns as the diode's conductance rises. A downward kick turns the diode
off, and the line recovers only at its bias current, over about 40 ns. The mean of the bias line therefore
falls, and with it the amplifiers' tail and sink currents, which moves both loops.

The kick comes from the bias floor devices XFP and XFC in bgr_core, PMOS of 0.5/80 um with their gates at
VSS. Their source-gate voltage is the whole of VDD, so their 40 um² of inversion charge follows every
edge, and part of it leaves through the drain into the bias line, outward when VDD falls and inward when
it rises. With ideal 0.5 uA sources in place of both, IBP swung 12 mV peak to peak and the shifts fell to
-0.48 mV for VREF and -0.96 mV for VOUT (scratch deck, slow, 10 MHz, no load).

Capacitance on the bias lines also removes it. These figures come from the scratch deck at slow, 10 MHz,
no load (schematic), with ideal capacitors on the named nodes.

| Change | VREF mean shift | VOUT mean shift | IBP peak to peak |
|---|---|---|---|
| none | -6.85 mV | -13.70 mV | 223 mV |
| 20 pF from GP and from GC to VDD | -4.63 mV | -9.25 mV | 223 mV |
| 0.3 pF from IBP and from IBC to VSS | -2.34 mV | -4.69 mV | 60.5 mV |
| 0.5 pF from IBP and from IBC to VSS | -1.66 mV | -3.33 mV | 38.5 mV |
| 1 pF from IBP and from IBC to VSS | -1.10 mV | -2.21 mV | 19.6 mV |
| 2 pF from IBP and from IBC to VSS | -0.82 mV | -1.66 mV | 9.7 mV |
| 20 pF from IBP and from IBC to VSS | -0.60 mV | -1.21 mV | 1.0 mV |
| 1 pF on the bias lines and 20 pF on the gates | -0.47 mV | -0.94 mV | 19.5 mV |

Capacitance on the bias lines, however, slows the amplifiers' bias at start-up and raises VOUT's peak on
the 10 us ramp at fast. These figures come from scratch copies of the cells with cap_cmim on both lines
(signoff sim startup and toggle, schematic).

| Bias-line capacitors | startup at fast, 2.7 V, vout_peak_v | at fast, 3.6 V | VOUT mean shift at slow |
|---|---|---|---|
| none | 1.231 V | 1.194 V | -13.70 mV, scratch deck |
| 0.3 pF, 14 by 14 um | 1.317 V | 1.194 V | -4.69 mV, scratch deck |
| 0.5 pF, 18 by 18 um | 1.341 V | 1.194 V | -3.33 mV, scratch deck |
| 1 pF, 26 by 26 um | 1.348 V | 1.445 V | -2.48 mV, toggle bench |
| 1 pF, with XKBP and XKBC at 10 um | 1.365 V | 1.301 V | |

With 1 pF the bandgap loop bench at tt gave phase margins of 72.7 and 91.1 degrees for the PTAT and CTAT
loops. A feed of the bias lines during the kick that is twice as strong made the peak worse, so the bias
lines need a start-up path of their own before they can carry enough capacitance to remove the
rectification.

The change belongs at the source. We tried both floor devices at 1/10 um with their gates on VCP, which
follows VDD through XCVCP, so that the floor's source-gate voltage no longer moves with the supply and the
devices keep within the kit's 10 um. In a scratch copy of the cells (schematic) that removed the
rectification but wrecked the start-up at tt and slow, so it is not the fix either.

| Run | Floor gates at VSS, 0.5/80 um | Floor gates on VCP, 1/10 um |
|---|---|---|
| scratch deck at slow, 10 MHz, no load, VREF mean shift | -6.85 mV | -0.45 mV |
| the same, VOUT mean shift | -13.70 mV | -0.91 mV |
| the same, IBP peak to peak | 223 mV | 11 mV |
| toggle at slow, mean_shift_mv, both rates and loads | not run | -0.97 mV |
| startup at fast, 2.7 V, vout_peak_v | 1.231 V | 1.208 V |
| startup at fast, 3.6 V, vout_peak_v | 1.194 V | 1.194 V |
| bgloop at tt, PTAT and CTAT phase margin | 70.5 and 91.1 degrees | 62.6 and 84.6 degrees |
| startup at tt, 2.7 and 3.6 V, vout_peak_v | 1.205 and 1.200 V | 2.690 and 3.378 V |
| startup at slow, 2.7 and 3.6 V, vout_peak_v | 1.207 and 1.206 V | 1.870 and 3.588 V |
| restart at tt and slow, vout_restart_min_v | 1.2001 and 1.2033 V | 1.2001 and 1.2033 V |

## Fix

A floor that keeps the amplifiers biased at low core current, whose charge does not follow VDD and which
is defined in the zero-current state needs no gate at all. XFP and XFC are now 4 MOhm of rppd each, from
VDD to the bias lines, which gives 0.42 to 0.78 uA over the corners and supply, the range of the PMOS floor.
A resistor's current follows a 0.3 V edge by only 8%, and linearly, so the bias diodes see nothing to
rectify. The runs below are of the whole regulator with the supply hold of the note "Bandgap supply hold"
(signoff sim, schematic).

| Run | PMOS floor, gates at VSS | rppd floor from VDD |
|---|---|---|
| toggle at slow, mean_shift_mv | -13.7 mV | -0.95 mV |
| toggle at slow, deviation_pct | 1.15% | 0.48% |
| toggle at tt and fast, mean_shift_mv | -7.4 and -1.5 mV | -0.61 and -0.41 mV |
| supply step excursion at slow, tt and fast | 29.3, 27.4 and 27.9 mV | 15.3, 16.0 and 21.6 mV |
| startup at fast, 2.7 and 3.6 V, vout_peak_v | 1.217 and 1.194 V | 1.195 and 1.194 V |
| startup at slow, 2.7 V, settle_us | 16.6 us | 17.1 us |
| bgloop at slow, PTAT and CTAT phase margin | 75.4 and 96.0 degrees | 76.0 and 96.0 degrees |
| psrr_10k at slow | 45.0 dB | 51.2 dB |
| power at tt | 386.4 uW | 389.5 uW |

Each floor is 15,500 squares of 0.5 um rppd, 7.7 mm of stripe, which the drawn core must place.
The start-up figures in both tables were taken with the resistor string and the 1 pF XCS in the start-up
detector, described in the note "Start-up pull-down stack floats above the rail", whose own figure for
startup at fast and 2.7 V is 1.231 V against 1.218 V with the stack.

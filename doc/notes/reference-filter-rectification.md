# Reference filter rectified the supply ripple

The rectify bench finds where VREF would settle, after seconds, under the toggle bench's supply toggles.
With XMR on the summing node as found, that level lay 1.06 mV below its place at a steady supply at slow with the 1 MHz
toggle between 3.3 and 3.0 V, at no load and at 5 mA (`signoff sim signoff/ldo.toml rectify --corner
slow`, schematic leaves with the extracted core). The toggle bench cannot see it, since VREF moves by it
only over the filter's time constant, 1.2 s at slow.

## Cause

XMR's source and well sat on the summing node, whose ripple at slow is 16.8 mV peak to peak with that
toggle. A PMOS in weak inversion with its well on one terminal conducts as a resistor only for the
first few millivolts. Beyond that its current saturates one way and grows exponentially the other, so
its average over a period is zero only with VREF below the node's mean. Of the 1.06 mV, 0.88 mV came
from XMR and 0.18 mV from the summing node's own mean, which falls under the toggles.

## Fix

XMR's source and well now see the summing node through XRS, 490 kOhm of rppd, and XCS, 3.3 pF of
cap_cmim, a corner near 100 kHz. The ripple across XMR falls to 1.7 mV peak to peak at slow with the
1 MHz toggle and 0.09 mV with the 10 MHz toggle.

The replica XMRB stays on the summing node, and XMRC and XMRS still return and take its 20 nA there.
XRS then carries only XMR's own picoamps, so it moves neither VREF nor its drift. XMR's gate follows the
summing node's ripple while its source does not, but the filter's own share of the shift stays at
0.08 mV or less (below).

## Results

Each figure comes from `signoff sim signoff/ldo.toml rectify --corner X`, schematic leaves with the
extracted core. The shift is the largest in size over both toggles and both loads.

| Figure | tt | slow | fast |
|---|---|---|---|
| shift, without XRS and XCS | | 1.064 mV | |
| shift, after | 0.317 mV | 0.495 mV | 0.243 mV |
| of it, the filter's own share (filter_shift_mv) | 0.049 mV | 0.005 mV | 0.076 mV |
| XMR's resistance at zero bias | 4.33 GOhm | 15.6 GOhm | 3.94 GOhm |

What remained was the summing node's own mean shift, 0.49 mV at slow with the 10 MHz toggle between 3.6
and 3.3 V. Once EN and its devices were in, the shift at slow read 0.502 mV and missed the row.

## The core's own rectification

The remainder came from the PTAT loop, ahead of the filter. Under the 10 MHz toggle at slow the mirror
gate GP follows VDD within 27 mV peak to peak, so the PTAT mirror's current ripples by about a fifth,
and each stack's diodes turn that ripple into a lower mean Vbe. Stack B sits on R1, so more of its
ripple current goes into its node capacitance, and node b rippled 28 mV peak to peak against 44 mV at
node a. Stack A's mean Vbe therefore fell further than stack B's, and the PTAT voltage fell 0.21 mV, the
summing node 0.50 mV. The amplifier's own offset moved by 11 uV. We ran a scratch deck at slow with VREF
held and the 10 MHz toggle against a steady 3.6 V, and tried four capacitors:

| Added | Node a ripple | Node b ripple | Summing node shift |
|---|---|---|---|
| none | 44 mV | 28 mV | 0.498 mV |
| 1 pF from A to VSS | 8.6 mV | 16.8 mV | 0.053 mV |
| 2 pF from A to VSS | 4.0 mV | 14.9 mV | -0.036 mV |
| 1 pF from each of A and B to VSS | 7.0 mV | 5.9 mV | 0.143 mV |
| 2 pF from GP to VDD | 47 mV | 36 mV | 0.407 mV |

XCA, 1 pF of cap_cmim from A to VSS in bgr_support, evens out the ripple that reaches the two stacks'
diodes. A larger capacitance at node a than at node b gives the PTAT loop a zero in the left half plane,
not the right one that R8 of the design review warns of, and its margin rose from 69.3 to 70.1 degrees
at fast (bgloop bench).

| Figure | tt | slow | fast |
|---|---|---|---|
| shift, with XCA | 0.182 mV | 0.134 mV | 0.224 mV |
| worst case of it | 1 MHz, 5 mA | 1 MHz, 5 mA | 1 MHz, no load |

The summing node now also charges XCS at a start. At slow and 2.7 V bandgap_startup rises from 22.9 to
24.0 us and startup from 23.6 to 24.7 us, against 50 us (`signoff sim signoff/ldo.toml startup --corner
slow --at vdd=2.7`). A run with XRS and XCS taken out and the edge detector left in gives the old
figures. XCA adds another 1.4 us, to 26.1 us for startup and 25.5 us for bandgap_startup. Output noise at fast, the toggle bench at fast and slow, the supply steps, restart, bgloop and
the stress bench at fast and psrr at slow give the figures of the README's Results section to its
printed digits.

XMR's resistance at slow is 3.6 times the top of the 2.4 to 4.3 GOhm that the note "Output noise" first
quoted. At -40 C the replica's gate sits at 18 mV and leaves it no headroom below the summing node.

The drift of the bandgap alone and the trim bench's drift moved by 0.06 ppm/C or less, which is what
the operating points' tolerance through XMR's gigaohms gives. The trim bench's deck rerun by hand at
reltol 1e-6 gives 8.701 ppm/C at tt before and 8.691 ppm/C after. Without hints for the new node and
for the trim edge detector's rest state (note "Trim code written after power-up reached VOUT only
through the filter"), the first point of the trim bench's sweeps landed up to 60 uV off and its drift
at tt read 9.24 ppm/C.

| Drift | tt | slow | fast |
|---|---|---|---|
| bandgap alone, before | 8.730 ppm/C | 7.617 ppm/C | 6.811 ppm/C |
| bandgap alone, after | 8.752 ppm/C | 7.644 ppm/C | 6.812 ppm/C |
| trim bench, VREF, before | 8.764 ppm/C | 7.560 ppm/C | 6.731 ppm/C |
| trim bench, VREF, after | 8.702 ppm/C | 7.603 ppm/C | 6.714 ppm/C |

The bandgap figures come from `signoff sim signoff/bgr_core.toml bandgap --corner X` and the trim
figures from `signoff sim signoff/ldo.toml trim --corner X --samples 0`, both with the extracted core,
before on the commit as found and after with both changes.

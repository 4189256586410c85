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

What remains is the summing node's own mean shift, 0.49 mV at slow with the 10 MHz toggle between 3.6 and
3.3 V. The PTAT voltage falls by 0.2 mV there, so the rectification sits in the PTAT loop of the core and
its amplifier, ahead of the filter. The filter cannot remove it, and the row toggle_vref_shift has 1% of
margin at slow.

The summing node now also charges XCS at a start. At slow and 2.7 V bandgap_startup rises from 22.9 to
24.0 us and startup from 23.6 to 24.7 us, against 50 us (`signoff sim signoff/ldo.toml startup --corner
slow --at vdd=2.7`). A run with XRS and XCS taken out and the edge detector left in gives the old
figures. Output noise at fast, the toggle bench at fast and slow, the supply steps, restart, bgloop and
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

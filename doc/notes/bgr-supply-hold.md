# Bandgap supply hold

The bandgap core cannot regulate below about 2Vbe plus 0.5 V of VDD, and on slow supply ramps it ran at
several times its current there and lifted VOUT to 2.25 V (see the note "High-current state on a slow
supply ramp"). The core now starts as before, but its summing node is held at ground until VDD has passed
a level that follows the core's 2Vbe, and for 5 to 10 us after that.

## Design

A divider of VDD drives a small bandgap comparator. Two npn13G2, one unit and eight units, share their
base at the divider tap. The larger one has 180 kOhm in its emitter, both emitters meet in 175 kOhm to
VSS, and a PMOS mirror compares their collector currents. At low current the larger device wins and the
comparator output, sensed, sits low. The two sides are sized to balance near 0.3 uA, and above that the
unit device wins and sensed rises to VDD. The trip level at the tap is a Vbe with a small PTAT part, so
the release is a fixed multiple of a Vbe with the temperature slope of the core's 2Vbe, and no PMOS
threshold enters it.

| Device | Role |
|---|---|
| XRH1, XRH2, XRH3 | divider, XRH2 shorted by XMY while held for about 8% hysteresis |
| XQH1, XQH2, XRHD, XRHE | comparator, trip near 0.3 uA |
| XPH1, XPH2 | collector mirror |
| XNH, XPHI | inverter, hold is high while sensed is low |
| XNL1 to XNL4, XPL, XCL | slow inverter, late falls 5 to 10 us after the release |
| XHS | summing node to ground while late is high |

The hold acts on the summing node only. The mirrors, the amplifiers and the kick run as before behind it,
so the core is already settled when VREF is let go, and VREF then rises through its RC filter. The
running operating point is unchanged. At 2.7 V and above the tap is far past the trip, hold and late sit
at VSS and sensed at VDD, and the hints in the bandgap nodeset say so.

Release levels on the 1 ms ramp, taken from the hold node in a scratch copy of the slowramp bench
(schematic), are 2.33 V at slow, about 2.1 V at tt and 1.77 V at fast. The hysteresis moves the re-arm
level about 8% lower, so a supply that has once passed 2.7 V never re-arms the hold.

## Failures met on the way

Holding both mirror gates at VDD instead, with VCP at ground, delayed the core's start until the release.
The kick start at 2 V of VDD then overshot to five times the PTAT current, and on the 10 us ramp the
regulator, whose bias comes from the core, started only once VDD was at 3.3 V and overshot to 1.78 V at
tt. Turning the bias copies off during the hold had the same effect.

A divider against a single Vbe, without the PTAT part, released at 2.5 V at slow and 1.4 V at fast,
because a Vbe at 0.5 uA has a steeper relative slope than the core's 2Vbe at 2 uA a unit.

The bias latch, in which the output stage sinks pull GP low through the bias copies, outlives a release
near 2.2 V at slow. A 100 kOhm resistor in each copy's source ended it, but the bgloop and power benches
at fast then failed their operating point through gmin and source stepping, with or without the hold.
Two PMOS diodes from VDD to the filtered bias node limited the copies without that, but they raised the
supply bench's excursion at fast and 5 mA from 27.9 to 30.2 mV, past its 30 mV row. The copies are
therefore as before, and the release at slow is set above the end of the latch, at 2.33 V.

At fast the core starts by itself near 1.6 V of VDD, just below the release, and its CTAT leg overshoots
for several microseconds. Without the slow inverter the 100 us ramp at fast still reached 1.37 V.

## Results

| Ramp, `signoff sim signoff/ldo.toml slowramp` (schematic) | slow | tt | fast |
|---|---|---|---|
| 10 us | 1.207 V | 1.200 V | 1.194 V |
| 100 us | 1.208 V | 1.205 V | 1.198 V |
| 1 ms | 1.208 V | 1.200 V | 1.194 V |

Behind the hold the PTAT current still reaches 5 times its running value on the 1 ms ramp at tt and 7
times at slow, because the bias latch is not capped. VOUT does not see it, but the supply current during
the ramp does.

## Comparator collectors

In the first version of the hold the comparator's collectors sat on the PMOS mirror, so the unit device
saw 1.37 V and the eight-unit device 2.57 V from collector to emitter at fast in the stress bench's
restart, against the card's vce_max of 1.6 V and a BVCEO of 1.4 to 1.6 V in the kit's process
specification (npn13G2 section). NMOS cascodes (XNC1, XNC2) now hold each collector near the shared
base. Their gates sit on a PMOS follower of the tap (XPC, fed by 1.5 MOhm of rppd), so the collector
follows the tap at one PMOS source-gate voltage less one NMOS gate-source voltage. A cascode gate on a
fixed 2Vbe kept Vce low but let both devices saturate hot, with 0.70 V forward across the base-collector
junction at fast. With the follower the stress bench reads at most 0.88 V of Vce and 0.41 V of forward
base-collector voltage, both at fast (signoff sim stress, schematic), and the ramp peaks are unchanged
(slowramp at slow, tt and fast, 1.210 V at most).

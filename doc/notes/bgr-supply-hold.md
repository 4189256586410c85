# Bandgap supply hold

The bandgap core cannot regulate below about 2Vbe plus 0.5 V of VDD, and on slow supply ramps it ran at
several times its current there and lifted VOUT to 2.25 V (see the note "High-current state on a slow
supply ramp"). The core now starts as before, but its summing node is held at ground until VDD has passed
a level that follows the core's 2Vbe, and for 5 to 10 us after that.

## Design

A divider of VDD drives a small bandgap comparator. Two diode-connected npn13G2, one unit and eight
units, are set from the divider tap by matched NMOS followers, whose common gate an NMOS diode of the
same size lifts one gate-source voltage above the tap, so the diodes sit at the tap. The larger one has
180 kOhm in its emitter, both emitters meet in 175 kOhm to VSS, and PMOS and NMOS mirrors compare the
followers' currents on one node, sensed. At low current the larger device wins and sensed sits low. The
two sides are sized to balance near 0.3 uA, and above that the unit device wins and sensed rises to
VDD. The trip level at the tap is a Vbe with a small PTAT part, so the release is a fixed multiple of a
Vbe with the temperature slope of the core's 2Vbe. The lift's feed from VDD returns into the tap and
falls with the lift's gate-source voltage, which lowers the release at ff against ss.

| Device | Role |
|---|---|
| XRH1, XRH2, XRH3 | divider, XRH2 shorted by XMY while held for 8 to 10% hysteresis |
| XQH1, XQH2, XRHD, XRHE | comparator, trip near 0.3 uA |
| XNT, XEF, XRC, XNC1, XNC2 | lift, its feed and the followers |
| XPH1 to XPH4, XNM1, XNM2 | mirrors onto sensed |
| XNH, XPHI | inverter, hold is high while sensed is low |
| XNL1 to XNL4, XPL, XCL | slow inverter, late falls 5 to 10 us after the release |
| XHS | summing node to ground while late is high |

The hold acts on the summing node only. The mirrors, the amplifiers and the kick run as before behind it,
so the core is already settled when VREF is let go, and VREF then rises through its RC filter. The
running operating point is unchanged. At 2.7 V and above the tap is far past the trip, hold and late sit
at VSS and sensed at VDD, and the hints in the bandgap nodeset say so.

The ramps bench reads the release on 1 ms ramps at both temperature ends of every corner. In the CI run
of 094e936 it lies at 2.505, 2.470 and 2.439 V at slow, tt and fast at -40 C, and at 2.036, 1.996 and 1.962 V at
125 C. That is at least 3.5 sigma of mismatch above the VDD at which the core leaves its high-current
state, and the re-arm level lies 8 to 10% lower, so a supply that has once passed 2.7 V never re-arms the
hold (the note "Supply hold released below the core's headroom at ff and -40 C").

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

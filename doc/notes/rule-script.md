# Project rule script for LU.b and wide-line spacing

layout/rules.py measures two of the kit's rules on a drawn GDS with klayout.db. They are LU.b, the
latch-up rule that keeps N+ active near a substrate tie, and the spacing rules beside wide metal. `make
rules` runs it on build/gds/bgr_core.gds, and `python3 layout/rules.py GDS [CELL]` on any other layout.
We wrote it because the kit's deck measures both rules more loosely than the layout rules state them, as
the comparison below shows.

## Design

Layer numbers come by name from the kit's KLayout layer properties under $PDK_ROOT. The derived layers
follow the kit's KLayout deck, with one addition: a substrate tie needs a contact.

| Derived layer | Drawn as |
|---|---|
| PWell | the cell's extent less PWell:block, NWell and a 1 nm rim of DigiSub |
| N+ active | Activ less pSD and nSD:block, inside PWell |
| Substrate tie | Activ and pSD inside PWell, overlapped by a Cont |
| Wide part of a metal | the metal shrunk and grown again by half the width figure |

For LU.b we grow the ties by a circle, a 512-sided polygon drawn just inside it. An N+ area fails when
any part of it lies outside the ties grown by 20 um. Its figure is the largest distance from a point of
the area to the nearest tie. We measure it exactly at the area's corners and confirm it with one growth
of the ties, or bisect it to 1 nm where the farthest point is no corner, such as the middle of a strip
between two ties. A violation is placed at the farthest corner, or at the farthest spot found by the
bisection.

For the wide-line rules we take the metal's own space check at the rule's space, with the projection
metric, and keep each pair of facing edges where a side of a wide part faces the gap over more than the
run figure. A gap that fails both the narrow and the 10 um figure is reported once, against 0.6 um.
TopMetal2 inside an IND region is not held to TM2.bR.

| Rule | Metal | Wide above | Run above | Space at least |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1.0 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1.0 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

## Use

The script prints one line for LU.b and one for the wide-line rules, each with its count of violations
and its worst, and then lists every violation with its place in um. The worst LU.b violation is the
farthest area. The worst spacing violation is the one that falls shortest of its own figure, so 0.21 um
on Metal3 (0.03 um short) is worse than 0.20 um on Metal1 (0.02 um short).

| Exit status | Meaning |
|---|---|
| 0 | no violation |
| 1 | at least one violation |
| 2 | the GDS is missing, empty or unreadable, the named cell is missing or holds no shapes, or the file has several top cells and no cell was named |

tests/test_rules.py draws each case in tests/cases/rules/ into a GDS in a temporary folder and compares
the count, the worst figure and its place with the answer written in the case.

## Comparison with the kit's deck

We ran the kit's main KLayout DRC deck by hand on every case, with its default switches and `-rd
threads=1`, and read its LU.b, M1.e to M5.f and TM2.bR markers. We also ran both on a small cell of the
kit's PCells: two nmosHV, one with a ptap1 beside it and one with a ptap1 22 um away, an npn13G2, an
rppd and a pmosHV.

| Cases | Rule script | Kit deck |
|---|---|---|
| Metal1 line 0.22 um beside a wide line, to its right and above it | clean | clean |
| the same 0.219 um away | 1 violation, 0.219 um | 1 violation |
| Metal5 line 0.239 um above a wide line | 1 violation, 0.239 um | 1 violation |
| width or run exactly at its figure (Metal1, Metal3, the 10 um rules, TopMetal2) | clean | clean |
| width or run 1 nm above its figure | 1 violation each | 1 violation each |
| TopMetal2 pair inside an IND region | clean | clean |
| two gaps of unequal size, in both orders | 2 violations, worst picked | 2 violations |
| a 0.2 um gap beside a 12 um plate over 12 um | 1 violation, M1.f | M1.e and M1.f at the same gap |
| two 0.4 um lines 0.2 um apart, two 12 um plates 0.5 um apart, a 0.2 um notch between two 0.4 um arms | 1 violation each | clean |
| N+ area whose far edge lies 20.000 um from a tie, to its right and above it | clean | clean |
| the same 10 nm farther | 20.010 um | clean |
| N+ areas whose far edges lie 25 and 30 um from a tie, in both orders | 2 violations, 30.000 um | 2 violations |
| N+ strip from 4 to 44 um beside a tie | 44.000 um | clean |
| N+ strip between two ties 58 um apart | 29.000 um | clean |
| N+ area 1 um square in the middle of a tie ring 60 um square | 29.000 um, at its centre | 1 violation |
| small N+ area at 22.5 degrees off a tie's corner, 21.0 um away at its near corner | 21.261 um | clean |
| N+ area 4 um from a P+ area that has no contact | no tie | clean |
| N+ area inside an NWell, 28 um from the tie | clean | clean |
| PCell cell, nmosHV 40 um from its ptap1 | 40.050 um | 1 violation |
| PCell cell, npn13G2 collector 28 um from the nearest ptap1 | 28.431 um | clean |
| 8 by 8 npn13G2 at a 7 um pitch inside a contacted tie ring | 6 violations, 26.775 um | clean |
| the same with one contact on each npn13G2's own ring | clean | clean |

The two agree wherever a single wide line faces a narrower neighbour, at each threshold to the nanometre,
and on N+ areas that lie wholly beyond 20 um. They disagree on the verdict in four ways, and we hold the
script to be right in each.

The deck reports nothing when both sides of a gap are wide, as for two wide lines side by side or a notch
in a wide shape. It checks Metal1 against its own wide part, and in that two-layer check the shielding
of facing edges hides such a gap. The same check in klayout.db finds the gap with shielding off and
misses it with shielding on. The rules name M1.e, M1.f, Mn.e and Mn.f as the space of lines of
which at least one is wide (SG13G2 Layout Rules, 5.16 Metal1 and 5.17 Metal(n=2-5)), so two wide lines
are held to it all the more. A notch is not named there, while M1.b and Mn.b name space and notch
together. We hold a notch to the wide-line figure as well, which is the stricter reading.

The deck flags an N+ area only when no part of it comes within 20 um of a tie. LU.b asks for the
maximum space from any portion of N+Activ inside PWell to a tie (SG13G2 Layout Rules, 7.2.2 Additional
Rules for Substrate and NWell Ties), so a strip that starts near a tie and runs on beyond 20 um fails.

The deck grows the ties 40 times by 0.5 um with cut corners, which makes an octagon around each corner.
It reaches 20 um along the axes and diagonals but about 21.65 um at 22.5 degrees. A distance is the
same in every direction, so the script grows by a circle.

The deck counts any P+ active outside an NWell as a tie, with or without a contact. The layout rules
define a substrate tie as Activ and pSD inside PWell (4.2 Special Layer Configuration), but LU.c1 and
LU.d1 (7.2.2) limit how far a substrate tie reaches beyond its Cont, so a tie is meant to carry
contacts. A P+ area without one conducts no substrate current to VSS and protects nothing against
latch-up. The case that matters here is the npn13G2, whose PCell draws its substrate ring as Activ and pSD
without contacts, the NPN substrate tie of 6.1.3 Design Rules. Its collector strip is N+ active outside
NWell by the derived layers, and the deck passes it because the ring surrounds it. The script asks for a
contacted tie within 20 um of every collector. In an array of 8 by 8 npn13G2 at a 7 um pitch inside a
contacted tie ring, the six collectors nearest the middle lie 20.1 to 26.8 um from the ring. One
contact on each device's own ring clears them, and we expect the drawn core's array to need the same.

Two smaller differences remain. The deck reports a gap that fails both M1.e and M1.f twice, and the
script once against the larger figure. TM2.bR is a recommended rule (4.1 Design Rule Terminology),
which the deck runs unless its recommended rules are switched off, while the script always checks it.

## Not covered

The script checks no other rule, neither LU.a for P+ active in NWell nor LU.c, LU.c1, LU.d and LU.d1 on
the extent of ties, and the 45-degree spacing rules M1.i and Mn.i. It does not replace the kit's deck in
`signoff run --only drc`.

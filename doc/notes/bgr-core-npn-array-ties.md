# npn array too far from its substrate ties

The first drawn core passed the kit's DRC deck, but the project's own rule script found 24 LU.b
violations in the npn array. Each npn13G2 has an N+ collector outside any well and a P+ substrate ring
without contacts, so the only ties were the ptap1 strips above and below the 8 x 8 array. The
collectors of the four middle rows lay 21.0 to 28.6 um from the nearest of them. The kit's deck passes
an N+ area as soon as any part of it comes within 20 um of a tie, which these collectors' stripes do at
their ends, while the rule asks it of every part (doc/notes/rule-script.md).

A third ptap1 strip now runs between the two middle rows, which moves those rows 2 um apart. The gap
lies on the array's axis of symmetry, so stack A and stack B keep one centroid. The rule script then
finds no LU.b violation, and the core stays clean in the kit's DRC and matches in LVS
(`make rules`, `signoff run signoff/bgr_core.toml --only drc,lvs,pex`).

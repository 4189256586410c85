# High-current state on a slow supply ramp

On a 1 ms supply ramp VOUT follows VDD up to 2.25 V at slow, 2.06 V at tt and 1.73 V at fast before the
bandgap settles. At slow, node r sits at 0.56 to 0.60 V against its running 0.085 V between 1.5 and 2.24 V
of VDD, VREF reaches 2.07 V, and the error amplifier turns the pass device fully on. The slowramp bench now
runs 10 us, 100 us and 1 ms ramps at no load and holds VOUT's peak on each.

## Cause

Two mechanisms overlap, and a scratch ramp deck with the amplifiers' inner nodes shows both.

Below about 1.5 V of VDD both amplifiers' first stages are starved and their output stage sinks pull GP
and GC towards ground. The bias copies XMP8 and XMP9 follow GP through the filter, so with GP low they
deliver tens of uA, and the sinks copy that current. Once VDD is high enough for the first stages to ask
for less current (node B 0.3 V above node A at 2.0 V of VDD), the sinks still overpower the output PMOS,
and the state holds until about 2.24 V. Bounding the copies alone, with 250 kOhm in their sources, ended
that state at slow.

Node A then still sits within 0.1 V of VDD below about 1.9 V at slow, because that is stack A's 2Vbe at
-40 C. The CTAT leg cannot lift node C to it, the CTAT amplifier drives GC to ground, and XMP3 and XMP7,
whose drains at the summing node keep their headroom, carry two to three times their current into R3.
VREF reaches 1.3 V while the PTAT current is only 1.25 times its final value.

## What was tried

A supply hold in bgr_core kept the PTAT amplifier's first stage low, and with it GP at VDD, until VDD
passed a replica of 2Vbe (two npn13G2 on a long PMOS) plus a PMOS threshold. The same signal held VCP at
ground, a floor device biased the cascode diodes, and a long PMOS in series with each bias copy capped it.
The CTAT amplifier was left free, so it kept node C on node A and VREF stayed near 0.16 V through the hold.
Holding both loops, or releasing the gates directly at the amplifier outputs, left one amplifier slewing
from the wrong rail at the release, and VOUT peaked at 1.46 to 1.85 V. Without the VCP hold and floor the
cascodes stayed off after the release while the gates fell, and the core overshot to seven times its
current when VCP came down.

| Ramp, `signoff sim signoff/ldo.toml slowramp` (schematic) | slow | tt | fast |
|---|---|---|---|
| 10 us, first cut | 1.220 V | 1.208 V | 1.196 V |
| 10 us, with the hold | 1.222 V | 1.214 V | 1.207 V |
| 100 us, first cut | 1.588 V | 1.448 V | 1.395 V |
| 100 us, with the hold | 1.222 V | 1.255 V | 1.654 V |
| 1 ms, first cut | 2.250 V | 2.060 V | 1.730 V |
| 1 ms, with the hold | 1.225 V | 1.456 V | 1.481 V |

The hold level follows the PMOS threshold and falls from about 2.35 V of VDD at slow to 1.4 V at fast,
while the core needs about 2Vbe plus 0.5 V. At tt and fast the release comes early and the start that
follows at low VDD overshoots, to 3.5 times the PTAT current on the 100 us ramp at fast. The bias cap
also has a narrow window: at 5 to 13 uA the PTAT amplifier pulled GP down too slowly after the kick and
startup_peak rose to 1.349 V at fast and 2.7 V, and wider caps than 6/20 um sent the fast bgloop run to
the transient fallback. Moving the amplifier floors' gates from VSS to the replica Vbe, to keep them within
3.3 V, made the kick fire a dozen times at slow with a 10 us ramp, so they stayed at VSS.

The hold adds a high-gain inverter to the operating point, and at fast the bgloop, codes and power benches
each converged directly with one set of hints and only through the transient fallback with another. The
cells are therefore back at the first cut's circuit. The next attempt should take the hold level from a
reference that does not fall with the PMOS threshold, for instance 2Vbe plus a resistor drop carrying a
PTAT current, and solve the hold's operating point before the rest of the bandgap.

The supply hold now in the core follows that advice in a different form. Its release comes from a
bandgap comparator on a divider of VDD, and it holds the summing node rather than the mirrors. The note
"Bandgap supply hold" describes it.

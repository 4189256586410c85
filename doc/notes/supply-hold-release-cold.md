# Supply hold released below the core's headroom at ff and -40 C

## Fault

On a 1 ms supply ramp from 0 V to 2.7 V at fast with the temperature at -40 C (ff MOS with bcs passives
and bipolars), no load and code 16, the supply hold let go at 2.275 V of VDD. VOUT peaked at 2.415 V and
was still 1.977 V 200 us after the ramp, against its final 1.196 V. The ramp to 3.6 V released at
2.278 V and peaked at 2.440 V. These figures come from the ramps bench on the circuit before this change
(`signoff sim signoff/ldo.toml ramps --corner fast`, schematic leaves, extracted core). The slowramp
bench runs fast only at 125 C, where the release lies far above the core's headroom, so no row saw it.

## Cause

Below a certain VDD the core runs at several times its current (the note "High-current state on a slow
supply ramp"), and the hold must not let go before VDD has passed that level. We measured the level with
the hold defeated in a scratch copy (XHS's gate on VSS; schematic leaves, extracted core), on a 1 ms ramp to 2.7 V, as the last VDD at which
the PTAT voltage lies more than 20% from its final value.

| End of the high-current state | -40 C | 125 C |
|---|---|---|
| slow | 2.249 V | 1.706 V |
| tt | 2.273 V | 1.707 V |
| fast | 2.311 V | 1.724 V |

With 10 mismatch samples at fast, the VDD at which the PTAT voltage falls through twice its running
value spreads by 19 mV sigma at -40 C and 12 mV at 125 C. A
scratch deck of bgr_support alone (schematic) on a 1 ms ramp up and down gives the hold's release and re-arm. It
matches the whole IP to 0.1 mV at fast and -40 C, and runs in seconds, so the mismatch figures below
come from it (30 samples).

Before this change the release at -40 C was 2.333 V at slow, 2.302 V at tt and 2.275 V at fast. It
fell from ss to ff by 58 mV while the end of the high-current state rose by 62 mV. The lift's feed,
1.5 MOhm from VDD, returns its current into the divider tap, and that current follows the lift's
gate-source voltage: 0.23 uA at ss and 0.32 uA at ff at the trip. On top of that the release spread by
66 mV sigma at fast and -40 C. Its largest parts are the threshold mismatch of the 2/2 um followers and
of the 1/4 um mirrors, and the area draws of the two npn13G2.

## Attempts

Each attempt was judged first on the scratch deck of bgr_support alone (release at both temperature ends
of every corner, 30 samples at slow and fast), then on the operating points of the whole IP.

1. A PMOS copy of a quarter of the unit follower's current fed the lift, and a stack of four 0.5/70 um
   PMOS started it. The release's spread from ss to ff at -40 C fell to 26 mV and its sigma to 21 mV.
   But the whole IP's operating point at fast, 2.7 V and 125 C no longer solved in a scratch deck (gmin
   and source stepping failed, then the transient fallback), and the psrr and noise benches at fast fell
   back to a transient operating point until the comparator's nodes had hints.
2. The same copy with a single 0.5/70 um PMOS as the feed, and that PMOS alone without the copy. The
   spread was 23 to 35 mV and the sigma 27 to 32 mV. The detector bench's first operating point, at fast
   and 2.7 V, then failed in every combination of lift width and divider that we tried but one.
3. The resistor feed stayed. The followers and the lift became 8/8 um, the comparator's mirrors 4/16 um,
   the eight-unit side eight separate npn13G2, and XRH1 741 kOhm. The sigma at -40 C was 39 mV. The
   detector bench's operating points then failed at fast, and with hints for the comparator's nodes at
   slow and tt as well, and 8 of the trim bench's 90 mismatch runs lost their operating point. Taking
   back any one of the three changes (the separate units, the device sizes, the divider) let the
   detector bench solve at fast, so the whole IP's operating point there sits close to failing, and the
   next change to bgr_support may tip it again.

The circuit now is the third attempt without the separate units. The comparator's npn13G2 pair is one
unit against one device of eight, as before.

## Results

The release comes from the ramps bench in the CI run of 094e936 (schematic leaves, extracted core), and the
re-arm and the sigma from the scratch deck of bgr_support alone.

| Corner | Release at -40 C | Re-arm | Sigma | Release at 125 C | Re-arm | Sigma |
|---|---|---|---|---|---|---|
| slow | 2.505 V | 2.265 V | 31 mV | 2.036 V | 1.874 V | 48 mV |
| tt | 2.470 V | 2.234 V | | 1.996 V | 1.838 V | |
| fast | 2.439 V | 2.207 V | 31 mV | 1.962 V | 1.808 V | 48 mV |

At fast and -40 C the release lies 128 mV above the end of the high-current state, 3.5 sigma of the two
spreads together, and at 125 C 238 mV, 4.8 sigma. At slow and -40 C the release plus three sigma is
2.60 V, below the lowest rated supply. The highest re-arm of the 30 samples is 2.32 V, so a running
regulator at 2.7 V never re-arms the hold. The hysteresis is 8 to 10%.

On a supply that rises over 5 ms to 2.7 V at fast and -40 C, the release lies at 2.422 V, 17 mV below the
1 ms ramp's, and VOUT peaks at 1.196 V. With the hold defeated, the core leaves its high-current state on
that ramp at 2.292 V. On a supply that jumps to 2.2 V and then creeps to 2.45 V at
0.125 V/ms it lies at 2.416 V, and VOUT peaks at 1.196 V (scratch decks of the whole IP, schematic leaves, extracted core). Every 1 ms ramp of the ramps
bench ends within 0.02% of its final value, and VOUT peaks at 1.2075 V.

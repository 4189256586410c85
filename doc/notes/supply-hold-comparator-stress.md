# Supply hold comparator: npn13G2 collector stress when EN falls

The supply hold in bgr_support compares a divider of VDD with a small bandgap of two npn13G2, XQH1 (one
unit) and XQH2 (eight units). The specification has every npn with its collector tied to its base, and
the kit's lowest BVCEO, 1.4 V in the process specification's npn13G2 section, is the datasheet's
absolute maximum from collector to emitter.

## The comparator with collectors

In the first version of the hold both bases sat on the divider tap and the collectors on a PMOS
mirror. The unit device saw 1.37 V and the eight-unit device 2.57 V from collector to emitter at fast in
the stress bench's restart. NMOS cascodes then held each collector near the base. Their common gate sat
on a PMOS follower of the tap, fed by 1.5 MOhm of rppd, so each collector sat one PMOS source-gate
voltage above the tap less one NMOS gate-source voltage. The stress bench read at most 1.088 V over its
ramps, supply steps and restart in the CI run of ccd41aa.

That bench did not let EN fall. We added EN falling in regulation at 5 us and rising at 100 us, with 1 ns
edges through 1 kOhm, at 2.7 and 3.6 V at every corner. On the cascoded comparator XQH1 then reached
1.464 V at fast (`signoff sim signoff/ldo.toml stress --corner fast`, schematic leaves, extracted core),
and a scratch deck of the hold alone gave 1.49 V at slow and 1.50 V at ff with worst-case passives and
bipolars at -40 C, both at 3.6 V.

## Cause

When EN falls, XEH opens the divider and XEF the follower's feed. The tap, which was both bases, falls
to VSS within tens of nanoseconds and both devices turn off. Collector 1 sits on XNC1's source, which
follows the cascode gate less a threshold as that gate decays, and nothing discharges it. XQH1 therefore
peaks about 50 ns after the edge and keeps 0.6 to 1.2 V from collector to emitter for the whole
power-down. In regulation at slow and 3.6 V collector 1 sat 0.25 V above the base, and Vce reached
1.03 V against a Vbe of 0.78 V.

## Fix

Both npn13G2 are now diode-connected. Matched NMOS followers, XNC1 and XNC2, set the two diodes from a
common gate, and an NMOS diode of the same size, XNT, fed from VDD through the former 1.5 MOhm feed,
lifts that gate one gate-source voltage above the tap. At the trip the three carry similar currents, so
the thresholds cancel and the diodes sit at the tap, as the bases did before. The trip condition is the
old one, ΔVbe across XRHD with the PTAT part from XRHE, and no MOS threshold enters the release.

The followers' sources sit a Vbe above VSS, so XNC2's drain alone could not pull the comparator output
below about 0.6 V. Each follower's drain now feeds a PMOS diode, and the unit device's copy meets the
eight-unit device's copy, turned by an NMOS mirror, on sensed, which swings rail to rail.

XNT returns its 0.3 to 0.7 uA into the tap. With the old divider that lowered the release by 0.05 to
0.16 V and cut the hysteresis to 4 to 6%, so XRH1 went from 517 to 620 kOhm and XRH2 from 36 to 57 kOhm.

## Attempts on the way

Scratch decks of the hold alone, with a slow triangle of VDD and with DISABLE pulsed, at tt, slow,
fast, ff at -40 C and ss at 125 C:

- Followers on the lift with sensed taken from XNC2's drain. While held, sensed fell no lower than 0.6
  to 0.76 V, near the NMOS threshold of the hold inverter and the slow inverter. The second mirror
  replaced it.
- Follower gates on the tap itself, without the lift. The release then carries an NMOS threshold. With
  the divider set for 2.33 V at slow, ff at -40 C released near 2.20 V, against 2.30 V with the lift.
- The lift 1.5 times as wide as a follower, sized for a feed current that turned out close to the
  followers' own. The diodes sat 30 to 60 mV below the tap. The lift is now the followers' size.

## Results

Release and re-arm levels came from a scratch copy of the slowramp bench whose supply rises over 1 ms
to the corner's VDD and falls back over 1 ms, reading the hold node (schematic leaves, extracted core).
The divider and the comparator's sizes have changed since, and the note "Supply hold released below the
core's headroom at ff and -40 C" has the present levels.

| Corner | Release with collectors | Release diode-connected | Re-arm diode-connected | Hysteresis diode-connected |
|---|---|---|---|---|
| slow | 2.336 V | 2.333 V | 2.132 V | 8.6% |
| tt | 2.114 V | 2.133 V | 1.960 V | 8.1% |
| fast | 1.776 V | 1.842 V | 1.714 V | 6.9% |

The hysteresis was 8.4, 7.8 and 6.6% with collectors. Each npn13G2 of the comparator now sees its own Vbe and no
more, at most 0.78 V at slow and 3.6 V in the scratch deck. In the CI run of 36e0c83 the stress bench
reads at most 0.816, 0.741 and 0.603 V from collector to emitter on any npn13G2 at slow, tt and fast, and
0.803 V at slow in the EN cases alone (row stress_npn_vce_enable).

# Restart bench started outside the zero-current state

The restart bench set only the two mirror gates and the pass gate with uic. The amplifiers' inner
nodes and bias lines then started at 0 V and pulled the mirror gates down by themselves, so the bench
reached 1.2004 V at tt with every device on KICK deleted and could not fail on a missing kick.

The bench now holds both mirror gates and the pass gate at VDD through the operating point with three
sg13_hv PMOS clamps of 10/0.5 um, whose gates a bench source lifts to VDD with a 1 us edge from 2 us.
The regulator so starts from its zero-current DC solution at steady VDD. A first version with 100 um
clamps and a 100 ns edge coupled the mirror gates about 20 mV above VDD on release, which the stress
bench then counted against the devices on those nets. The post requires that first row
to show VOUT and the PTAT voltage at leakage level, that KICK rose to 90% of VDD or more during the run,
and that the final point passes the operating-point check.

In that state most nodes carry only leakage, and the operating point fell back to ngspice's transient
solution at slow and at ff, -40 C, 3.6 V, even with hints for every node of the zero-current state and
with continuation from 27 C in temperature steps. A shunt of 1 TOhm from every node to ground
(`.option rshunt=1e12`, at most 3.6 pA a node) let the solve converge at tt, slow, fast and ff,
-40 C, 3.6 V. The ff, -40 C case had stopped on "Timestep too small" at the initial point before,
and now ends at 1.196 V.

| Run (signoff sim, schematic) | final VOUT |
|---|---|
| restart at tt | 1.2004 V |
| restart at slow | 1.2034 V |
| restart at fast | 1.1955 V |
| restart at fast, --at temp=-40 | 1.1960 V |

## The planted fault

Deleting only the kick devices XKP and XKC does not stop the restart. The core's start-up aids on the
same net (XKA into stack A, XKBP and XKBC into the amplifier bias diodes) lift node A and bias both
amplifiers, whose output stages then pull the mirror gates down. With those five devices deleted the
regulator stays in its zero-current state at tt and slow (VOUT below 10 uV after 150 us). At fast,
125 C, it still starts without them, from leakage. tests/faults/missing_kick.patch therefore deletes
all five, and the fault fails the restart row at tt and slow.

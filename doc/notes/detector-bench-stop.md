# Detector bench stops when the kick fires

The detector bench holds both mirror gates with 100 uF while a current drawn from the sense node ramps up
until the kick fires and down until it releases, at codes 0 and 31. Since the reference filter and its
bypass timer came, the bench gave no value at tt and fast. The transient stopped with a time step too
small (6.25e-18 s) at the instant the kick fired, at tt 3.6 V at 1.787 ms at code 0 and 1.855 ms at
code 31. The slow runs finished their transients but failed the log check, because an operating point
had fallen back to a transient one. These are two faults, both in the bench's numerics, and the circuit
is unchanged.

## Stop at the kick

At the stop KICK had risen to 1.90 V, XNQK had pulled quiet down to 1.31 V, and the bypass inverter
(XNB, XPB) was rising through 1.41 V at about 1 V/ns, so XMBY was turning on. The crossover currents of
the detector and bypass inverters pulled VDD 46 uV down through RSUP. The steps fell from 70 ps to
1.6 ps and then to the floor. ngspice named trim4 and vt0#branch, nodes held near 0 V through 1 kOhm,
which follow VDD through gate capacitance once the step is short enough. We ran a copy of the tt 3.6 V
deck at code 0 with one change at a time.

| Change (tt, 3.6 V, code 0) | Result | Trip | Release |
|---|---|---|---|
| none | stops at 1.787 ms | | |
| ngspice itl4=200 | finishes | 0.395 uA | 0.621 uA |
| XNQK's gate at VSS | finishes | 0.395 uA | 0.621 uA |
| 1 pF more on bypass | finishes | 0.395 uA | 0.621 uA |
| hold capacitors to VSS | finishes | 0.394 uA | 0.621 uA |
| 10 Ohm in series with each hold capacitor | finishes | 0.395 uA | 0.621 uA |
| RSUP 1 mOhm | finishes | 0.395 uA | 0.621 uA |
| hold capacitors 1 uF | finishes, GP moves 17 mV and the release comes 0.18 ms early | | |

The timer's chain from KICK through quiet to bypass switches within a nanosecond of the kick and needs
more than ngspice's ten Newton iterations at a 70 ps step, so the step is cut. That is normal. With the
hold capacitors to VDD, VDD and both gates formed one node that only RSUP's 1 S held to ground, and the
capacitors' companion currents, about 1.5·C·V/h, cancel between VDD and the gates. At 0.1 ps they are
near 1e9 A, so rounding alone leaves about 0.1 uV on VDD, and at 10 fs it exceeds ngspice's 1 uV node
tolerance. Each cut in the step made this worse, and the step ran down to the floor. From VSS the same
capacitors hold the gates just as well, because the supply is steady until the supply steps, and the
rounding then lands on the gates' own large conductance, where it is negligible.

## Operating points at slow

At slow the operating point at code 0 and 3.6 V, and at code 31 and 2.7 V, failed gmin and source
stepping and fell back to a transient one in a runaway state, with the PTAT voltage at 1.0 to 1.9 V and
the running copy at 119 to 234 uA. The transient's own operating point then converged, but at 3.6 V it
started the ramp with VREF at 0.214 V and VOUT at 0.43 V. XMR's conductance there is 1.07e-10 S
(9.3 GOhm, slow, 2.7 V, code 31), and ngspice's default gmin puts 1 pS beside each junction on VREF.
Setting gmin to 1e-15 S in the deck lets both points converge at once, with VREF within 8 uV of the
summing node. Starting each code from code 16, where the hints apply, a VREF hint at the code's value,
reltol 1e-6, itl1 2000 and vntol 1e-9 each left the fallback in place.

## Result

The hold capacitors now go to VSS and the deck sets gmin to 1e-15 S. The drawn current, the codes and
the post are unchanged, so the trip and release are still read both ways from KICK. Each row below is
`signoff sim signoff/ldo.toml detector --corner CORNER --at vdd=VDD`, schematic leaves with the extracted
core. The kick current comes from the supply steps at 2.7 V and code 0, which do not depend on the run's
supply. The CPU time is that of the whole `signoff sim` call.

| Corner | VDD | Lowest running copy | Trip | Release | detector_trip | Release ratio | detector_kick | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 2.7 V | 3.341 uA | 0.221 uA | 0.359 uA | 15.15 | 9.31 | 9.0e-7 nA | 36 s |
| tt | 3.3 V | 3.341 uA | 0.336 uA | 0.534 uA | 9.96 | 6.25 | 9.0e-7 nA | 30 s |
| tt | 3.6 V | 3.342 uA | 0.394 uA | 0.622 uA | 8.48 | 5.38 | 9.0e-7 nA | 32 s |
| slow | 2.7 V | 2.356 uA | 0.262 uA | 0.422 uA | 9.01 | 5.59 | 1.3e-10 nA | 31 s |
| slow | 3.6 V | 2.356 uA | 0.465 uA | 0.737 uA | 5.07 | 3.20 | 1.3e-10 nA | 40 s |
| fast | 2.7 V | 4.910 uA | 0.171 uA | 0.283 uA | 28.72 | 17.35 | 0.0019 nA | 50 s |
| fast | 3.6 V | 4.911 uA | 0.315 uA | 0.485 uA | 15.57 | 10.14 | 0.0019 nA | 55 s |

The lowest margin is at slow and 3.6 V, where the kick fires at 0.465 uA against a running copy of
2.356 uA. In every run the kick fires once on the rising half and releases once on the falling half,
with no pulses between.

## With the power-down devices

Once the detector's inverter got its power-down device XPE, the bench as it stood before these two
changes also stopped at slow and 3.6 V, at both codes and at the instant the kick fires. With both
changes the bench runs there too, and at slow and 3.6 V it gives a trip ratio of 5.18 and a kick current
of 1.3e-10 nA, at tt and 3.6 V 8.66 and 9.0e-7 nA (`signoff sim signoff/ldo.toml detector --corner slow
--at vdd=3.6`, schematic leaves with the extracted core, on the circuit with EN). The table above ran
before EN was added.

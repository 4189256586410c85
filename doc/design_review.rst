Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases came later from reading the
plan and the specification. Each finding below is a failing case worked through the plan by hand. The fix is
the one the plan now carries, and the last column names the run or test in this project that covers it. Where
nothing covers a finding yet, the row says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Zero-drift ratio and trim table taken from textbook silicon. With the kit's npn13G2 card the drift after
       trim is 230 to 385 ppm/C, and the trim misses either its span or its step.
     - critical
     - R2/R1 and R3 come from a DC temperature sweep of the bare core with the kit's models. The trim LSB is
       sized for the kit's PTAT share, and the codes bench sets 27 C and 3.3 V itself.
     - COVER_R1
   * - R2
     - A Miller capacitor from VOUT to the gate gives only 38 dB of rejection at 10 kHz.
     - critical
     - Compensation into the folded cascode's low-impedance node, a 1.2 mm pass device and a crossover near
       2 MHz at 5 mA.
     - COVER_R2
   * - R3
     - The same capacitor lets VOUT follow a rising or stepping supply, to 1.5 to 2.0 V on the 10 us ramp.
     - critical
     - Cascode-node compensation, an amplifier output current of at least twice Cc·dVDD/dt, a weak pull-up on
       the gate, and rows for VOUT's peak.
     - COVER_R3
   * - R4
     - One start-up detector drove both the kick and a pass-gate hold, so a supply edge could switch the
       regulator off in operation.
     - critical
     - The detector drives the kick alone, with hysteresis and a current limit. Nothing gates the pass device.
     - COVER_R4
   * - R5
     - PMOS trim switches with their wells at VDD turn off when hot, and VOUT falls by 6 to 11%.
     - critical
     - R1 sits at the foot of stack B, and the switches are thick-oxide NMOS to VSS with full gate drive.
     - COVER_R5
   * - R6
     - CI could pass a regulator that never starts, because settling was measured against its own final value.
     - major
     - Every bench checks its operating point before it measures, fails on ngspice's fallback to a transient
       operating point, and counts start-up figures only when the final values pass that check.
     - COVER_R6
   * - R7
     - A 300 to 600 um pass device puts the second pole onto the planned crossover at 0.5 mA.
     - major
     - A pass device of about 1.2 mm, a crossover held at 0.4 to 0.5 of the second pole, and phase margin
       recorded at 0.5 and 1 mA.
     - COVER_R7
   * - R8
     - One compensation for both bandgap loops leaves the CTAT loop with 8 degrees, and injection at node b
       hides a right-half-plane zero.
     - major
     - Compensation for each amplifier instance, degenerated M6 and M7, matched capacitance at nodes a and b,
       and injection at the mirror gates.
     - COVER_R8
   * - R9
     - The planned CI needed about 60 minutes on two cores.
     - major
     - A CPU table per bench, the trim as DC sweeps in one ngspice process, and faults on rows without samples.
     - COVER_R9
   * - R10
     - Copy mirrors drain at VREF while their masters drain at 2·Vbe, which adds drift through channel-length
       modulation.
     - major
     - Every mirror is cascoded.
     - COVER_R10
   * - R11
     - Amplifier offsets were treated as PTAT, but the trim turns a constant offset into drift.
     - minor
     - Both offsets are in the VOUT budget, and M1 and M2 run in strong inversion.
     - COVER_R11

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Injection at VFB cannot see the inner loop from VOUT through Cc and the cascode to the pass gate, which
       can be poorly damped while the VFB margin reads 85 degrees.
     - major
     - The loop bench also breaks the loop at the common gate of the pass device and its replica, and holds
       45 degrees there at each specified load.
     - COVER_S1
   * - S2
     - A 10 us ramp can start the bandgap without the kick, so no run proves the start-up circuit.
     - major
     - A start at steady VDD with the mirror gates at VDD and the core discharged, and a 1 ms ramp, each
       required to end at a correct VOUT.
     - COVER_S2
   * - S3
     - A supply edge that the mirror gates do not follow stops the core current, and a kick forbidden to fire
       then leaves VREF and VOUT to collapse.
     - major
     - The mirror and cascode gates track VDD edges, and the kick fires whenever the sensed current stays low.
     - COVER_S3

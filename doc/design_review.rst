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
     - The trim bench (drift row at tt, slow and fast) and the codes bench (trim_span_27c and trim_step_27c at each process corner). The error-budget test against the card's zero-drift ratio is not built yet and stands in signoff/pending.
   * - R2
     - A Miller capacitor from VOUT to the gate gives only 38 dB of rejection at 10 kHz.
     - critical
     - Compensation into the folded cascode's low-impedance node, a 1.2 mm pass device and a crossover near
       2 MHz at 5 mA.
     - The psrr bench (psrr_10k at tt, slow and fast) and the loop bench's gain_10k_5ma_db. The crossings are not run yet.
   * - R3
     - The same capacitor lets VOUT follow a rising or stepping supply, to 1.5 to 2.0 V on the 10 us ramp.
     - critical
     - Cascode-node compensation, an amplifier output current of at least twice Cc·dVDD/dt, a weak pull-up on
       the gate, and rows for VOUT's peak.
     - The startup bench's vout_peak_v (row startup_peak, both ramps and both loads) and the supply bench (row supply_step_peak).
   * - R4
     - One start-up detector drove both the kick and a pass-gate hold, so a supply edge could switch the
       regulator off in operation.
     - critical
     - The detector drives the kick alone, with hysteresis and a current limit. Nothing gates the pass device.
     - The detector bench at tt, slow and fast: row detector_trip (lowest running PTAT copy over the trip current at codes 0 and 31, 2.7 and 3.6 V) and row detector_kick (kick current while VDD steps between 2.7 and 3.6 V at 5 mA). It prints the release current beside them.
   * - R5
     - PMOS trim switches with their wells at VDD turn off when hot, and VOUT falls by 6 to 11%.
     - critical
     - R1 sits at the foot of stack B, and the switches are thick-oxide NMOS to VSS with full gate drive.
     - The codes bench at each process corner. The crossings at slow and hot and the line sweep at code 31 are not run yet.
   * - R6
     - CI could pass a regulator that never starts, because settling was measured against its own final value.
     - major
     - Every bench checks its operating point before it measures, fails on ngspice's fallback to a transient
       operating point, and counts start-up figures only when the final values pass that check.
     - The operating-point and log checks that every bench's post-processing runs (cutrail/checks.py, tests/test_checks.py), and the planted missing-kick fault on row restart (tests/faults/missing_kick.patch).
   * - R7
     - A 300 to 600 um pass device puts the second pole onto the planned crossover at 0.5 mA.
     - major
     - A pass device of about 1.2 mm, a crossover held at 0.4 to 0.5 of the second pole, and phase margin
       recorded at 0.5 and 1 mA.
     - The loop bench at 0.5 and 1 mA, printed beside the locked loads, and the step bench at tt, slow and fast.
   * - R8
     - One compensation for both bandgap loops leaves the CTAT loop with 8 degrees, and injection at node b
       hides a right-half-plane zero.
     - major
     - Compensation for each amplifier instance, degenerated M6 and M7, matched capacitance at nodes a and b,
       and injection at the mirror gates.
     - The bgloop bench at tt, slow and fast, with injection at the mirror gates.
   * - R9
     - The planned CI needed about 60 minutes on two cores.
     - major
     - A CPU table per bench, the trim as DC sweeps in one ngspice process, and faults on rows without samples.
     - Bench CPU times recorded from the sign-off run in doc/notes/bench-cpu-times.md. The run limited to two cores is not done yet.
   * - R10
     - Copy mirrors drain at VREF while their masters drain at 2·Vbe, which adds drift through channel-length
       modulation.
     - major
     - Every mirror is cascoded.
     - The drift row at tt, slow and fast.
   * - R11
     - Amplifier offsets were treated as PTAT, but the trim turns a constant offset into drift.
     - minor
     - Both offsets are in the VOUT budget, and M1 and M2 run in strong inversion.
     - The output_high and output_low rows at three sigma. The error-budget test with a constant offset is not built yet.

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
     - The loop bench's break at the pass gate (rows pm_gate_0ma, pm_gate_100ua, pm_gate_5ma, and 0.5 and 1 mA recorded).
   * - S2
     - A 10 us ramp can start the bandgap without the kick, so no run proves the start-up circuit.
     - major
     - A start at steady VDD with the mirror gates at VDD and the core discharged, and a 1 ms ramp, each
       required to end at a correct VOUT.
     - The restart bench, which starts at steady VDD from the zero-current DC solution and requires the kick to fire, and the slowramp bench (1 ms ramp), rows restart and slow_ramp at every corner. The planted missing-kick fault fails row restart at tt and slow.
   * - S3
     - A supply edge that the mirror gates do not follow stops the core current, and a kick forbidden to fire
       then leaves VREF and VOUT to collapse.
     - major
     - The mirror and cascode gates track VDD edges, and the kick fires whenever the sensed current stays low.
     - The supply bench, whose final operating point must pass the check after VDD falls from 3.6 to 2.7 V in 10 ns, and row supply_step_peak. The mirror and cascode gate lines follow VDD through capacitors to VDD, and the kick is driven by the sensed current alone.

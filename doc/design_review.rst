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
     - The trim bench (drift row at tt, slow and fast) and the codes bench (trim_span_27c and trim_step_27c at each process corner). tests/test_budget.py holds the kit card's zero-drift R2/R1 within 6.6 to 7.5 and the step table to the codes bench's span and largest step.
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
     - The output_high and output_low rows at three sigma, and tests/test_budget.py, which trims a constant offset in the budget's model and finds -0.327 of it at 125 C.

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

Review of the first landing
---------------------------

The built regulator was read netlist by netlist and waveform by waveform, and the shortest runs that
show each fault were made on a copy. These findings are numbered T1 onwards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - On a 1 ms supply ramp the bandgap amplifiers run out of input headroom between about 1.3 and
       2.3 V, pull the mirror gates low, and the core carries five to seven times its running current.
       VOUT follows VDD to 2.25 V at slow.
     - critical
     - A supply hold in bgr_support (then in bgr_core) holds the summing node at ground until VDD passes a level that follows the
       core's 2Vbe (a divider of VDD against a small bandgap comparator, which released at 2.33 V at slow
       and 1.77 V at fast before its collectors were cascoded, with 8% hysteresis) and for 5 to 10 us after it. The core starts behind the hold
       as before, so VREF is released from a running core through its RC filter.
     - The slowramp bench with 10 us, 100 us and 1 ms ramps at every corner: rows ramp_peak_10us,
       ramp_peak_100us and ramp_peak_1ms (VOUT at most 1.32 V) and slow_ramp, with the largest PTAT current
       over the running one printed for each ramp.
   * - T2
     - restart, startup and slowramp all pass with every kick device removed, because restart started the
       amplifiers' bias and inner nodes at 0 V, which pulls GP down without the kick.
     - major
     - The restart bench clamps both mirror gates and the pass gate at VDD through the operating point,
       so the whole regulator starts from its zero-current DC solution, and releases them with a 1 us
       edge. Its post requires the zero-current start and the kick to fire. The missing-kick fault deletes
       XKP, XKC and the start-up aids on KICK.
     - Row restart at every corner (and at fast, -40 C, in the crossings), and the planted fault
       missing_kick, which leaves VOUT at 7 uV at tt and fails the row.
   * - T3
     - The error amplifier's no-load offset is trimmed out by the PTAT weight and returns with load and as
       drift (11 mV of load shift and 30 to 100 ppm/C in single samples at tt).
     - major
     - The folding sinks carry 1.5 uA at gm/Id near 4 on 3/10 um, the adaptive sinks 3.5 times the
       sense current on 70/5 um, the PMOS mirror is 160/2 um, and the cascode bias comes from a fixed
       1 uA. The sigma of the offset's load shift fell from 3.3 mV to 0.8 to 1.0 mV.
     - Rows output_high and output_low (3 sigma of 30 samples at tt, slow and fast), and the trim
       bench's load_shift_mv and vout_drift_ppm for each sample. The 300-sample runs are recorded in
       doc/notes/trim-300-samples.md.
   * - T4
     - About one mismatch sample in ten at fast reaches a DC point only through ngspice's transient
       fallback, so the output rows are not measured there.
     - major
     - A sweep that stops short is tried again in the same ngspice process, with the transient
       fallback switched off. Away from 3.3 V the retry ramps the supply from the 3.3 V point inside one
       temperature sweep, so that every point starts from the one before.
     - Rows output_high, output_low and output_untrimmed with all 30 samples measured at every
       corner, and the trim bench's retried_points.
   * - T5
     - A 1 MHz toggle of VDD between 3.3 and 3.0 V at 5 mA takes VOUT to 1.1686 V at fast, and 10 MHz
       ripple between 3.6 and 3.3 V moves VREF's mean by 6.7 mV at slow. A 0.9 V step in 10 ns leaves VOUT
       52 mV low for 2 us, and no row held it.
     - major
     - XFF (0.73 pF from VDD to FOLDN) feeds each supply edge to the pass gate through the cascode.
       The amplifier bias floors in bgr_support (then in bgr_core) are 4 MOhm rppd from VDD instead of PMOS with their gates at
       VSS, whose inversion charge followed each edge into the bias diodes and was rectified there.
     - Row supply_toggle (VOUT within 2.5% of 1.20 V through both toggles at 0 and 5 mA, every corner),
       with the mean shift printed, and row supply_step_excursion (at most 30 mV for the 0.9 V step in
       10 ns).
   * - T6
     - After the 0.5 to 5 mA step VOUT overshoots 30 to 38 mV and settles over about 5 us.
     - minor
     - The slow tail came from the input pair's gate capacitance coupling the moving tail node into the
       filtered VREF. The pair is now 80/0.5 um, a quarter of its former gate area.
     - The step bench prints settle_rise_us and settle_fall_us (into 1% of VOUT) beside row undershoot,
       at every corner.
   * - T7
     - The reg bench swept the load with the supply's PWL at its t = 0 value, 0 V, so the regulation plot
       showed VOUT at -30 V.
     - minor
     - The reg bench sweeps load and supply on a DC grid at the supply's DC value, checks every point,
       and prints load and line regulation. The regulation plot is drawn from that grid.
     - Row function_typical and the reg bench's load_reg_mv_per_ma, line_reg_0ma_mv_per_v and
       line_reg_5ma_mv_per_v (tests/test_post.py, tests/test_plots.py).
   * - T8
     - The restart bench stopped with 'Timestep too small' at ff, -40 C and 3.6 V.
     - minor
     - The zero-state start of T2 with a 1 TOhm shunt on every node, which gives the cold operating
       point a path to ground at nodes that only leakage sets.
     - Row restart run at fast with --at temp=-40, and the fast_cold crossing in doc/crossings.md.
   * - T9
     - Both bgr_amp tail sinks had 0.17 V across them against a saturation voltage of 0.31 V at fast.
     - minor
     - Not fixed. Widening the bias, tail and sink devices fourfold sent the fast bgloop run to the
       transient fallback.
     - Listed in signoff/pending with its figure.
   * - T10
     - At 3.6 V, 18 devices saw |Vgs| and 43 saw |Vgd| above the kit's 3.3 V rating, and the trim inverters
       and switches were drawn at L = 0.45 um.
     - major
     - Every HV NMOS is at L of 0.6 um or more and every HV PMOS at 0.5 um or more. In ldo_ea and
       ldo_pass no gate sees more than 3.3 V from its source. The devices that still see up to 3.6 V
       are named in the README.
     - The stress bench at every corner: rows stress_nmos_gate, stress_pmos_gate, stress_nmos_vds,
       stress_pmos_vds and the npn13G2 junction rows, with stress_devices.txt per device. The gate rows
       are open in signoff/pending.
   * - T11
     - Nodes inside the long NMOS stacks (weak1 to weak7, HOLDLOW) had no DC path below threshold and
       floated to 3.9 to 8.2 V in start-up.
     - minor
     - In ldo_ea, HOLD goes to VSS through a diode and 1.5 MOhm of rppd, so every node has a DC path.
       The start-up detector's NMOS stack in bgr_startup is not changed yet, because an rppd string in its
       place made the kick fire early on the 10 us ramp.
     - The stress bench, in which the gate hold no longer appears among the worst devices. The
       detector stack is listed in signoff/pending with its figure.
   * - T12
     - With the main loop held open at 5 mA and fast, the adaptive-bias path through ISENSE is positive
       feedback with a loop gain of 0.68 to 0.81, before mismatch of its sinks.
     - minor
     - The redesign of T3 keeps the adaptive loop's gain at 0.005 with the main loop closed. With the
       main loop held open it is largest at DC, where the amplifier's output resistance turns any
       mismatch of the two halves into gate swing, and it exceeds one in 13 of 30 samples at fast.
     - The sense bench: row sense_loop (at most 0.1 over 30 samples at fast, main loop closed). The
       open-loop figure is listed in signoff/pending.

Found while drawing the core
----------------------------

These came from the runs of the drawn core rather than from a review of the plan. They are numbered D1
onwards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - On the restart from the zero-current state at fast, VOUT ran to 1.906 V with no load. The
       overshoot of IBIAS after the kick lifted the error amplifier's NMOS cascode bias, and the input
       pair lost its drain voltage while the pass gate was low.
     - major
     - The cascode bias reaches the cascode gates through 1.5 MOhm of rppd into its 1 pF
       (doc/notes/restart-peak.md). The peak is now 1.250 V at fast.
     - The restart bench at every corner: project row restart_peak, at most 1.32 V.
   * - D2
     - The npn13G2 collectors in the middle rows of the array lay up to 28.6 um from a substrate tie.
       The kit's deck passes them, the rule asks it of every part of an N+ area.
     - minor
     - A ptap1 strip between the array's middle rows (doc/notes/bgr-core-npn-array-ties.md).
     - ``make rules`` in CI, the project's own LU.b measurement, with its tests on drawn cases.
   * - D3
     - The operating points of the detector's supply steps at 5 mA and of the load step at 0.5 mA failed
       at slow after instances were reordered, the circuit unchanged.
     - minor
     - Both benches solve at no load and ramp the load inside the transient
       (doc/notes/loaded-operating-point.md).
     - Rows detector_trip, detector_kick and undershoot at every corner.

Found while building the model, the budget and the quieter reference
---------------------------------------------------------------------

These came from the runs of the release step. The reference filter and the divider changed the plan, so
the cases below also stand as the review of that change.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The output noise from 10 Hz to 100 kHz was 146 to 193 uV rms. The bandgap's flicker noise passed
       the 80 kHz reference filter whole, and the error amplifier's no-load currents were small.
     - major
     - A gigaohm PMOS filter with 80 pF, bypassed while the bandgap starts, more no-load current in the
       error amplifier, and a 100 uA divider for the pass-gate margin (doc/notes/output-noise.md).
     - Project row output_noise at every corner. The aim of well under 60 uV is not reached at no load
       and stands in ``signoff/pending``.
   * - E2
     - With the new filter a code change at a steady supply reaches VOUT only after about a second.
     - major
     - At first the trim procedure set each code with the supply off. Since U1 below, an edge on any trim
       pin restarts the filter's bypass, and the procedure writes codes at a steady supply (doc/trim.rst).
     - Row trim_write at every corner, under U1.
   * - E3
     - The filter's replica current left a few nA in R3 that changed with temperature, and the drift at
       tt rose from 7.95 to 11.4 ppm/C.
     - minor
     - The sink copies the source through a matched pair
       (doc/notes/reference-filter-replica-tracking.md).
     - Row drift at every corner, and the drift row of signoff/bgr_core.toml.
   * - E4
     - The loop bench's sign check passed by 0.2 degrees once VREF hung on the filter, because the
       amplifier's gate couples its tail into VREF below 100 Hz.
     - minor
     - The check compares the phase at 100 Hz with the phase that the gain's slope predicts
       (doc/notes/reference-filter-loop-coupling.md).
     - Rows pm_0ma, pm_100ua and pm_5ma, and the tests of ``cutrail/measure.py``.
   * - E5
     - The first model missed the summing node's junction leakage and ran 0.32 mV short of the
       transistors at 125 C.
     - minor
     - A leakage term into R3 fitted from the bandgap's block run (doc/notes/model-summing-leakage.md).
     - Row model_agreement at every corner.
   * - E6
     - R1's branch mismatch moves the step from code 15 to 16 by 3.1% of itself at one sigma, so at three
       sigma it reaches 0.427% against the trim_step row's 0.4%, which judges nominal devices only.
     - minor
     - None in the circuit. The tester's step check accepts 3.6 to 6.0 mV (doc/trim.rst), and the trimmed
       accuracy does not depend on it.
     - The error budget (``python3 -m cutrail.budget``) and its tests.
   * - E7
     - The detector bench stops with a time step too small at code 31 at tt and fast, where the kick fires
       and the reference filter's bypass timer switches at once.
     - major
     - Fixed in the bench, under U7.
     - Rows detector_trip and detector_kick at every corner, under U7.

Review of the second landing and of the modes plan
--------------------------------------------------

The landed regulator was run as it stood, and the plan's sections on power-down, trim writes, the
current limit and the drawn leaves were worked through by hand. These findings are numbered U1 onwards.
The current limit and the release after a short (U3, U4 and U9) come with the next step of the work and
stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Code 16 at power-up and code 0 written 300 us later at tt leave VOUT at 1.1995 V 1 ms after the
       write, where code 0 gives about 1.125 V. The bypass timer restarted only on the hold and the kick,
       and XMR is 16 GOhm at slow, so a write took seconds to reach VOUT.
     - major
     - A delayed copy of each buffered trim bit, an exclusive-nor with the bit and a five-input NAND
       drive XNQE, which restarts the bypass timer on any edge. It is static CMOS. The trim procedure
       writes codes at a steady supply (doc/notes/trim-write-settling.md, doc/trim.rst).
     - Row trim_write (VOUT within 0.1% of the new code's settled value 200 us after writing code 0 or
       code 31, every corner) and the planted fault unconnected_edge_detector, which fails it. The
       rectify bench prints XMR's resistance at each corner.
   * - U2
     - A 1 MHz toggle of 0.3 V at slow and 5 mA puts about 17 mV of ripple on the summing node, and XMR
       rectifies it into a long-run VREF 1.06 mV low, which the toggle bench cannot see in 35 us.
     - minor
     - XMR's source and well see the summing node through 490 kOhm of rppd and 3.3 pF, a corner near
       100 kHz. The replica stays on the summing node, so no DC current flows in the new resistor
       (doc/notes/reference-filter-rectification.md).
     - The rectify bench, which holds VREF at three levels under the toggle bench's toggles and finds
       where the filter's averaged current is zero: row toggle_vref_shift (at most 0.5 mV, every corner).
   * - U3
     - A current limit referred to IBIAS cannot stay between 7 and 20 mA, because IBIAS is PTAT and moves
       by 2.82 times over corners and codes.
     - critical
     - The plan's limit has its own sense finger into an unclamped diode and a reference of VREF over rppd.
       Not built yet.
     - Nothing yet. Listed in ``signoff/pending`` (current_limit).
   * - U4
     - With VFB at 0 the adaptive bias pulls the gate down with about 102 uA at the trip, which a
       gate-side pull-up cannot beat.
     - critical
     - The plan's limit acts through the amplifier by a current into VFB, and the adaptive current is
       clamped near its 5 mA value. Not built yet.
     - Nothing yet. Listed in ``signoff/pending`` (current_limit).
   * - U5
     - With GP at VDD in power-down, XMS is off and the detector's pull-down carries nothing, so an
       ungated kick stays low and the planted fault could not fail its bench.
     - major
     - The detector's pull-down stays connected, XPE opens its inverter and XNE holds KICK at VSS in
       power-down. Ungated, the kick pulls against the pull-ups on GP and GC (doc/notes/power-down.md).
     - Rows powerdown_current (at most 1 uA at tt) and powerdown_current_fast (at most 10 uA at fast),
       and the planted fault ungated_detector, which draws 42 uA at tt and fails the first.
   * - U6
     - One drawn bgr_amp cannot hold both loops' Miller capacitors (2.4 and 10.7 pF), and the larger one
       would slow the PTAT loop's slew on GP by 4.5 times.
     - major
     - bgr_amp brings out its first stage as FIRST, and each loop's zero resistor and Miller capacitor
       sit in bgr.
     - Rows pm_ptat_loop and pm_ctat_loop (bgloop bench, every corner), whose figures did not move
       (69.3 and 85.6 degrees at fast before and after), and every other row with both amplifiers.
   * - U7
     - The detector bench stops with a time step too small at code 31 at tt (3.3 and 3.6 V) and fast
       (3.6 V), where the kick fires as the bypass timer switches, so detector_trip and detector_kick have
       no value there.
     - major
     - The bench's 100 uF hold capacitors on the mirror gates go to VSS instead of VDD, which tied VDD and
       both gates into one node held only by the supply's 1 Ohm, and the deck solves with a gmin of
       1e-15 S, since 1 pS beside XMR's gigaohms sent the slow operating points to the transient
       fallback (doc/notes/detector-bench-stop.md).
     - Rows detector_trip (at least 3, codes 0 and 31, 2.7 and 3.6 V) and detector_kick (at most
       10 nA) at every corner.
   * - U8
     - doc/crossings.md and the README's comparison of schematic and extraction predate the reference
       filter, and the npn13G2 stress rows used the card's 1.6 V warnings.
     - minor
     - The crossings and the comparison are rerun on the present circuit. The rows stress_npn_vce,
       stress_npn_vcb and stress_npn_veb hold 1.4, 3.8 and 1.0 V, the ratings of the datasheet's absolute
       maximum table. The forward Vbe keeps the card's 1.6 V, since the table gives no forward rating.
     - ``make crossings`` (doc/crossings.md), ``make schematic`` and ``make compare`` (README), and the
       stress bench's npn rows at every corner.
   * - U9
     - A short from VOUT to VSS through 0.5 Ohm, removed after 100 us, leaves VOUT at 3.59 V for 10 us at
       fast, because the amplifier held the gate fully low.
     - critical
     - The plan's limit with a soft-start node that follows VFB while the limit acts. Not built yet.
     - Nothing yet. Listed in ``signoff/pending`` (short_release).

Found in the modes as landed
----------------------------

These findings come from runs of the whole IP after the modes landed, and are numbered V1 onwards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At slow, VDD dips from 2.7 to 1.0 V for 20 us with 1 us edges, and VOUT stays near 1.45 V for
       milliseconds.
     - minor
     - None, below the rated supply. The datasheet states it.
     - Nothing. Datasheet, Known limits.
   * - V2
     - When EN falls in regulation, the hold comparator's XQH1 sees 1.46 V from collector to emitter at
       fast.
     - minor
     - Diode-connected comparator, set by matched NMOS followers.
     - Row stress_npn_vce_enable, every corner, at 2.7 and 3.6 V.
   * - V3
     - A 1 ms supply ramp at ff and -40 C releases the hold at 2.28 V, before the core leaves its
       high-current state, and VOUT peaks at 2.4 V.
     - major
     - Divider raised, comparator devices enlarged.
     - Rows ramp_ends_peak and ramp_ends_settle.

cutrail_ldo datasheet
=====================

Description
-----------

cutrail_ldo is a 1.20 V low-dropout regulator for a quiet analog supply, with its own current-mode
bandgap, in IHP SG13G2. It runs from a 3.3 V I/O rail between 2.7 and 3.6 V and delivers 0 to 5 mA into
a 1 nF decoupling capacitor outside the IP. Five static trim pins set the bandgap's PTAT weight, so one
trim at 27 C sets both the output level and its drift, and a code may be rewritten at any time. An
enable pin, EN, powers the IP down to nanoamps. The regulator has no clocked logic. It starts by itself
on a supply ramp from 0 V, from the zero-current state at a steady supply, and when EN rises.

Every device is a thick-oxide sg13_hv MOS, an npn13G2, an rppd resistor or a cap_cmim, so no device
inside sees less than the full I/O rail.

.. code-block:: text

        bgr_startup ── KICK ──► bgr_core ◄──── bgr_amp x2
            ▲                   stacks, mirrors,
            │ ENABLE,           R1 trim, R2, R3
            │ DISABLE            ▲ DRIVE[4:0]  │ SUMMED
            │                    │             ▼
            └─────────────────── bgr_support ◄──── EN, TRIM[4:0]
                                 trim drivers, supply hold, bypass timer,
                                 trim edge detector, VREF filter
                                   │ VREF 0.60 V, IBIAS, ENABLE
                                   ▼
                                 ldo_ea ── gate ──► ldo_pass ──┬──► VOUT 1.20 V, 1 nF outside
                                   ▲  (folded cascode,         │
                                   │   Cc from VOUT)           │
                                   └────── VFB 0.60 V ─────────┘

The bandgap sums a PTAT current, 2·NF·VT·ln 8 over R1, and a CTAT current, two stacked Vbe over R2,
into R3 to make VREF = 0.600 V. Two amplifiers hold the loops, and a start-up detector kicks the core out
of its zero-current state. The error amplifier is a PMOS-input folded cascode whose bias rises with the
load through a replica of the pass device. It drives a 1.32 mm sg13_hv PMOS pass device into a divider
of gain two, and the loop is compensated by 10 pF from VOUT into the folded cascode. bgr_support holds
what surrounds the drawn core: the trim drivers, the supply hold, the reference filter with its bypass
timer, the trim edge detector and the power-down switches.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 22 50

   * - Pin
     - Type
     - Level
     - Function
   * - VDD
     - supply
     - 2.7 to 3.6 V
     - I/O rail. The IP draws its quiescent current and the load current from it.
   * - VSS
     - ground
     - 0 V
     - Ground and substrate tie.
   * - VOUT
     - output
     - 1.20 V, 0 to 5 mA
     - Regulated output. Needs the 1 nF cap_cmim from VOUT to VSS outside the IP.
   * - TRIM4 to TRIM0
     - input
     - VSS or VDD
     - Trim code, TRIM4 the most significant bit, from the chip's fuse or register bank. Code 16 (TRIM4
       high) is the untrimmed default, and VOUT rises with the code. A code may be written at any time.
   * - EN
     - input
     - VSS or VDD
     - High runs the IP, low powers it down. A weak pull-down inside holds a floating pin low, so an
       unconnected IP stays off.

Absolute maximum ratings
------------------------

The limits come from the kit's process specification (HV-NMOS, HV-PMOS, npn13G2 and MIM sections). The
IP runs up to the specification's 3.6 V, which is above the 3.3 V gate rating of the thick-oxide
devices, so the supply's highest operating value is also its absolute maximum. Every npn13G2 is
diode-connected, and none sees more than 0.82 V from collector to emitter over the stress bench's
supply ramps, supply steps, restart and EN edges.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Limit
     - Source
   * - VDD to VSS
     - 3.6 V
     - the highest supply simulated, see Known limits
   * - TRIM pins and EN
     - VSS to VDD
     - inverter gates in bgr_support
   * - VOUT
     - VSS to 1.32 V
     - the thin-oxide load that it supplies
   * - Gate to source of any sg13_hv MOS
     - 3.3 V at 27 C
     - kit, for L of at least 0.6 um (NMOS) and 0.5 um (PMOS)
   * - Drain to source of any sg13_hv MOS
     - 5.3 V
     - kit, lowest BVDSS
   * - npn13G2 collector to emitter, collector to base, emitter to base
     - 1.4 V, 3.8 V, 1.0 V
     - kit, lowest BVCEO, BVCBO and BVEBO
   * - Junction temperature
     - -40 to 125 C
     - the range simulated

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 2.7 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Load current
     - 0 mA
     -
     - 5 mA
   * - Load capacitance (cap_cmim)
     -
     - 1 nF
     -
   * - Supply edges in operation
     -
     -
     - 0.9 V in 10 ns, 1 ns toggles of 0.3 V

Electrical characteristics
--------------------------

The table comes from the sign-off run of signoff/ldo.toml on a clean clone (``make datasheet`` writes it
from that run), with bgr_core simulated from its extracted layout and every other cell from its
schematic. Minimum and maximum span the three corners, tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C,
worst-case passives and bipolars) and fast (ff, 3.6 V, 125 C, best case), and for the three-sigma lines
the band of 30 mismatch samples at each corner. The typical value is the one at tt, left blank where tt
has more than one run or where the line is a band. Conditions other than the corner's are the bench's.

.. include:: characteristics.rst

Quiescent current
-----------------

The IP draws 173 uA from 3.3 V at 27 C with no load (571 uW, power bench, tt). The divider's four
3 kOhm units take 100 uA of it, which also keeps the pass device above its minimum current. The rest
feeds the bandgap core, its two amplifiers and bias, and the error amplifier, whose bias rises with the
load through the pass device's replica. The power bench runs at tt only, as the specification states
the power there.

Power-down and wake-up
----------------------

EN high runs the IP. EN low stops every bias current. Pull-ups hold both mirror gates of the core at
VDD, the start-up detector's inverter is opened and KICK held at VSS, the supply hold's divider is
opened and the hold set, and the error amplifier holds the pass gate at VDD. No resistor from VDD stays
connected, so the IP draws only leakage. The hold grounds the summing node, and the filter's bypass ties
VREF to it, so VREF falls to 0 V within a microsecond, and the divider discharges the 1 nF load on
VOUT. The characteristics table gives the current and the discharge time.

When EN rises, the core starts through the kick as it does on a supply ramp, the hold lets go since VDD
is already above its release level, and the bypass carries VREF to its level before the filter takes
over. Each wake-up starts from VREF at 0 V, however long the power-down lasted. VOUT settles into 2%
within the wake-up time of the table at no load and at 5 mA, without overshoot beyond a few
millivolts.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Sequence
     - Behaviour
   * - EN tied to VDD
     - The IP starts on the supply ramp alone, as without an enable.
   * - EN low through the supply ramp, high later
     - The IP stays off through the ramp and starts when EN rises (enable bench).
   * - EN low for as little as 1 us
     - The core drops to its zero-current state and restarts through the kick (enable bench).
   * - EN left open
     - The pull-down inside holds the pin low and the IP off.
   * - Trim pins in power-down
     - They may stay driven, since they reach only CMOS gates. The core starts at the code that the
       pins hold when EN rises.

EN is a CMOS input from the VDD domain and should swing rail to rail. While the IP runs, a copy of the
core's bias sinks the pin current of the table from EN. In power-down a keeper holds a pin that reads
low at VSS.

Output noise
------------

The noise bench integrates the output noise density of ``.noise`` from 10 Hz to 100 kHz, with VDD's
source as the input and the 1 nF load on VOUT. A filter with a corner between 0.13 and 0.5 Hz keeps the bandgap's
flicker noise out of VREF, so the error amplifier's input stage sets most of what is left, and it is
quietest at 5 mA where its bias is largest.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Output noise
     - tt
     - slow
     - fast
   * - 10 Hz to 100 kHz, no load
     - 45.5 uV rms
     - 41.0 uV rms
     - 52.1 uV rms
   * - 10 Hz to 100 kHz, 5 mA
     - 31.5 uV rms
     - 27.9 uV rms
     - 36.7 uV rms
   * - density at 1 kHz, no load
     - 292 nV/√Hz
     - 263 nV/√Hz
     - 330 nV/√Hz
   * - density at 10 kHz, no load
     - 134 nV/√Hz
     - 120 nV/√Hz
     - 153 nV/√Hz
   * - density at 100 kHz, no load
     - 125 nV/√Hz
     - 111 nV/√Hz
     - 147 nV/√Hz

The figures come from the sign-off run (noise bench, bgr_core extracted, the other cells schematic).
ngspice's ``.noise`` is a small-signal analysis about the operating point, so the noise of the supply
itself and of the load is not in it.

Trim
----

Each part is trimmed once at 27 C and 3.3 V without load. The tester measures VOUT at code 16, takes a
code from the step table below, measures it and its two neighbours, and keeps the one nearest 1.200 V.
VREF sits behind a filter with a time constant of a third of a second at tt, but an edge on any trim pin
bypasses the filter for 55 to 125 us, so each code is written at a steady supply and read 200 us later.
doc/trim.rst gives the whole procedure with its timing, the meter's accuracy and the pass and fail
limits. The table comes from the kit's VBIC law for the npn13G2 and the rppd law for R1's branches
(``python3 -m cutrail.budget --table``), and serves every process corner, since only resistor ratios and
VT set it. Over 300 mismatch samples at tt it predicted VOUT at its code within 0.19%.

A code may also be rewritten in operation, for instance by a calibration register. VOUT then moves to
the new code's level within 0.1% in 200 us (trim write row). While the bypass is on, VREF carries the
bandgap's unfiltered noise.

.. include:: trim_table.rst

Behavioural model
-----------------

model/cutrail_ldo.va is a Verilog-A model of the whole regulator with the IP's pins, for system
simulation. It holds the stacked Vbe law of the npn13G2 in temperature and current, the PTAT and CTAT
currents with the trim code, each resistor's temperature law, and the regulator as a slew-limited
amplifier with finite gain and offset driving a PMOS pass device into the divider and whatever loads
VOUT. It compiles with OpenVAF and runs in ngspice's operating point, DC and transient analyses. It is
fitted at each corner from simulations of the blocks alone and never from the whole regulator's VOUT
(doc/model.rst).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model figure
     - tt
     - slow
     - fast
   * - Largest VOUT difference from the transistors, -40 to 125 C, 0 and 5 mA (limit 4 mV)
     - 0.44 mV
     - 0.53 mV
     - 0.44 mV
   * - Model's reference drift after its own trim (limit 60 ppm/C)
     - 7.2 ppm/C
     - 6.9 ppm/C
     - 8.1 ppm/C

Over 10,000 mismatch samples drawn from the error budget's sigmas (``make yield``, model fitted at tt),
every trimmed sample stays within ±2.5% at 0 and 5 mA over -40 to 125 C, and the worst is 1.23% from
1.20 V. The highest VOUT reaches 1.2068 V and the lowest 1.1899 V at three sigma, against 1.2079 V and
1.1890 V over 300 transistor samples at tt. The model has no start-up or headroom of its own, so it
holds VREF from 0 V of supply, and it models no noise.

Layout
------

Only the matched core, bgr_core, is drawn: both npn13G2 stacks in an 8 x 8 common-centroid array with a
ring of dummies, the PTAT and CTAT mirrors interdigitated with dummies, and the resistors in rows of
equal stripes. It is 87 x 259 um, 22500 um², clean in the kit's DRC and matched in LVS
(``signoff run signoff/bgr_core.toml``). The rest of the IP is schematic. Its largest parts are the pass
device, the 80 pF reference filter capacitor and the error amplifier's 10 pF compensation capacitor, so
the IP's area is not known until they are drawn. The 1 nF load capacitor, about 0.67 mm², lies outside.

.. image:: plots/bgr_core_layout.png

Curves
------

Each curve is drawn by ``make datasheet`` from the sign-off run's data files (``cutrail/plots.py``), with
bgr_core from its extracted layout.

.. list-table::
   :widths: 50 50

   * - .. image:: plots/vout_temperature.png
     - .. image:: plots/rejection.png
   * - Trimmed VOUT against temperature at 3.3 V and no load, nominal and 30 mismatch samples at each corner.
     - Supply rejection against frequency at 5 mA.
   * - .. image:: plots/loop_gain.png
     - .. image:: plots/load_step.png
   * - Loop gain at 0, 0.1 and 5 mA, tt.
     - Load step between 0.5 and 5 mA with 1 us edges.
   * - .. image:: plots/supply_toggle.png
     - .. image:: plots/ramps.png
   * - VOUT while VDD toggles at 1 and 10 MHz, 5 mA.
     - Start-up on supply ramps of 10 us, 100 us and 1 ms, no load.
   * - .. image:: plots/startup.png
     - .. image:: plots/regulation.png
   * - Start-up with a 10 us ramp, tt.
     - Load and line regulation at code 16, tt.
   * - .. image:: plots/noise.png
     - .. image:: plots/wakeup.png
   * - Output noise density at no load and 5 mA.
     - Wake-up from power-down at 5 mA, EN rising at 5 us.
   * - .. image:: plots/trim_write.png
     -
   * - Code 0 or code 31 written 300 us after a power-up at code 16, no load.
     -

Known limits
------------

The items below stand open in signoff/pending, which CI prints with their best figures, except the
untrimmed output, a stretch row that the run prints as a note, and the trim steps' spread.

- No current limit. A short from VOUT to VSS draws the pass device's full current, 127 to 228 mA
  over the corners in the design review's deck, which the project has not run. When the short is
  removed, VOUT rises to the supply for about 10 us before the loop takes it back. The current limit and
  a soft start on its release are the next step of the plan.
- Gate stress. The thick-oxide devices are rated at 3.3 V from gate to source, and the IP runs to 3.6 V.
  Devices whose gates swing rail to rail see the whole supply. When EN falls at 3.6 V with 1 ns edges,
  the power-down pull-up lifts GP within about 10 ns, and the start-up detector's sense node is carried
  up to 0.42 V above VDD. The detector inverter then sees 4.02 V at slow, and the detector's weak
  pull-down stack, whose inner nodes have no DC path below threshold, reaches 3.62 V (stress bench),
  against the plan's 3.6 V. When EN rises, the supply hold's inverters see 3.76 V.
- Supply dips. A dip of the supply from operation to about 1 V that returns within a microsecond is
  failing. VOUT then rises above its 1.32 V maximum, and at slow it stays there for milliseconds.
- Untrimmed output. The stretch row asks for 1.152 to 1.248 V at three sigma untrimmed. Over 30 samples at
  fast it reaches 1.1519 V. The trim's ±6% covers the spread with room.
- Output noise. The integral stays under the project's 60 uV at every corner, but at no load it is 45.5
  and 52.1 uV at tt and fast, not well under it. More no-load current in the error amplifier would cost
  the pass gate's phase margin, now 46.4 to 46.8 degrees against 45.
- Minimum load. The divider draws 100 uA against the plan's 50 uA, which the pass gate's margin at no load
  needed once the error amplifier's no-load current rose. The supply power is 571 uW against 650 uW.
- Trim steps with mismatch. The largest step is 0.398% on nominal devices. R1's branch mismatch moves the
  step from code 15 to 16 by 3.1% of itself at one sigma, so a part at three sigma has a step of 0.427%
  there. The trimmed accuracy does not depend on it.
- The bandgap amplifiers' tail sinks have less than their saturation voltage at fast (review finding T9),
  and the adaptive-bias loop's gain can exceed one with the main loop held open (T12).
- Layout. Only bgr_core is drawn. Its resistors are serpentines of equal stripes rather than one unit
  stripe, to keep R2/R1 and the trim steps within 0.1%. Sign-off holds the bandgap's drift row to the
  layout of every leaf, so that row, met at 6.8 to 8.7 ppm/C, stays open until the other leaves are drawn.

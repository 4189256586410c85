cutrail_ldo datasheet
=====================

Description
-----------

cutrail_ldo is a 1.20 V low-dropout regulator for a quiet analog supply, with its own current-mode
bandgap, in IHP SG13G2. It runs from a 3.3 V I/O rail between 2.7 and 3.6 V and delivers 0 to 5 mA into
a 1 nF decoupling capacitor outside the IP. Five static trim pins set the bandgap's PTAT weight, so one
trim at 27 C sets both the output level and its drift. The regulator has no enable pin and no logic. It
starts by itself on any supply ramp and from the zero-current state at a steady supply.

Every device is a thick-oxide sg13_hv MOS, an npn13G2, an rppd resistor or a cap_cmim, so no device
inside sees less than the full I/O rail.

.. code-block:: text

    VDD ─┬──────────────┬──────────────────────┬────────────────────────┐
         │              │                      │                        │
     bgr_startup ──► bgr_core ◄── bgr_amp x2   │                   ldo_pass (hv PMOS)
      (kick)       stacks, mirrors,            │                        │
     TRIM[4:0] ──►   R1 trim, R2, R3 ── VREF ──┴─► ldo_ea ── gate ──────┤
                     (0.60 V)      └── IBIAS ───►  (folded cascode) ◄─ VFB (0.60 V)
                                                      Cc ◄──────────────┤
                                                               VOUT 1.20 V, 1 nF

The bandgap sums a PTAT current, 2·NF·VT·ln 8 over R1, and a CTAT current, two stacked Vbe over R2,
into R3 to make VREF = 0.600 V. Two amplifiers hold the loops, and a start-up detector kicks the core out
of its zero-current state. The error amplifier is a PMOS-input folded cascode whose bias rises with the
load through a replica of the pass device. It drives a 1.32 mm sg13_hv PMOS pass device into a divider
of gain two, and the loop is compensated by 10 pF from VOUT into the folded cascode.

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
     - Trim code, TRIM4 the most significant bit. Static levels from the chip's fuse or register bank.
       Code 16 (TRIM4 high) is the untrimmed default, and VOUT rises with the code.

Absolute maximum ratings
------------------------

The limits come from the kit's process specification (HV-NMOS, HV-PMOS, npn13G2 and MIM sections). The
IP runs up to the specification's 3.6 V, which is above the 3.3 V gate rating of the thick-oxide
devices, so the supply's highest operating value is also its absolute maximum.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Limit
     - Source
   * - VDD to VSS
     - 3.6 V
     - the highest supply simulated, see Known limits
   * - TRIM pins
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

QUIESCENT

Output noise
------------

NOISE

Trim
----

TRIM

.. include:: trim_table.rst

Behavioural model
-----------------

MODEL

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
     -
   * - Output noise density at no load and 5 mA.
     -

Known limits
------------

LIMITS

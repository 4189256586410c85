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

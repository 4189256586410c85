Error budget of VOUT
====================

The budget splits VOUT's mismatch error into its contributors, each with its sigma from the kit's mismatch
cards and the sizes in ``cells/``, and shows what the one-temperature trim at 27 C leaves of each at -40, 27
and 125 C. ``python3 -m cutrail.budget`` prints the table below, and ``mismatch_sigmas()`` in
``cutrail/budget.py`` gives the same sigmas, by name and in their own units, to the behavioural model.

Model
-----

The budget runs on a DC model of bgr_core, not on the transistors. Stack A and stack B are the kit's
npn13G2 on its VBIC card and temperature law, with the unit counts and levels read from the netlist. R1 is
solved as the network that the netlist draws, with each rppd from the kit's length and temperature law and
the switches at their on-resistance from an operating point. R2 and R3 follow the same rppd law. The PTAT
loop holds the tops of the stacks equal, the CTAT loop copies stack A onto R2, and both currents are summed
into R3. The mirrors, the amplifiers and the divider are ideal unless an error is put into them.

Each error enters the model where it acts in the circuit. An amplifier offset adds to the voltage that its
loop holds, a mirror error scales its copy, and a resistor error scales its resistor. The trim is applied as
production applies it. R1's conductance is scaled until VOUT at 27 C returns to its nominal value, and the
error left at another temperature is the row's trimmed figure. An error that is PTAT in form, such as the
stacks' area ratio or R1 itself, is then trimmed away. A constant one turns into about -0.35 of itself at
125 C. This is slightly more than the -0.327 of a pure (1 - T/300 K), because the card's NF rises by
0.015% per kelvin and the PTAT correction grows with it. A CTAT weight error leaves about 0.65 V times the
error over the range.

The mirrors' Vth mismatch follows each master's gm/Id over temperature, from operating points of the
schematic regulator at -40, 27 and 125 C. The M7:M6 copy also carries its degeneration resistors' mismatch,
weighted by gm·R/(1 + gm·R). The amplifier offsets are taken as constant over temperature. Each
amplifier's offset is the pair difference of Vth and current factor of its input pair, its load or folding
devices and its mirror, referred to the input through the devices' gm and drain current at tt.

We checked the model against the transistors with a scratch deck of the regulator at tt, extracted core
and code 16, with a 1 mV source in series with each amplifier's input, and with the code moved to 17 and 20.
Operating points at -40, 27 and 125 C give these figures.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Transistors
     - Model
     - Temperatures
   * - dVOUT over the PTAT amplifier's offset
     - -4.038 V/V
     - -4.035 V/V
     - the same within 0.02% at all three
   * - dVOUT over the CTAT amplifier's offset
     - 0.5747 V/V
     - 0.5747 V/V
     - the same within 0.04%
   * - dVOUT over the error amplifier's offset
     - 1.999 V/V
     - 2 V/V
     - the same within 0.07%
   * - Change from code 16 to 17 at -40 and 125 C, over its change at 27 C
     - 0.770, 1.344
     - 0.771, 1.340
     -

The amplifiers' offsets therefore act as constants over temperature, and the trim's correction has the
model's shape within 0.3%.

Against the transistors, the model gives VOUT 1.1936 V at code 16, 0.5% below the schematic regulator,
because it leaves out the amplifiers' systematic offsets and the mirrors' output conductance. Its
zero-drift R2/R1 is 6.65, against 6.53 from the transistor sweep that sized the core, so its nominal drift
is not the circuit's. The trimmed errors depend on the shapes of the contributors over temperature, which
the model does hold, and not on the nominal curvature.

Budget
------

Sigmas are one sigma in each contributor's own unit. The VOUT columns are one sigma as a share of VOUT,
untrimmed at 27 C and after the trim at each temperature. The last column is the sigma of a sample's change
from -40 to 125 C, which sets its drift.

.. list-table::
   :header-rows: 1
   :widths: 26 10 12 10 8 8 8 10

   * - Contributor
     - Sigma
     - dVOUT/dx
     - Untrimmed
     - -40 C
     - 27 C
     - 125 C
     - Change
   * - npn area, stack B over stack A
     - 10.6 %
     - 0.106 V
     - 1.043 %
     - 0
     - 0
     - 0
     - 0
   * - PTAT amplifier offset
     - 1.33 mV
     - -4.04 V/V
     - 0.451 %
     - 0.105 %
     - 0
     - 0.157 %
     - 0.262 %
   * - CTAT amplifier offset
     - 1.33 mV
     - 0.575 V/V
     - 0.064 %
     - 0.015 %
     - 0
     - 0.022 %
     - 0.037 %
   * - PTAT mirror M1:M2
     - 0.549 %
     - 0.243 V
     - 0.112 %
     - 0.025 %
     - 0
     - 0.040 %
     - 0.065 %
   * - PTAT copy M3:M2
     - 0.549 %
     - 0.412 V
     - 0.189 %
     - 0.042 %
     - 0
     - 0.067 %
     - 0.110 %
   * - CTAT copy M7:M6
     - 0.237 %
     - 0.782 V
     - 0.155 %
     - 0.060 %
     - 0
     - 0.087 %
     - 0.147 %
   * - R1 at code 16
     - 0.071 %
     - -0.442 V
     - 0.026 %
     - 0
     - 0
     - 0
     - 0
   * - R2
     - 0.068 %
     - -0.782 V
     - 0.044 %
     - 0.016 %
     - 0
     - 0.024 %
     - 0.039 %
   * - R3
     - 0.127 %
     - 1.194 V
     - 0.127 %
     - 0.029 %
     - 0
     - 0.044 %
     - 0.073 %
   * - Error amplifier offset, no load
     - 1.42 mV
     - 2 V/V
     - 0.238 %
     - 0.055 %
     - 0
     - 0.082 %
     - 0.137 %
   * - Error amplifier offset, 5 mA
     - 1.45 mV
     - 2 V/V
     - 0.244 %
     - 0.114 %
     - 0.111 %
     - 0.150 %
     - 0.137 %
   * - Divider
     - 0.121 %
     - 1.194 V
     - 0.121 %
     - 0.028 %
     - 0
     - 0.042 %
     - 0.070 %
   * - Trim quantisation
     - half a step
     -
     -
     - 0.087 %
     - 0.113 %
     - 0.152 %
     - 0.065 %
   * - **Total, no load**
     -
     -
     - **1.207 %**
     - **0.172 %**
     - **0.113 %**
     - **0.271 %**
     - **0.378 %**
   * - **Total, 5 mA**
     -
     -
     - **1.208 %**
     - **0.199 %**
     - **0.158 %**
     - **0.298 %**
     - **0.378 %**

The totals are root-sum-squares. The no-load total holds the error amplifier's no-load row and the 5 mA
total its 5 mA row, since the two are the same devices at two bias points. The area row counts stack A's
own Vbe shift through R2 beside the ratio, because both come from the same draw, so its VOUT share is 10%
more than its sensitivity times its sigma. The trim is made at no load, so the error amplifier's 5 mA row
keeps at 27 C what its offset changes between the loads, 0.66 mV at VFB.

The area ratio is the largest error before the trim and is trimmed away. After the trim the PTAT amplifier's
offset leads. bgr_amp's input pair of 100 um² gives 0.99 mV for the pair difference, and its PMOS load adds
0.84 mV, so the offset is 1.33 mV, not the plan's 1 mV. The table below sets the budget at three sigma
and 125 C beside the plan's allowances.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Source
     - Plan
     - Budget
   * - CTAT weight, M7:M6 and R2
     - 0.35 %
     - 0.27 %
   * - PTAT amplifier offset and M1:M2
     - 0.33 %
     - 0.49 %
   * - Error amplifier offset, no load
     - 0.13 %
     - 0.25 %
   * - Error amplifier offset change from no load to 5 mA
     - within the load's 0.25 %
     - 0.33 % at 27 C

Three lines exceed their allowance. Taken together the budget still puts the trimmed error at 0.9% at three
sigma at its worst point (125 C, 5 mA), inside the specification's 2.5% with the nominal curvature of 0.15%
added.

Comparison with the mismatch runs
---------------------------------

The transistor runs are the trim bench with 30 and with 300 mismatch samples at tt, on the extracted core
with the other cells as schematics (``signoff sim signoff/ldo.toml trim --corner tt --samples N``), on
the circuit with the gigaohm reference filter. ``python3 -m cutrail.samples`` reads their run folders.
The trimmed figures are the sample sigma of VOUT at 3.3 V. The budget's shares are of its own 1.1936 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Budget
     - 30 samples
     - 300 samples
   * - Untrimmed sigma at code 16
     - 14.4 mV
     - 15.1 mV
     - 15.9 mV
   * - Trimmed sigma at -40, 27 and 125 C, no load
     - 2.05, 1.35, 3.23 mV
     - 1.74, 1.49, 4.14 mV
     - 2.08, 1.32, 3.45 mV
   * - Trimmed sigma at -40, 27 and 125 C, 5 mA
     - 2.38, 1.89, 3.56 mV
     - 2.08, 1.65, 4.02 mV
     - 2.46, 1.94, 3.79 mV
   * - Sigma of the load shift at 27 C
     - 1.32 mV
     - 1.01 mV
     - 1.32 mV
   * - Sigma of the change from -40 to 125 C
     - 4.51 mV, 23 ppm/C
     - 5.16 mV
     - 4.85 mV
   * - output_high, mean + 3 sigma
     -
     - 1.2075 V
     - 1.2079 V
   * - output_low, mean - 3 sigma
     -
     - 1.1883 V
     - 1.1890 V
   * - Samples above 60 ppm/C of VOUT drift
     -
     - none, largest 52.3 ppm/C
     - 7 of 300, largest 72.7 ppm/C

The 300 samples agree with the budget within 10% on every sigma. The untrimmed sigma is 10% above it,
and the trimmed sigmas at 125 C, where the constant errors return, are 7% above it. Thirty samples
allow about 13% on a sigma, and their 125 C figures lie 28% and 13% above the budget, about two and one
standard errors. A sample's change over the range has a sigma of 23 ppm/C in the budget, so a drift
above 60 ppm/C is a sample beyond about 2.5 sigma, one in a hundred, and the 300 samples hold 7.

In the 300-sample run the step table predicted VOUT at its candidate code within 0.19% (0.036% rms), and the
candidate was kept in 284 of 301 runs, the nominal run included. A neighbour was kept in the others.

Step table
----------

VOUT at each code over VOUT at code 16 comes from the same model at 27 C, with R1's conductance at the code
and stack A's Vbe following the PTAT current into R2. ``cutrail/trim_table.py`` holds the table, and
``python3 -m cutrail.budget --table`` writes it. The codes bench agrees with it as follows (``signoff sim
signoff/ldo.toml codes --corner X``, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Largest difference of VOUT/VOUT(16) from the table
     - 0.004 % (code 30)
     - 0.028 % (code 0)
     - 0.022 % (code 0)
   * - trim_span from the bench
     - 12.162 %
     - 12.165 %
     - 12.158 %
   * - trim_step from the bench
     - 0.3975 %
     - 0.3975 %
     - 0.3975 %

The table gives a span of 12.155% and steps of 0.388 to 0.397% at a VOUT of 1.200 V at code 16. At slow and
fast the corner's rppd and bipolar cards move the PTAT share a little, which tilts the ratios by up to
0.028%, a fourteenth of a step. The model run with those cards follows the bench within 0.005% at both
corners, so the tilt is the cards' and not an error of the table. The trim's check of the two neighbours
takes it up.

The mismatch of R1's rppd moves each step by 0.9% of itself at one sigma on average, and by 3.1% at the
carry from code 15 to 16, where every branch changes. At three sigma that carry's step reaches 0.427% of
1.200 V in some parts, above the trim_step row's 0.4%, which the row judges on nominal devices only. The
budget's quantisation row uses the mean step and does not change by it.

With this table the trim bench gives the figures below (``signoff sim signoff/ldo.toml trim --corner X``,
extracted core, the nominal run and 30 samples at each corner). At every corner and in every sample the
table's first candidate is the one that the uniform 0.39% table before it gave, so each run chose the same
codes and printed the same figures as before.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Code of the nominal run
     - 16
     - 15
     - 17
   * - function_corners
     - 0.1451 %
     - 0.1421 %
     - 0.0889 %
   * - drift
     - 7.95 ppm/C
     - 10.19 ppm/C
     - 9.04 ppm/C
   * - output_high, 3 sigma of 30 samples
     - 1.2097 V
     - 1.2069 V
     - 1.2071 V
   * - output_low, 3 sigma of 30 samples
     - 1.1887 V
     - 1.1892 V
     - 1.1879 V
   * - output_untrimmed, 3 sigma band
     - 1.1502 to 1.2456 V
     - 1.1564 to 1.2517 V
     - 1.1463 to 1.2419 V
   * - Runs that kept the table's candidate
     - 30 of 31
     - 30 of 31
     - 30 of 31

Behavioural model
=================

model/cutrail_ldo.va is a Verilog-A model of the whole regulator with the IP's ports (VDD, VSS, VOUT,
TRIM0 to TRIM4). It is continuous in time, compiles with OpenVAF, and runs in ngspice's .op, .dc (also
over temperature) and .tran. The model bench fits it at each corner from simulations of the blocks alone
and holds it against the transistor regulator on VOUT from -40 to 125 C. The records that are too long
for CI, every code at every temperature and the trimmed accuracy over 10,000 mismatch samples, use it.

Equations
---------

The bandgap follows the transistor core term by term. With VT = kT/q and dT = T - 27 C, each level of
stack A follows the VBIC law of the kit's npn13G2 card, in which NF moves with temperature and IS(T) takes
the nominal NF::

    NF(T) = NF (1 + TNF dT)
    IS(T) = IS ((T/TNOM)^XIS exp(-EA (1 - T/TNOM) / VT))^(1/NF)
    V(A)  = 2 NF(T) VT ln(I_A / IS(T))

The PTAT amplifier holds node b at node a plus its offset, so R1 sees the difference of the two stacks::

    V_PTAT = NF_P (1 + TNF_P dT) VT (2 ln(8 (1 + ptat_mirror_error)) + ln(1 + area_error)) + V_OS,P(T) + R_S I_PTAT
    I_PTAT = V_PTAT G1(code, T),   I_A = I_PTAT (1 + ptat_mirror_error)

NF_P is the PTAT voltage's own emission coefficient and R_S the difference of the two stacks' series
resistance. G1 is the R1 network's conductance at 27 C, a base value plus one conductance for each trim
bit, divided by the network's temperature law. The trim pins are read as logistic levels against VDD/2 with
a width of 50 mV, so the code is a smooth function of the pins.

The CTAT amplifier copies node a onto R2, and both currents are mirrored into R3 beside the junction
leakage of the summing node::

    I_CTAT = (V(A) + V_OS,C(T)) / R2(T)
    VREF   = R3(T) (k3 I_PTAT + k7 I_CTAT + I_LEAK (T/TNOM)^3 exp(-1.12 (1 - T/TNOM) / VT))

Every resistor has the form R (1 + tc1 dT + tc2 dT²). Each amplifier offset is a cubic in dT, and it
moves with the supply by ΔVDD over the amplifier's gain, because the mirror gates follow VDD.

The regulator is an error amplifier that drives a pass device into the divider and whatever loads VOUT.
VOUT is a node of its own, so a resistor, a current sink or a capacitor on it works as on the transistors.
The amplifier's output is a current into the gate::

    e = V(VOUT) β - VREF - V_OS,EA(T, load) - (V(gate) - V_G0) / A
    I_gate = gm 80 mV tanh(e / 80 mV) + C_C dV(VOUT)/dt

The gate capacitance sits between the gate and VDD, as XCG and the pass device's Cgs do, and the gate
stops smoothly at both rails. The offset at each temperature is a quadratic in dT at no load and at 5 mA,
interpolated linearly in the load current. The pass device is a PMOS in the EKV form with a smooth
drain factor::

    I_PASS = k (T/TNOM)^(-m) [2 n VT ln(1 + exp((V_SG - V_TH(T)) / (2 n VT)))]² (1 + λ V_SD) tanh(V_SD / 0.15 V)

The divider draws V(VOUT) G_DIV(T) and feeds β V(VOUT) to the amplifier.

Parameters and their block runs
-------------------------------

The bench cutrail/model.py runs four decks at the corner, all at 3.3 V, and fits every parameter from one
of them. The whole regulator's VOUT never enters the fit.

The bandgap run simulates bgr with its real neighbours, the error amplifier's IBIAS diode behind a meter,
at every code at 27 C and from -40 to 125 C at codes 8 and 24. It reads the currents of R1's branches, R2
and R3 from the rppd devices themselves, found in the extracted netlist by their nets, and the voltages of
nodes a, b, c, the summing node, the PTAT node and the mirror gates. Each bgr_amp then runs alone with
sources at the node values of that run, at seven temperatures. The pass device runs alone with VOUT held at
1.2 V and its replica feeding a copy of the sense diode, and ldo_ea runs alone with its IBIAS and ISENSE
fed as the bandgap and the replica feed them at no load and at 5 mA.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Parameter
     - Meaning
     - Fitted from
   * - nf, tnf, is, ea, xis
     - stacked Vbe law of stack A
     - V(A) against I(R1) at both codes over temperature, a search over TNF and linear least squares
   * - ptat_nf, ptat_tnf, ptat_resistance
     - PTAT voltage across R1
     - V(PTAT) less the PTAT amplifier's offset, at both codes over temperature
   * - ptat_bias, ptat_bias_tc1 to tc3, ptat_gain
     - PTAT amplifier's offset and gain
     - bgr_amp alone, input at which the output sits at V(GP) of the core
   * - ctat_bias, ctat_bias_tc1 to tc3, ctat_gain
     - CTAT amplifier's offset and gain
     - bgr_amp alone, input at which the output sits at V(GC) of the core
   * - r1_base, r1_bit0 to r1_bit4
     - R1 network's conductance at 27 C
     - I(R1)/V(PTAT) at every code at 27 C
   * - r1_tc1, r1_tc2
     - R1 network's temperature law
     - V(PTAT)/I(R1) at both codes, each against its value at 27 C
   * - r2, r2_tc1, r2_tc2
     - R2
     - V(C)/I(R2), so the CTAT amplifier's offset stays outside it
   * - r3, r3_tc1, r3_tc2
     - R3
     - V(SUMMED)/I(R3)
   * - ptat_copy, ctat_copy, summed_leakage
     - M3:M2 and M7:M6, and the junction leakage into R3
     - I(R3) against I(R1), I(R2) and the junction law
   * - divider_ratio, divider_conductance, divider_tc1, divider_tc2
     - feedback divider
     - ldo_pass alone with the pass device off, VOUT swept around 1.2 V
   * - pass_k, pass_vth, pass_vth_tc, pass_n, pass_mobility
     - pass device against its gate
     - ldo_pass alone, gate swept at each temperature, currents from 20 uA to 10 mA
   * - pass_lambda
     - pass device's output conductance
     - ldo_pass alone at 27 C, VOUT swept from 1.0 to 1.4 V
   * - ea_offset0, ea_offset5 and their tc1, tc2
     - error amplifier's offset at no load and 5 mA
     - ldo_ea alone, VFB at which the output sits at the gate voltage of that load
   * - ea_gain, ea_gm, ea_gate
     - error amplifier's gain, transconductance and the gate voltage at which its offset holds
     - ldo_ea alone at 27 C and no load, output open and output held

Each offset of ldo_ea is measured at its own load's gate voltage and stored at ea_gate, so the model gives
back the measured offset at both loads whatever its gain. The compensation capacitor (10.1 pF), the gate
capacitance (6 pF), the output current limit and the pass device's drain scale are design values, which set
the model's poles and its dropout but no DC point of the comparison.

The mismatch parameters all default to 0 and are set only by the yield run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Meaning
   * - area_error
     - relative error of stack B's area over stack A's, summed over both levels
   * - ptat_offset, ctat_offset
     - input offsets of the two bgr_amp instances, in V
   * - ptat_mirror_error, ptat_copy_error, ctat_copy_error
     - relative errors of M1:M2, M3:M2 and M7:M6
   * - r1_error, r2_error, r3_error
     - relative errors of R1, R2 and R3
   * - ea_offset_0ma, ea_offset_5ma
     - error amplifier's offset at no load and at 5 mA, in V, interpolated in load
   * - divider_error
     - relative error of the divider's ratio

Comparison with the transistors
-------------------------------

At each corner the bench trims the transistor regulator as production does, at 27 C, 3.3 V and no load
with the step table, and sweeps it from -40 to 125 C at 3.3 V at 0 and 5 mA. The model runs at the same
code over the same points, and ``vout_err_mv`` is the largest difference of VOUT. The model also trims
itself by the same procedure, and ``vref_drift_ppm`` is its reference drift by the box method at that code.
Every point of both passes the operating-point check.

The figures below are the model against the extracted core, from ``signoff sim signoff/ldo.toml model
--corner X``. One run takes about 40 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - vout_err_mv, largest VOUT difference
     - 0.450 mV
     - 0.539 mV
     - 0.428 mV
   * - vref_err_mv, largest VREF difference at no load
     - 0.222 mV
     - 0.265 mV
     - 0.201 mV
   * - production code of the transistors and of the model
     - 16 and 16
     - 15 and 15
     - 17 and 17
   * - vref_drift_ppm, the model's drift after its own trim
     - 7.22 ppm/C
     - 6.87 ppm/C
     - 8.11 ppm/C
   * - R2/R1 at code 16
     - 6.533
     - 6.534
     - 6.533

Half of each VOUT difference is already in VREF. Before the reference filter got its replica diode, the
differences were below 0.08 mV at every corner and the copy fit left 2 ppm. The replica's current now
leaves and re-enters the summing node through two matched sources whose small remainder has a
temperature law of its own, which the model has no term for, and the copy fit leaves 150 to 230 ppm
(``fit_copy_ppm``). The fit's other residuals are printed with the figures (``fit_*``), among them 12 uV
for the Vbe law and 21 uV for the PTAT voltage at tt.

At tt the fit gives NF = 1.0264, TNF = 1.6e-4, EA = 1.059 eV and XIS = 2.36 for the stack, against the
card's 1.018, 1.5e-4, 1.056 eV and 2.3. The PTAT voltage's own coefficient is 1.0231 with 40 Ohm of series
resistance. The amplifiers' offsets are 9.0 uV (PTAT) and 8.4 uV (CTAT), and the error amplifier's are
13 uV at no load and 58 uV at 5 mA, with a gain of 70 dB.

The planted fault r2_slip makes R2 3.2% long. In the CI run's fault check the model then trims itself to
codes 21, 20 and 22 and drifts 104.0, 105.7 and 108.5 ppm/C at tt, slow and fast, so the row model_drift
fails at every corner, while the model still meets the transistors within 0.39 mV.

Yield run
---------

``make yield`` fits the model at tt (``signoff sim signoff/ldo.toml model --corner tt`` into
build/yield/fit) and runs ``python3 -m cutrail.model_yield`` on the fitted parameters. It prints VOUT at
every code against temperature at 3.3 V and no load, and then draws 10,000 samples of the mismatch
parameters with seed 1 from the sigmas of cutrail.budget.mismatch_sigmas(). The error amplifier's two
offsets come from one draw per device pair of the budget, so the no-load trim removes what they share.
Each sample is trimmed at 27 C and 3.3 V with the step table and swept from -40 to 125 C at 0 and 5 mA.
The run prints the mean, sigma and mean ± 3 sigma of each sample's highest and lowest VOUT, the worst
sample with its code, and how many samples leave the specification's ±2.5% or end at code 0 or 31.
Every sample is one model instance, so the run is 13 ngspice processes. Its output is also written to
build/yield/yield.txt.

The last run, on the commit that the datasheet names, took about 7 minutes on four cores. It is set
beside the trim bench's 300 samples at tt on the extracted core (``signoff sim signoff/ldo.toml trim
--corner tt --samples 300``), which sweeps 2.7 to 3.6 V as well.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Model, 10,000 samples
     - Transistors, 300 samples
   * - highest VOUT, mean and sigma
     - 1.2012 V, 1.86 mV
     - 1.2016 V, 2.09 mV
   * - highest VOUT, mean + 3 sigma (output_high)
     - 1.2068 V
     - 1.2079 V
   * - lowest VOUT, mean and sigma
     - 1.1964 V, 2.17 mV
     - 1.1961 V, 2.38 mV
   * - lowest VOUT, mean - 3 sigma (output_low)
     - 1.1899 V
     - 1.1890 V
   * - worst sample's error from 1.20 V
     - 1.23 %
     - 0.98 %
   * - samples outside ±2.5 %
     - none
     - none
   * - samples trimmed to code 0 or 31
     - 1
     - none

The model's sigmas are 9 to 11% smaller than the transistors', which also carry the supply's range
and the mismatch of every device that the budget leaves out.

// cutrail_ldo behavioural model
//
// The bandgap follows the same equations as the transistor core, with every constant fitted from
// block runs at one corner by cutrail/model.py. The regulator is an error amplifier with finite gain
// and offset that drives a pass device into the divider and whatever loads VOUT, so VOUT is a real
// node. The mismatch parameters default to 0 and are set only by the yield run.

`include "constants.vams"
`include "disciplines.vams"

// ln(1 + exp(x)) without overflow
`define softplus(x) ((x) > 0 ? (x) + ln(1 + exp(-(x))) : ln(1 + exp(x)))

module cutrail_ldo(VDD, VSS, VOUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4);
    inout VDD, VSS, VOUT;
    input TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
    electrical VDD, VSS, VOUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
    electrical gate;

    // stacked npn13G2 law
    parameter real tnom = 27.0;
    parameter real nf = 1.018 from (0:inf);
    parameter real tnf = 0.0;
    parameter real is = 9.6e-17 from (0:inf);
    parameter real ea = 1.056;
    parameter real xis = 2.3;
    parameter real area_ratio = 8 from (0:inf);

    // PTAT voltage across R1, with its own emission coefficient and the stacks' series resistance
    parameter real ptat_nf = 1.018 from (0:inf);
    parameter real ptat_tnf = 0.0;
    parameter real ptat_resistance = 0.0;

    // loop amplifiers of the core
    parameter real ptat_bias = 0.0;
    parameter real ptat_bias_tc1 = 0.0;
    parameter real ptat_bias_tc2 = 0.0;
    parameter real ptat_bias_tc3 = 0.0;
    parameter real ctat_bias = 0.0;
    parameter real ctat_bias_tc1 = 0.0;
    parameter real ctat_bias_tc2 = 0.0;
    parameter real ctat_bias_tc3 = 0.0;
    parameter real ptat_gain = 1e4;
    parameter real ctat_gain = 1e4;
    parameter real fit_supply = 3.3;

    // R1 network as conductances, and R2, R3
    parameter real r1_base = 2.25e-5 from (0:inf);
    parameter real r1_bit0 = 3.8e-7;
    parameter real r1_bit1 = 7.6e-7;
    parameter real r1_bit2 = 1.5e-6;
    parameter real r1_bit3 = 3.0e-6;
    parameter real r1_bit4 = 6.1e-6;
    parameter real r1_tc1 = 0.0;
    parameter real r1_tc2 = 0.0;
    parameter real r2 = 1.79e5 from (0:inf);
    parameter real r2_tc1 = 0.0;
    parameter real r2_tc2 = 0.0;
    parameter real r3 = 6.0e4 from (0:inf);
    parameter real r3_tc1 = 0.0;
    parameter real r3_tc2 = 0.0;

    // mirror copies into R3, and the junction leakage into the summing node at 27 C
    parameter real ptat_copy = 1.0;
    parameter real ctat_copy = 1.0;
    parameter real summed_leakage = 0.0;

    // error amplifier, offsets as polynomials in temperature at no load and 5 mA
    parameter real ea_offset0 = 0.0;
    parameter real ea_offset0_tc1 = 0.0;
    parameter real ea_offset0_tc2 = 0.0;
    parameter real ea_offset5 = 0.0;
    parameter real ea_offset5_tc1 = 0.0;
    parameter real ea_offset5_tc2 = 0.0;
    parameter real ea_gain = 3000 from (0:inf);
    parameter real ea_gm = 2e-5 from (0:inf);
    parameter real ea_gate = 2.0;
    parameter real full_load = 5e-3 from (0:inf);
    parameter real rail_width = 0.05 from (0:inf);

    // input voltage at which the error amplifier's output current levels off, a weak-inversion pair's
    parameter real ea_swing = 0.08 from (0:inf);

    // pass device and divider
    parameter real pass_k = 0.05 from (0:inf);
    parameter real pass_vth = 0.7;
    parameter real pass_vth_tc = -1e-3;
    parameter real pass_n = 1.3 from (0:inf);
    parameter real pass_mobility = 1.5;
    parameter real pass_lambda = 0.02;
    parameter real pass_vsat = 0.15 from (0:inf);
    parameter real divider_ratio = 0.5 from (0:1);
    parameter real divider_conductance = 4.2e-5 from (0:inf);
    parameter real divider_tc1 = 0.0;
    parameter real divider_tc2 = 0.0;

    // loop capacitors at their design values, the gate's to VDD like XCG and the pass device's Cgs
    parameter real compensation = 10.1e-12 from [0:inf);
    parameter real gate_capacitance = 6e-12 from [0:inf);

    // trim pins
    parameter real pin_width = 0.05 from (0:inf);

    // mismatch, each instance its own, all set by the yield run
    (* type = "instance" *) parameter real area_error = 0.0;
    (* type = "instance" *) parameter real ptat_offset = 0.0;
    (* type = "instance" *) parameter real ctat_offset = 0.0;
    (* type = "instance" *) parameter real ptat_mirror_error = 0.0;
    (* type = "instance" *) parameter real ptat_copy_error = 0.0;
    (* type = "instance" *) parameter real ctat_copy_error = 0.0;
    (* type = "instance" *) parameter real r1_error = 0.0;
    (* type = "instance" *) parameter real r2_error = 0.0;
    (* type = "instance" *) parameter real r3_error = 0.0;
    (* type = "instance" *) parameter real ea_offset_0ma = 0.0;
    (* type = "instance" *) parameter real ea_offset_5ma = 0.0;
    (* type = "instance" *) parameter real divider_error = 0.0;

    (* desc = "reference voltage", units = "V" *) real vref;
    (* desc = "PTAT voltage across R1", units = "V" *) real vptat;
    (* desc = "stacked Vbe of stack A", units = "V" *) real va;
    (* desc = "pass device current", units = "A" *) real ipass;

    real temperature, vt, dt, supply, half;
    real bit0, bit1, bit2, bit3, bit4, g1, iptat, ia, saturation, nft;
    real vc, ictat, isum, r2t, r3t, ratio, leakage;
    real load, offset0, offset5, offset, vfb, error;
    real vsg, vsd, overdrive, scale, drive, gdiv;

    analog begin
        temperature = $temperature;
        // the CODATA 2018 constants, which the fit uses, where constants.vams has older ones
        vt = 1.380649e-23 * temperature / 1.602176634e-19;
        dt = temperature - (tnom + `P_CELSIUS0);
        ratio = temperature / (tnom + `P_CELSIUS0);
        supply = V(VDD, VSS);
        half = supply / 2;

        // trim pins as levels against VDD/2
        bit0 = 1 / (1 + exp(-(V(TRIM0, VSS) - half) / pin_width));
        bit1 = 1 / (1 + exp(-(V(TRIM1, VSS) - half) / pin_width));
        bit2 = 1 / (1 + exp(-(V(TRIM2, VSS) - half) / pin_width));
        bit3 = 1 / (1 + exp(-(V(TRIM3, VSS) - half) / pin_width));
        bit4 = 1 / (1 + exp(-(V(TRIM4, VSS) - half) / pin_width));
        g1 = (r1_base + bit0 * r1_bit0 + bit1 * r1_bit1 + bit2 * r1_bit2 + bit3 * r1_bit3 + bit4 * r1_bit4)
             / ((1 + r1_tc1 * dt + r1_tc2 * dt * dt) * (1 + r1_error));

        // PTAT current
        // The PTAT amplifier holds node b at node a plus its offset, which moves with VDD over the
        // amplifier's gain because its output follows VDD. The stacks' series resistance adds a drop in
        // proportion to the current that R1 sets. The current ratio acts at both levels of the stacks,
        // while area_error is already the sum of the two levels' area errors and counts once.
        vptat = (ptat_nf * (1 + ptat_tnf * dt) * vt * (2 * ln(area_ratio * (1 + ptat_mirror_error)) + ln(1 + area_error))
                + ptat_bias + ptat_bias_tc1 * dt + ptat_bias_tc2 * dt * dt + ptat_bias_tc3 * dt * dt * dt + ptat_offset
                + (supply - fit_supply) / ptat_gain) / (1 - ptat_resistance * g1);
        iptat = vptat * g1;

        // stack A at the M1 copy
        // As in the kit's VBIC card, NF moves with temperature but IS(T) takes the nominal NF.
        ia = iptat * (1 + ptat_mirror_error);
        nft = nf * (1 + tnf * dt);
        saturation = is * pow(pow(ratio, xis) * exp(-ea * (1 - ratio) / vt), 1 / nf);
        va = 2 * nft * vt * ln(max(ia, 1e-15) / saturation);

        // CTAT current
        vc = va + ctat_bias + ctat_bias_tc1 * dt + ctat_bias_tc2 * dt * dt + ctat_bias_tc3 * dt * dt * dt + ctat_offset
             + (supply - fit_supply) / ctat_gain;
        r2t = r2 * (1 + r2_tc1 * dt + r2_tc2 * dt * dt) * (1 + r2_error);
        ictat = vc / r2t;

        // sum into R3
        r3t = r3 * (1 + r3_tc1 * dt + r3_tc2 * dt * dt) * (1 + r3_error);
        // The leakage follows a silicon junction's saturation current, EG 1.12 eV and XTI 3.
        leakage = summed_leakage * pow(ratio, 3) * exp(-1.12 * (1 - ratio) / vt);
        isum = ptat_copy * (1 + ptat_copy_error) * iptat + ctat_copy * (1 + ctat_copy_error) * ictat + leakage;
        vref = isum * r3t;

        // pass device
        vsg = V(VDD, gate);
        vsd = V(VDD, VOUT);
        overdrive = vsg - (pass_vth + pass_vth_tc * dt);
        scale = 2 * pass_n * vt;
        drive = scale * `softplus(overdrive / scale);
        ipass = pass_k * pow(ratio, -pass_mobility) * drive * drive
                * (1 + pass_lambda * vsd) * tanh(vsd / pass_vsat);

        // divider
        gdiv = divider_conductance / (1 + divider_tc1 * dt + divider_tc2 * dt * dt);
        vfb = V(VOUT, VSS) * divider_ratio * (1 + divider_error);

        // amplifier offset, interpolated in load
        load = (ipass - V(VOUT, VSS) * gdiv) / full_load;
        offset0 = ea_offset0 + ea_offset0_tc1 * dt + ea_offset0_tc2 * dt * dt + ea_offset_0ma;
        offset5 = ea_offset5 + ea_offset5_tc1 * dt + ea_offset5_tc2 * dt * dt + ea_offset_5ma;
        offset = offset0 + (offset5 - offset0) * load;

        // error amplifier
        // Its output current charges the gate up to the amplifier's slew limit, and the compensation
        // capacitor from VOUT feeds the gate through the folded cascode, as in the transistors. The
        // offset holds at the gate voltage ea_gate, and the gate stops smoothly at the rails.
        error = vfb - vref - offset - (V(gate, VSS) - ea_gate) / ea_gain;
        I(gate, VSS) <+ -ea_gm * ea_swing * tanh(error / ea_swing);
        I(VDD, gate) <+ ddt(gate_capacitance * V(VDD, gate));
        I(gate, VSS) <+ -ddt(compensation * V(VOUT, VSS));
        I(gate, VSS) <+ ea_gm * rail_width * (`softplus((V(gate, VSS) - supply) / rail_width) - `softplus(-V(gate, VSS) / rail_width));

        // output
        I(VDD, VOUT) <+ ipass;
        I(VOUT, VSS) <+ V(VOUT, VSS) * gdiv;
    end
endmodule

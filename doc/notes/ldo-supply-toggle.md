# Pass gate lagged the supply's edges

With VDD toggling between 3.3 and 3.0 V at 1 MHz with 1 ns edges and 5 mA, VOUT dipped by 21 mV on
every falling edge at fast and rose as much on every rising edge, with the new amplifier of the note
"Error amplifier offset moved with load" and before the change below. The toggle bench showed the pass
gate following the first 93% of each 0.3 V edge within 2 ns, so the pass device's Vsg was 20 mV short
for the 50 to 100 ns that the loop needs to answer, and at 25 mS that is 0.5 mA too little current.
The gate couples to VDD through XCG and the pass device's Cgs, about 6 pF, and to VOUT and VSS through
the pass device's Cgd, the cascode's drain and the wire, which we estimate at 0.45 pF. The amplifier's output is a
current source and cannot supply the missing charge within the edge.

Tripling XCG to 18 pF brought the gate within 2.3% of the edge and the dip to 15 mV, but it lowered the
gate node's pole, and the margins at no load fell to 41 deg at VFB and 40 deg at the pass gate (loop,
fast, schematic). We kept XCG and added XFF, 0.73 pF from VDD to FOLDN. On a falling edge it draws
charge out of FOLDN, which the cascode XMCN takes from the pass gate. The charge it moves is XFF times
the edge, the same as the gate's capacitance to VOUT and VSS needs, so the gate follows the whole edge.
XFF sits on a node that is already held by Cc and the cascode, so the loop barely notices it: the
margins moved by at most 1.5 deg.

We swept XFF on the 1 MHz toggle at 5 mA at each corner. The value depends on the gate's capacitance
to VOUT and VSS, so it must be checked again against the drawn layout's extracted loads.

| XFF | Largest VOUT deviation from its settled value, fast | tt | slow |
|---|---|---|---|
| none | 20.8 mV | | |
| 0.38 pF | 12.3 mV | 11.5 mV | 11.2 mV |
| 0.54 pF | 9.1 mV | 8.2 mV | 8.0 mV |
| 0.73 pF | 5.7 mV | 5.5 mV | 5.8 mV |
| 1.0 pF | 6.7 mV | 8.4 mV | 10.2 mV |
| 1.35 pF | 13.0 mV | 15.5 mV | 17.6 mV |

The whole toggle bench and the supply step then read as below (signoff sim, toggle and supply,
schematic). The deviation is measured from 1.20 V, so it includes each corner's untrimmed VOUT. The
mean shift comes from the 10 MHz toggle, where VREF's own mean moves by 0.7 to 6.8 mV.

| Corner | toggle deviation | toggle mean shift | supply step excursion, 0 mA | 5 mA |
|---|---|---|---|---|
| tt | 0.92% (11.1 mV) | -7.4 mV | 15.0 mV | 27.0 mV |
| slow | 1.15% (13.8 mV) | -13.7 mV | 15.1 mV | 29.3 mV |
| fast | 1.01% (12.2 mV) | -1.5 mV | 14.3 mV | 27.9 mV |

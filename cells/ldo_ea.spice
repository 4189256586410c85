* ldo_ea: PMOS-input folded-cascode error amplifier
*
* Cc runs from VOUT (through CC) into the output-side folding node FOLDN, so the
* pass gate stays referred to VDD. The tail, the folding sinks and the PMOS cascode
* bias each add a copy of the sense current ISENSE to their IBIAS share, which
* keeps the input gm and the cascode gm in step with the pass device's gm. The
* sinks run at low gm/Id on a large area, so their mismatch referred through the
* weak-inversion input pair stays small at every load.

* ENABLE, from the power-down buffers in bgr_support, turns on a strong pull-up of the pass gate in
* power-down, where the amplifier has lost its bias. XMPU gives only tens of nanoamps, so that the
* running amplifier overrides it.
.subckt ldo_ea VDD VSS INP INN OUT CC IBIAS ISENSE ENABLE

* reference diodes
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=8u l=10u ng=4      ; 4 uA PTAT, 1 uA per 2 um at the kit's longest L
XMNS ISENSE ISENSE VSS VSS sg13_hv_nmos w=20u l=5u ng=4    ; reference for the sense mirrors, gm/Id near 6 at 19 uA

* The sense copy is low-passed near 270 kHz before it reaches the mirrors. Unfiltered,
* the common-mode sink current it adds splits between the cascode and Cc at FOLDN and
* does not cancel at OUT, which left the gate-side loop with no margin at 5 mA.
XRFILT ISENSE VBS VSS rppd w=0.5u l=97u b=5                ; 300 kOhm of narrow rppd, so 2 pF sets the pole
XCFILT VBS VSS cap_cmim w=36.5u l=36.5u                    ; pole near 270 kHz, a decade under the full-load crossover

* tail bias
XMNT VBP IBIAS VSS VSS sg13_hv_nmos w=4u l=10u ng=2        ; 2 uA IBIAS share, for the pair's no-load gm, crossover near 250 kHz
XMNTA VBP VBS VSS VSS sg13_hv_nmos w=40u l=5u ng=8         ; 2x sense, tail 40 uA at 5 mA for a 2.2 MHz crossover
XMPB VBP VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=5          ; diode for the tail XMPT, 4 um fingers
XMPT TAIL VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=5         ; 1:1 with XMPB

* input pair
XMIP FOLDP INP TAIL TAIL sg13_hv_pmos w=80u l=0.5u ng=8     ; weak inversion up to 20 uA, small Cgs onto the filtered VREF
XMIN FOLDN INN TAIL TAIL sg13_hv_pmos w=80u l=0.5u ng=8     ; matched to XMIP

* folding sinks
XMSP FOLDP IBIAS VSS VSS sg13_hv_nmos w=5u l=10u ng=1      ; 2.5 uA at low gm/Id, so its mismatch is small against the tail
XMSN FOLDN IBIAS VSS VSS sg13_hv_nmos w=5u l=10u ng=1      ; matched to XMSP
XMSAP FOLDP VBS VSS VSS sg13_hv_nmos w=70u l=5u ng=14      ; 3.5x sense, 1.5x stays in the cascode with the pair steered
XMSAN FOLDN VBS VSS VSS sg13_hv_nmos w=70u l=5u ng=14      ; matched to XMSAP

* NMOS cascodes
XMCP MIRROR VBNC FOLDP VSS sg13_hv_nmos w=100u l=0.6u ng=10 ; shortest rated L for gm, FOLDN pole near 15 MHz at 5 mA
XMCN OUT VBNC FOLDN VSS sg13_hv_nmos w=100u l=0.6u ng=10   ; matched to XMCP

* PMOS cascode mirror
XMMP TOPP MIRROR VDD VDD sg13_hv_pmos w=160u l=2u ng=16    ; large area for matching, wide for low Vdsat at 50 uA
XMMN TOPN MIRROR VDD VDD sg13_hv_pmos w=160u l=2u ng=16    ; matched to XMMP
XMQP MIRROR VBPC TOPP VDD sg13_hv_pmos w=60u l=0.5u ng=6   ; wide at short L for low Vdsat at 50 uA
XMQN OUT VBPC TOPN VDD sg13_hv_pmos w=60u l=0.5u ng=6      ; matched to XMQP, keeps 0.16 V or more at fast

* cascode bias
XMNF VBF IBIAS VSS VSS sg13_hv_nmos w=2u l=10u ng=1        ; 1 uA IBIAS share for the fixed PMOS bias
XMPF VBF VBF VDD VDD sg13_hv_pmos w=5u l=2u ng=1           ; diode for XMPNC and XMPR
XMPNC VBNCDIODE VBF VDD VDD sg13_hv_pmos w=5u l=2u ng=1     ; 1 uA at every load
XMBNC VBNCDIODE VBNCDIODE VSS VSS sg13_hv_nmos w=1u l=10u ng=1 ; twice the sinks' density, the folding nodes sit 0.26 to 0.62 V
XMNPC VBPC IBIAS VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1    ; 0.25 uA IBIAS share sets VBPC at no load
XMNPCA VBPC VBS VSS VSS sg13_hv_nmos w=2u l=5u ng=1        ; 0.1x sense, more drives XMQN into triode at fast
XMBPC VBPC VBPC VDD VDD sg13_hv_pmos w=2.5u l=3u ng=1      ; splits the headroom between XMMN and XMQN at fast

* Both cascode gates sit on high-impedance diodes and are decoupled. Left bare, the
* folding nodes couple into them through Cgs and the cascodes stop being low impedance.
* The NMOS cascode gate is also low-passed from its diode. On a start from the zero-current
* state IBIAS overshoots for about 2 us, and VBNC followed it to 1.7 V at fast. That lifted
* both folding nodes to the tail, the input pair lost its drain voltage, and the gate stayed
* low while VOUT ran to 1.9 V.
XRBN VBNCDIODE VBNC VSS rppd w=0.5u l=97u b=29             ; 1.5 MOhm, carries no DC current
XCDN VBNC VSS cap_cmim w=26u l=26u                         ; 1 pF, 1.5 us with XRBN, and 2 pF cost 6 dB of PSRR at 1 MHz
XCDP VDD VBPC cap_cmim w=26u l=26u                         ; 1 pF, at least six times the cascodes' Cgs

* gate hold
* XMPU holds the pass gate at VDD while the amplifier is unbiased. Once IBIAS runs,
* XMPR pulls HOLD to VDD and releases it, so it adds no offset in regulation. The
* diode keeps HOLD a threshold above VSS, which holds XMPU's gate within 3.3 V.
XMPU OUT HOLD VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1       ; weak, the narrowest PMOS at the kit's longest L
XMPR HOLD VBF VDD VDD sg13_hv_pmos w=30u l=2u ng=6         ; 6 uA, over twice what XRK draws at 3.6 V
XMKD HOLD HOLD KNEE VSS sg13_hv_nmos w=1u l=10u ng=1       ; diode, lifts HOLD's floor to about 1 V
XRK KNEE VSS VSS rppd w=0.5u l=97u b=29                    ; 1.5 MOhm, a defined path from HOLD at any supply
XMPD OUT ENABLE VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1      ; power-down, 1.5 kOhm from the pass gate to VDD

* compensation
XCC CC FOLDN cap_cmim w=82u l=82u                          ; Cc 10.1 pF, crossover gm1/(4 pi Cc) is 2.4 MHz at 5 mA
* XFF feeds VDD's edges forward into FOLDN, where XMCN passes them on to the pass gate. It
* supplies the charge that the gate's capacitance to VOUT and VSS would otherwise hold back.
XFF VDD FOLDN cap_cmim w=22u l=22u                         ; 0.73 pF, sized on 1 ns edges of 0.3 V at every corner
XCG VDD OUT cap_cmim w=52u l=52u                           ; about 6 pF with the pass Cgg, damps the inner loop through Cc

* estimated wire loads
CW1 FOLDP VSS 20f
CW2 FOLDN VSS 20f
CW3 MIRROR VSS 20f
CW4 OUT VSS 20f
CW5 TAIL VSS 10f
CW6 VBNC VSS 10f
CW13 VBNCDIODE VSS 5f
CW7 VBPC VSS 10f
CW8 VBP VSS 10f
CW9 VBS VSS 10f
CW10 HOLD VSS 5f
CW11 VBF VSS 5f
CW12 KNEE VSS 5f
.ends ldo_ea

* ldo_ea: PMOS-input folded-cascode error amplifier
*
* Cc runs from VOUT (through CC) into the output-side folding node FOLDN, so the
* pass gate stays referred to VDD. The tail, the folding sinks and the cascode
* bias each add a copy of the sense current ISENSE to their IBIAS share, which
* keeps the input gm and the cascode gm in step with the pass device's gm.

.subckt ldo_ea VDD VSS INP INN OUT CC IBIAS ISENSE

* reference diodes
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=16u l=2u ng=4      ; 4 uA PTAT, 1 uA per 4 um finger in every mirror
XMNS ISENSE ISENSE VSS VSS sg13_hv_nmos w=20u l=2u ng=5    ; reference for the sense mirrors, under 1 uA/um at 19 uA

* The sense copy is low-passed near 270 kHz before it reaches the mirrors. Unfiltered,
* the common-mode sink current it adds splits between the cascode and Cc at FOLDN and
* does not cancel at OUT, which left the gate-side loop with no margin at 5 mA.
XRFILT ISENSE VBS VSS rppd w=0.5u l=97u b=5                ; 300 kOhm of narrow rppd, so 2 pF sets the pole
XCFILT VBS VSS cap_cmim w=36.5u l=36.5u                    ; pole near 270 kHz, a decade under the full-load crossover

* tail bias
XMNT VBP IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1         ; 1 uA IBIAS share sets the no-load crossover near 160 kHz
XMNTA VBP VBS VSS VSS sg13_hv_nmos w=40u l=2u ng=10        ; 2x sense, tail 40 uA at 5 mA for a 2.4 MHz crossover
XMPB VBP VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=5          ; diode for XMPT, XMPNC and XMPR, 4 um fingers
XMPT TAIL VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=5         ; 1:1 with XMPB

* input pair
XMIP FOLDP INP TAIL TAIL sg13_hv_pmos w=160u l=1u ng=16    ; gm/Id 12 or more at 20 uA, so gm follows the tail
XMIN FOLDN INN TAIL TAIL sg13_hv_pmos w=160u l=1u ng=16    ; matched to XMIP

* folding sinks
XMSP FOLDP IBIAS VSS VSS sg13_hv_nmos w=12u l=2u ng=3      ; twice the no-load tail, a steered pair leaves the cascode on
XMSN FOLDN IBIAS VSS VSS sg13_hv_nmos w=12u l=2u ng=3      ; matched to XMSP
XMSAP FOLDP VBS VSS VSS sg13_hv_nmos w=72u l=2u ng=18      ; 3.6x sense, 1.6x stays in the cascode with the pair steered
XMSAN FOLDN VBS VSS VSS sg13_hv_nmos w=72u l=2u ng=18      ; matched to XMSAP

* NMOS cascodes
XMCP MIRROR VBNC FOLDP VSS sg13_hv_nmos w=100u l=0.5u ng=10 ; short L for gm, FOLDN pole near 15 MHz or above at 5 mA
XMCN OUT VBNC FOLDN VSS sg13_hv_nmos w=100u l=0.5u ng=10   ; matched to XMCP

* PMOS cascode mirror
XMMP TOPP MIRROR VDD VDD sg13_hv_pmos w=40u l=1u ng=4      ; wide for low Vdsat, saturated with 0.13 to 0.28 V across
XMMN TOPN MIRROR VDD VDD sg13_hv_pmos w=40u l=1u ng=4      ; matched to XMMP
XMQP MIRROR VBPC TOPP VDD sg13_hv_pmos w=60u l=0.5u ng=6   ; wide at short L for low Vdsat at 50 uA
XMQN OUT VBPC TOPN VDD sg13_hv_pmos w=60u l=0.5u ng=6      ; matched to XMQP, keeps 0.16 V or more at fast

* cascode bias
XMPNC VBNC VBP VDD VDD sg13_hv_pmos w=5u l=2u ng=1         ; a quarter of the tail
XMBNC VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=3u ng=1        ; low density, sinks get 0.2 to 0.7 V
XMNPC VBPC IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1       ; 0.25 uA IBIAS share sets VBPC at no load
XMNPCA VBPC VBS VSS VSS sg13_hv_nmos w=2u l=2u ng=1        ; 0.1x sense, more drives XMQN into triode at fast
XMBPC VBPC VBPC VDD VDD sg13_hv_pmos w=2.5u l=3u ng=1      ; splits the headroom between XMMN and XMQN at fast

* Both cascode gates sit on high-impedance diodes and are decoupled. Left bare, the
* folding nodes couple into them through Cgs and the cascodes stop being low impedance.
XCDN VBNC VSS cap_cmim w=26u l=26u                         ; 1 pF, at least six times the cascodes' Cgs
XCDP VDD VBPC cap_cmim w=26u l=26u                         ; 1 pF, at least six times the cascodes' Cgs

* gate hold
* XMPU holds the pass gate at VDD while the amplifier is unbiased. Once the tail bias
* runs, XMPR pulls HOLD to VDD and releases it, so it adds no offset in regulation.
XMPU OUT HOLD VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1       ; weak, 1.5 to 1.8 uA with the gate 1 V below VDD
XMPR HOLD VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=10        ; twice XMPB, 2 uA against XMKN1's 0.8 uA once the tail runs
XMKN1 HOLD VDD HOLDLOW VSS sg13_hv_nmos w=0.5u l=100u ng=1 ; always-on weak pull-down, 0.5 to 0.8 uA
XMKN2 HOLDLOW VDD VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1  ; stacked with XMKN1, 200 um of length keeps it under 1 uA

* compensation
XCC CC FOLDN cap_cmim w=82u l=82u                          ; Cc 10.1 pF, crossover gm1/(4 pi Cc) is 2.4 MHz at 5 mA
XCG VDD OUT cap_cmim w=52u l=52u                           ; about 6 pF with the pass Cgg, damps the inner loop through Cc

* estimated wire loads
CW1 FOLDP VSS 20f
CW2 FOLDN VSS 20f
CW3 MIRROR VSS 20f
CW4 OUT VSS 20f
CW5 TAIL VSS 10f
CW6 VBNC VSS 10f
CW7 VBPC VSS 10f
CW8 VBP VSS 10f
CW9 VBS VSS 10f
CW10 HOLD VSS 5f
.ends ldo_ea

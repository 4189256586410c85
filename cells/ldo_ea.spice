* ldo_ea: PMOS-input folded-cascode error amplifier
*
* Cc runs from VOUT (through CC) into the output-side folding node FOLDN, so the
* pass gate stays referred to VDD. The tail, the folding sinks and the cascode
* bias each add a copy of the sense current ISENSE to their IBIAS share, which
* keeps the input gm and the cascode gm in step with the pass device's gm.

.subckt ldo_ea VDD VSS INP INN OUT CC IBIAS ISENSE

* reference diodes
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=16u l=2u ng=4     ; 4 uA PTAT, unit density for every IBIAS mirror
XMNS ISENSE ISENSE VSS VSS sg13_hv_nmos w=20u l=2u ng=5   ; 19 uA at 5 mA load, under 1 uA/um

* The sense copy is low-passed near 270 kHz before it reaches the mirrors. Unfiltered,
* the common-mode sink current it adds splits between the cascode and Cc at FOLDN and
* does not cancel at OUT, which left the gate-side loop with no margin at 5 mA.
XRFILT ISENSE VBS VSS rppd w=0.5u l=97u b=5                ; 300 kOhm
XCFILT VBS VSS cap_cmim w=36.5u l=36.5u                    ; 2 pF

* tail bias
XMNT VBP IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1         ; 1 uA tail at no load
XMNTA VBP VBS VSS VSS sg13_hv_nmos w=40u l=2u ng=10        ; 2x sense, tail 40 uA at 5 mA for a 2.4 MHz crossover
XMPB VBP VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=5
XMPT TAIL VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=5         ; 1:1 with XMPB

* input pair
XMIP FOLDP INP TAIL TAIL sg13_hv_pmos w=160u l=1u ng=16    ; weak inversion up to 20 uA, gm tracks the tail
XMIN FOLDN INN TAIL TAIL sg13_hv_pmos w=160u l=1u ng=16

* folding sinks
XMSP FOLDP IBIAS VSS VSS sg13_hv_nmos w=12u l=2u ng=3      ; 3 uA at no load
XMSN FOLDN IBIAS VSS VSS sg13_hv_nmos w=12u l=2u ng=3
XMSAP FOLDP VBS VSS VSS sg13_hv_nmos w=72u l=2u ng=18      ; 3.6x sense, 70 uA at 5 mA
XMSAN FOLDN VBS VSS VSS sg13_hv_nmos w=72u l=2u ng=18

* NMOS cascodes
XMCP MIRROR VBNC FOLDP VSS sg13_hv_nmos w=100u l=0.5u ng=10  ; gm 1.1 mS at 5 mA, FOLDN pole above 15 MHz
XMCN OUT VBNC FOLDN VSS sg13_hv_nmos w=100u l=0.5u ng=10

* PMOS cascode mirror
XMMP TOPP MIRROR VDD VDD sg13_hv_pmos w=40u l=1u ng=4      ; Vsd near 0.2 V keeps OUT up to VDD - 0.3 V hot
XMMN TOPN MIRROR VDD VDD sg13_hv_pmos w=40u l=1u ng=4
XMQP MIRROR VBPC TOPP VDD sg13_hv_pmos w=60u l=0.5u ng=6
XMQN OUT VBPC TOPN VDD sg13_hv_pmos w=60u l=0.5u ng=6

* cascode bias
XMPNC VBNC VBP VDD VDD sg13_hv_pmos w=5u l=2u ng=1         ; a quarter of the tail
XMBNC VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=3u ng=1        ; low density, sinks get 0.2 to 0.7 V
XMNPC VBPC IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1       ; 0.25 uA at no load
XMNPCA VBPC VBS VSS VSS sg13_hv_nmos w=2u l=2u ng=1        ; 0.1x sense
XMBPC VBPC VBPC VDD VDD sg13_hv_pmos w=2.5u l=3u ng=1      ; splits the headroom between XMMN and XMQN

* Both cascode gates sit on high-impedance diodes and are decoupled. Left bare, the
* folding nodes couple into them through Cgs and the cascodes stop being low impedance.
XCDN VBNC VSS cap_cmim w=26u l=26u                         ; 1 pF
XCDP VDD VBPC cap_cmim w=26u l=26u                         ; 1 pF

* gate hold
* XMPU holds the pass gate at VDD while the amplifier is unbiased. Once the tail bias
* runs, XMPR pulls HOLD to VDD and releases it, so it adds no offset in regulation.
XMPU OUT HOLD VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
XMPR HOLD VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=10        ; 2 uA capability against XMKN's 0.8 uA
XMKN1 HOLD VDD HOLDLOW VSS sg13_hv_nmos w=0.5u l=100u ng=1 ; always-on weak pull-down, 0.5 to 0.8 uA
XMKN2 HOLDLOW VDD VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1

* compensation
XCC CC FOLDN cap_cmim w=82u l=82u                          ; Cc 10 pF, crossover gm1/(4 pi Cc)
XCG VDD OUT cap_cmim w=52u l=52u                           ; 4 pF, with the pass Cgg about 6 pF at the gate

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

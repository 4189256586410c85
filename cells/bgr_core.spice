* bgr_core
* Current-mode bandgap core. Two diode stacks at 1:8 put 2 NF VT ln 8 across R1 and their stacked Vbe
* across R2, and the cascoded mirrors sum both currents into R3. The trim network on R1, the cascode and
* amplifier bias and the start-up aids that act on the core also live here.

.subckt bgr_core VDD VSS GP GC A B C VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBP IBC KICK

* stack A, two units per level
* Every npn runs with selft=0. Self-heating is below 0.02 K at 2 uA per unit, and the thermal node stalls
* the DC solve at 125 C.
XQA1 A A am VSS npn13G2 Nx=1 selft=0          ; 2 uA per unit at 27 C
XQA2 A A am VSS npn13G2 Nx=1 selft=0
XQA3 am am VSS VSS npn13G2 Nx=1 selft=0
XQA4 am am VSS VSS npn13G2 Nx=1 selft=0

* stack B upper level, sixteen units
XQB1 B B bm VSS npn13G2 Nx=1 selft=0          ; eight times the area of stack A
XQB2 B B bm VSS npn13G2 Nx=1 selft=0
XQB3 B B bm VSS npn13G2 Nx=1 selft=0
XQB4 B B bm VSS npn13G2 Nx=1 selft=0
XQB5 B B bm VSS npn13G2 Nx=1 selft=0
XQB6 B B bm VSS npn13G2 Nx=1 selft=0
XQB7 B B bm VSS npn13G2 Nx=1 selft=0
XQB8 B B bm VSS npn13G2 Nx=1 selft=0
XQB9 B B bm VSS npn13G2 Nx=1 selft=0
XQB10 B B bm VSS npn13G2 Nx=1 selft=0
XQB11 B B bm VSS npn13G2 Nx=1 selft=0
XQB12 B B bm VSS npn13G2 Nx=1 selft=0
XQB13 B B bm VSS npn13G2 Nx=1 selft=0
XQB14 B B bm VSS npn13G2 Nx=1 selft=0
XQB15 B B bm VSS npn13G2 Nx=1 selft=0
XQB16 B B bm VSS npn13G2 Nx=1 selft=0

* stack B lower level, sixteen units
XQB17 bm bm r VSS npn13G2 Nx=1 selft=0              ; second level doubles the PTAT voltage on R1
XQB18 bm bm r VSS npn13G2 Nx=1 selft=0
XQB19 bm bm r VSS npn13G2 Nx=1 selft=0
XQB20 bm bm r VSS npn13G2 Nx=1 selft=0
XQB21 bm bm r VSS npn13G2 Nx=1 selft=0
XQB22 bm bm r VSS npn13G2 Nx=1 selft=0
XQB23 bm bm r VSS npn13G2 Nx=1 selft=0
XQB24 bm bm r VSS npn13G2 Nx=1 selft=0
XQB25 bm bm r VSS npn13G2 Nx=1 selft=0
XQB26 bm bm r VSS npn13G2 Nx=1 selft=0
XQB27 bm bm r VSS npn13G2 Nx=1 selft=0
XQB28 bm bm r VSS npn13G2 Nx=1 selft=0
XQB29 bm bm r VSS npn13G2 Nx=1 selft=0
XQB30 bm bm r VSS npn13G2 Nx=1 selft=0
XQB31 bm bm r VSS npn13G2 Nx=1 selft=0
XQB32 bm bm r VSS npn13G2 Nx=1 selft=0

* R1 fixed part
XR1 r VSS VSS rppd w=1u l=215.55u             ; the network is 27.4 kOhm at code 16, one LSB is 1.057% of its conductance

* R1 trim, bits 4 and 3 add parallel branches
XRT4 r tap4 VSS rppd w=0.5u l=318.50u               ; sixteen LSB of conductance with its switch
XMT4 tap4 drive4 VSS VSS sg13_hv_nmos w=14u l=0.6u ng=2   ; rated length, widened to keep 140 Ohm on, 0.09% of its branch
XRT3 r tap3 VSS rppd w=0.5u l=637.54u               ; eight LSB of conductance with its switch
XMT3 tap3 drive3 VSS VSS sg13_hv_nmos w=14u l=0.6u ng=2

* R1 trim, bits 2 to 0 short the foot of a fixed branch
XRT2 r tap2 VSS rppd w=0.5u l=393.57u               ; 200 kOhm always in, so the low bits need no MOhm branch
XRS2 tap2 VSS VSS rppd w=0.5u l=176.10u             ; shorting it adds four LSB
XMT2 tap2 drive2 VSS VSS sg13_hv_nmos w=14u l=0.6u ng=2  ; on resistance counted in the step size
XRT1 r tap1 VSS rppd w=0.5u l=393.57u
XRS1 tap1 VSS VSS rppd w=0.5u l=71.97u              ; shorting it adds two LSB
XMT1 tap1 drive1 VSS VSS sg13_hv_nmos w=14u l=0.6u ng=2
XRT0 r tap0 VSS rppd w=0.5u l=393.57u
XRS0 tap0 VSS VSS rppd w=0.5u l=32.98u         ; shorting it adds one LSB
XMT0 tap0 drive0 VSS VSS sg13_hv_nmos w=14u l=0.6u ng=2

* trim drivers
XNI0 inverted0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.6u  ; small, the trim code is static
XPI0 inverted0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNO0 drive0 inverted0 VSS VSS sg13_hv_nmos w=1u l=0.6u  ; second stage keeps TRIM high as switch on
XPO0 drive0 inverted0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNI1 inverted1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPI1 inverted1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNO1 drive1 inverted1 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPO1 drive1 inverted1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNI2 inverted2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPI2 inverted2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNO2 drive2 inverted2 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPO2 drive2 inverted2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNI3 inverted3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPI3 inverted3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNO3 drive3 inverted3 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPO3 drive3 inverted3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNI4 inverted4 TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPI4 inverted4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNO4 drive4 inverted4 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPO4 drive4 inverted4 VDD VDD sg13_hv_pmos w=1u l=0.5u

* PTAT mirror, cascoded
XMP1 p1 GP VDD VDD sg13_hv_pmos w=20u l=4u      ; 4 uA at 0.28 V overdrive
XMC1 A VCP p1 VDD sg13_hv_pmos w=20u l=1u      ; M3 and M7 drain at VREF, M2 and M6 at 2 Vbe
XMP2 p2 GP VDD VDD sg13_hv_pmos w=20u l=4u
XMC2 B VCP p2 VDD sg13_hv_pmos w=20u l=1u
XMP3 p3 GP VDD VDD sg13_hv_pmos w=20u l=4u
XMC3 summed VCP p3 VDD sg13_hv_pmos w=20u l=1u
XMP4 p4 GP VDD VDD sg13_hv_pmos w=20u l=4u
XMC4 IBIAS VCP p4 VDD sg13_hv_pmos w=20u l=1u

* CTAT mirror, degenerated and cascoded
XRD6 VDD s6 VSS rppd w=1u l=77.58u             ; 20 kOhm halves the CTAT loop gain
XMP6 p6 GC s6 VDD sg13_hv_pmos w=50u l=4u      ; 7 uA, wide to keep out of triode at fast
XMC6 C VCP p6 VDD sg13_hv_pmos w=35u l=1u           ; same density as XMC1, so one VCP serves both
XRD7 VDD s7 VSS rppd w=1u l=77.58u
XMP7 p7 GC s7 VDD sg13_hv_pmos w=50u l=4u
XMC7 summed VCP p7 VDD sg13_hv_pmos w=35u l=1u

* R2 and R3
XR2 C VSS VSS rppd w=1u l=696.5u               ; R2/R1 = 6.53 from the drift sweep
XR3 summed VSS VSS rppd w=1u l=199.96u         ; VREF 0.600 V at code 16

* cascode bias
XMP5 nbias GP VDD VDD sg13_hv_pmos w=5u l=4u    ; no cascode, so VCP comes up as soon as GP is pulled low
XMN5 nbias nbias VSS VSS sg13_hv_nmos w=2u l=4u     ; long, so XMN6 holds 1 uA as VCP follows VDD
XMN6 VCP nbias VSS VSS sg13_hv_nmos w=2u l=4u
XMD6 stacked stacked VDD VDD sg13_hv_pmos w=14u l=2u  ; moderate overdrive, so VCP tracks the threshold
XMD7 VCP VCP stacked stacked sg13_hv_pmos w=14u l=2u ; two diodes keep the mirrors 0.3 V or more out of triode at every corner
XCVCP VCP VDD cap_cmim w=26u l=26u             ; 1 pF against about 40 fF to VSS, VCP follows a VDD edge within 4%

* amplifier bias
* The bias copies see GP through a low-pass filter referred to VDD. Taken straight from GP, the bias current
* moves the amplifier's output stage sink and closes a positive feedback path that cancels the phase margin.
* The filtered node must follow VDD edges, because its error sets both amplifiers' tail and sink
* currents and the loops then need several microseconds to recover. XCF is therefore large against the
* node's 70 fF to VSS, and the filter devices are short enough to keep the pole and the start-up time.
XMF filtered VSS GP VDD sg13_hv_pmos w=0.5u l=16u     ; about 1 MOhm in triode
XMN filtered VDD GP VSS sg13_hv_nmos w=0.5u l=16u     ; keeps the filter conducting with GP near ground
XCF filtered VDD cap_cmim w=44u l=44u                ; 2.9 pF, pole near 50 kHz, filtered follows VDD within 2.5%
XMP8 IBP filtered VDD VDD sg13_hv_pmos w=5u l=4u     ; 1 uA to the PTAT amplifier
XMP9 IBC filtered VDD VDD sg13_hv_pmos w=5u l=4u     ; 1 uA to the CTAT amplifier

* amplifier bias floor
* The copies scale with the PTAT current, so after the kick releases at a few percent of it the amplifiers
* starve and the output stage sinks run away before the first stages recover. A fixed floor keeps both
* amplifiers fast at low core current and adds nothing to their offset, because tail and sink scale together.
* The floor is a resistor from VDD. A PMOS floor with its gate at VSS carried inversion charge that followed
* every VDD edge into the bias lines, and their diodes rectified a 10 MHz supply toggle into a 14 mV fall
* of VOUT's mean.
XFP VDD IBP VSS rppd w=0.5u l=242u b=31        ; 4 MOhm, 0.42 to 0.78 uA over corners and supply, 0.12 uA was too little at fast
XFC VDD IBC VSS rppd w=0.5u l=242u b=31

* start-up aids
* While the kick is on, source followers lift node A into the amplifiers' input range and feed both amplifier
* bias diodes directly. With A and B near ground both input pairs are off, and an output stage left on by its
* initial state can hold GP above the kick. Feeding the bias past the filter leaves no charge behind on it.
XKA VDD KICK A VSS sg13_hv_nmos w=0.5u l=10u          ; about 1 uA into stack A
XKBP VDD KICK IBP VSS sg13_hv_nmos w=0.5u l=20u     ; long, so the amplifiers start near their running bias
XKBC VDD KICK IBC VSS sg13_hv_nmos w=0.5u l=20u

* supply hold
* Below about 2Vbe plus 0.5 V of VDD the CTAT leg has no headroom, and the mirror copies once pushed
* several times their current into R3 while VDD rose slowly. While hold is high the summing node sits at
* ground and the core starts as before behind it. A divider of VDD drives a bandgap comparator, whose
* trip level is a Vbe with a small PTAT part, so the release follows the core's 2Vbe over temperature
* and needs no PMOS threshold.
XRH1 VDD tap VSS rppd w=0.5u l=83.5u b=11        ; 517 kOhm, top of the divider
XRH2 tap lower VSS rppd w=0.5u l=69.8u           ; 36 kOhm, shorted while held for hysteresis
XRH3 lower VSS VSS rppd w=0.5u l=89.1u b=5       ; 276 kOhm
XQH1 collector1 tap emitters VSS npn13G2 Nx=1 selft=0   ; unit device of the comparator
XQH2 collector2 tap delta VSS npn13G2 Nx=8 selft=0        ; eight times the area, wins at low current
XRHD delta emitters VSS rppd w=0.5u l=58.2u b=5  ; 180 kOhm, the two sides balance near 0.3 uA
XRHE emitters VSS VSS rppd w=0.5u l=56.5u b=5    ; 175 kOhm, adds the PTAT part of the trip level
* The two comparator npn13G2 are the only ones whose collectors are not tied to their bases. NMOS
* cascodes hold each collector near the shared base, one PMOS source-gate voltage above the tap less
* one NMOS gate-source voltage, so Vce stays near a Vbe and neither device saturates at any supply.
XRC VDD cascode VSS rppd w=0.5u l=161u b=17        ; 1.5 MOhm, about 1 uA into the follower at 3.3 V
XPC cascode tap VSS VDD sg13_hv_pmos w=1u l=4u     ; follower, draws no current from the divider tap
XNC1 mirrored cascode collector1 VSS sg13_hv_nmos w=1u l=1u   ; collector follows the tap
XNC2 sensed cascode collector2 VSS sg13_hv_nmos w=1u l=1u
XPH1 mirrored mirrored VDD VDD sg13_hv_pmos w=1u l=4u   ; mirror, sensed goes high once the unit device wins
XPH2 sensed mirrored VDD VDD sg13_hv_pmos w=1u l=4u   ; long, for a clean ratio at sub-uA
XNH hold sensed VSS VSS sg13_hv_nmos w=1u l=1u   ; inverter, hold is high while sensed is low
XPHI hold sensed VDD VDD sg13_hv_pmos w=1u l=1u  ; small, sensed swings rail to rail
XMY tap hold lower VSS sg13_hv_nmos w=1u l=1u    ; hysteresis switch

* release delay
* At fast the core starts by itself near 1.6 V of VDD, just below the release, and its CTAT leg
* overshoots for several microseconds. A slow inverter keeps the summing node at ground for 5 to 10 us
* after the release, and resets at once when hold rises.
XNL1 late sensed slow1 VSS sg13_hv_nmos w=0.5u l=10u   ; four in series for a sub-uA discharge
XNL2 slow1 sensed slow2 VSS sg13_hv_nmos w=0.5u l=10u
XNL3 slow2 sensed slow3 VSS sg13_hv_nmos w=0.5u l=10u
XNL4 slow3 sensed VSS VSS sg13_hv_nmos w=0.5u l=10u
XPL late sensed VDD VDD sg13_hv_pmos w=1u l=1u       ; fast reset
XCL late VSS cap_cmim w=52u l=52u                ; 4 pF, 5 to 10 us of delay
XHS summed late VSS VSS sg13_hv_nmos w=4u l=1u   ; summing node to ground while held, 0.1 V at three times the mirror current

* supply edge coupling
* The cascode gates follow VDD by design, and their gate-drain capacitance kicks VREF on every supply edge.
* A capacitor at the summing node absorbs that charge.
XCV summed VSS cap_cmim w=36u l=36u                  ; 1.9 pF, pole with R3 near 1.6 MHz

* reference filter
* The mirror currents still move by 25% for about a microsecond after a VDD edge. The error amplifier's
* input draws no current, so a series RC passes the DC value and removes that spike and the 1 MHz ripple.
XRF summed VREF VSS rppd w=0.5u l=81.4u b=11           ; about 500 kOhm in twelve sections
XCRF VREF VSS cap_cmim w=52u l=52u                   ; 4 pF, pole near 80 kHz, 2 us more at start-up

* estimated wire loads
C1 A VSS 20f
C2 B VSS 20f
C3 C VSS 20f
C4 VREF VSS 20f
C17 summed VSS 20f
C5 GP VSS 20f
C6 GC VSS 20f
C7 r VSS 20f
C8 am VSS 10f
C9 bm VSS 15f
C10 VCP VSS 15f
C11 stacked VSS 5f
C12 nbias VSS 5f
C13 filtered VSS 10f
C14 IBIAS VSS 10f
C15 IBP VSS 10f
C16 IBC VSS 10f
C18 tap VSS 10f
C19 lower VSS 5f
C20 hold VSS 5f
C21 sensed VSS 5f
C22 mirrored VSS 5f
C28 cascode VSS 5f
C29 collector1 VSS 2f
C30 collector2 VSS 2f
C23 emitters VSS 5f
C24 delta VSS 5f
C25 slow1 VSS 2f
C26 slow2 VSS 2f
C27 slow3 VSS 2f
.ends bgr_core

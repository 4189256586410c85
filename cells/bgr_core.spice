* bgr_core
* Current-mode bandgap core, the part that must match. Two diode stacks at 1:8 put 2 NF VT ln 8 across
* R1 and their stacked Vbe across R2, and the cascoded mirrors sum both currents into R3. The cascode
* bias, the trim drivers, the start-up aids and the filters live in bgr_support.

.subckt bgr_core VDD VSS GP GC VCP A B C SUMMED PTAT IBIAS DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4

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
XQB17 bm bm PTAT VSS npn13G2 Nx=1 selft=0              ; second level doubles the PTAT voltage on R1
XQB18 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB19 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB20 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB21 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB22 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB23 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB24 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB25 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB26 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB27 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB28 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB29 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB30 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB31 bm bm PTAT VSS npn13G2 Nx=1 selft=0
XQB32 bm bm PTAT VSS npn13G2 Nx=1 selft=0

* R1 fixed part
XR1 PTAT VSS VSS rppd w=1u l=29.71u b=6          ; the network is 27.4 kOhm at code 16, one LSB is 1.057% of its conductance

* R1 trim, bits 4 and 3 add parallel branches
XRT4 PTAT tap4 VSS rppd w=0.5u l=31.20u b=9            ; sixteen LSB of conductance with its switch
XMT4 tap4 DRIVE4 VSS VSS sg13_hv_nmos w=14u l=0.6u ng=2   ; rated length, widened to keep 140 Ohm on, 0.09% of its branch
XRT3 PTAT tap3 VSS rppd w=0.5u l=31.19u b=19           ; eight LSB of conductance with its switch
XMT3 tap3 DRIVE3 VSS VSS sg13_hv_nmos w=14u l=0.6u ng=2

* R1 trim, bits 2 to 0 short the foot of a fixed branch
XRT2 PTAT tap2 VSS rppd w=0.5u l=32.13u b=11           ; 200 kOhm always in, so the low bits need no MOhm branch
XRS2 tap2 VSS VSS rppd w=0.5u l=28.74u b=5          ; shorting it adds four LSB
XMT2 tap2 DRIVE2 VSS VSS sg13_hv_nmos w=14u l=0.6u ng=2  ; on resistance counted in the step size
XRT1 PTAT tap1 VSS rppd w=0.5u l=32.13u b=11
XRS1 tap1 VSS VSS rppd w=0.5u l=35.62u b=1          ; shorting it adds two LSB
XMT1 tap1 DRIVE1 VSS VSS sg13_hv_nmos w=14u l=0.6u ng=2
XRT0 PTAT tap0 VSS rppd w=0.5u l=32.13u b=11
XRS0 tap0 VSS VSS rppd w=0.5u l=32.98u b=0     ; shorting it adds one LSB
XMT0 tap0 DRIVE0 VSS VSS sg13_hv_nmos w=14u l=0.6u ng=2

* PTAT mirror, cascoded
XMP1 p1 GP VDD VDD sg13_hv_pmos w=20u l=4u      ; 4 uA at 0.28 V overdrive
XMC1 A VCP p1 VDD sg13_hv_pmos w=20u l=1u      ; M3 and M7 drain at VREF, M2 and M6 at 2 Vbe
XMP2 p2 GP VDD VDD sg13_hv_pmos w=20u l=4u
XMC2 B VCP p2 VDD sg13_hv_pmos w=20u l=1u
XMP3 p3 GP VDD VDD sg13_hv_pmos w=20u l=4u
XMC3 SUMMED VCP p3 VDD sg13_hv_pmos w=20u l=1u
XMP4 p4 GP VDD VDD sg13_hv_pmos w=20u l=4u
XMC4 IBIAS VCP p4 VDD sg13_hv_pmos w=20u l=1u

* CTAT mirror, degenerated and cascoded
XRD6 VDD s6 VSS rppd w=1u l=25.01u b=2         ; 20 kOhm halves the CTAT loop gain
XMP6 p6 GC s6 VDD sg13_hv_pmos w=50u l=4u      ; 7 uA, wide to keep out of triode at fast
XMC6 C VCP p6 VDD sg13_hv_pmos w=35u l=1u           ; same density as XMC1, so one VCP serves both
XRD7 VDD s7 VSS rppd w=1u l=25.01u b=2
XMP7 p7 GC s7 VDD sg13_hv_pmos w=50u l=4u
XMC7 SUMMED VCP p7 VDD sg13_hv_pmos w=35u l=1u

* R2 and R3
XR2 C VSS VSS rppd w=1u l=30.45u b=21          ; R2/R1 = 6.53 from the drift sweep
XR3 SUMMED VSS VSS rppd w=1u l=32.27u b=5      ; VREF 0.600 V at code 16

.ends bgr_core

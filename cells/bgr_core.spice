* bgr_core

.subckt bgr_core VDD VSS GP GC A B C VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBP IBC

* stack A, two units per level
XQA1 A A am VSS npn13G2 Nx=1 selft=0
XQA2 A A am VSS npn13G2 Nx=1 selft=0
XQA3 am am VSS VSS npn13G2 Nx=1 selft=0
XQA4 am am VSS VSS npn13G2 Nx=1 selft=0

* stack B upper level, sixteen units
XQB1 B B bm VSS npn13G2 Nx=1 selft=0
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
XQB17 bm bm r VSS npn13G2 Nx=1 selft=0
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
XR1 r VSS VSS rppd w=1u l=215.55u

* R1 trim, bits 4 and 3 add parallel branches
XRT4 r tap4 VSS rppd w=0.5u l=318.50u
XMT4 tap4 drive4 VSS VSS sg13_hv_nmos w=10u l=0.45u   ; 140 Ohm on, 0.09% of its branch
XRT3 r tap3 VSS rppd w=0.5u l=637.54u
XMT3 tap3 drive3 VSS VSS sg13_hv_nmos w=10u l=0.45u

* R1 trim, bits 2 to 0 short the foot of a fixed branch
XRT2 r tap2 VSS rppd w=0.5u l=393.57u
XRS2 tap2 VSS VSS rppd w=0.5u l=176.10u
XMT2 tap2 drive2 VSS VSS sg13_hv_nmos w=10u l=0.45u
XRT1 r tap1 VSS rppd w=0.5u l=393.57u
XRS1 tap1 VSS VSS rppd w=0.5u l=71.97u
XMT1 tap1 drive1 VSS VSS sg13_hv_nmos w=10u l=0.45u
XRT0 r tap0 VSS rppd w=0.5u l=393.57u
XRS0 tap0 VSS VSS rppd w=0.5u l=32.98u
XMT0 tap0 drive0 VSS VSS sg13_hv_nmos w=10u l=0.45u

* trim drivers
XNI0 inverted0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPI0 inverted0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.45u
XNO0 drive0 inverted0 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPO0 drive0 inverted0 VDD VDD sg13_hv_pmos w=1u l=0.45u
XNI1 inverted1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPI1 inverted1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.45u
XNO1 drive1 inverted1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPO1 drive1 inverted1 VDD VDD sg13_hv_pmos w=1u l=0.45u
XNI2 inverted2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPI2 inverted2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.45u
XNO2 drive2 inverted2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPO2 drive2 inverted2 VDD VDD sg13_hv_pmos w=1u l=0.45u
XNI3 inverted3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPI3 inverted3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.45u
XNO3 drive3 inverted3 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPO3 drive3 inverted3 VDD VDD sg13_hv_pmos w=1u l=0.45u
XNI4 inverted4 TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPI4 inverted4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.45u
XNO4 drive4 inverted4 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPO4 drive4 inverted4 VDD VDD sg13_hv_pmos w=1u l=0.45u

* PTAT mirror, cascoded
XMP1 p1 GP VDD VDD sg13_hv_pmos w=20u l=4u      ; 4 uA at 0.28 V overdrive
XMC1 A VCP p1 VDD sg13_hv_pmos w=20u l=1u
XMP2 p2 GP VDD VDD sg13_hv_pmos w=20u l=4u
XMC2 B VCP p2 VDD sg13_hv_pmos w=20u l=1u
XMP3 p3 GP VDD VDD sg13_hv_pmos w=20u l=4u
XMC3 VREF VCP p3 VDD sg13_hv_pmos w=20u l=1u
XMP4 p4 GP VDD VDD sg13_hv_pmos w=20u l=4u
XMC4 IBIAS VCP p4 VDD sg13_hv_pmos w=20u l=1u

* CTAT mirror, degenerated and cascoded
XRD6 VDD s6 VSS rppd w=1u l=77.58u
XMP6 p6 GC s6 VDD sg13_hv_pmos w=50u l=4u
XMC6 C VCP p6 VDD sg13_hv_pmos w=35u l=1u
XRD7 VDD s7 VSS rppd w=1u l=77.58u
XMP7 p7 GC s7 VDD sg13_hv_pmos w=50u l=4u
XMC7 VREF VCP p7 VDD sg13_hv_pmos w=35u l=1u

* R2 and R3
XR2 C VSS VSS rppd w=1u l=696.5u
XR3 VREF VSS VSS rppd w=1u l=199.96u

* cascode bias
XMP5 nbias GP VDD VDD sg13_hv_pmos w=5u l=4u
XMN5 nbias nbias VSS VSS sg13_hv_nmos w=2u l=4u
XMN6 VCP nbias VSS VSS sg13_hv_nmos w=2u l=4u
XMD6 cascode cascode VDD VDD sg13_hv_pmos w=14u l=2u
XMD7 VCP VCP cascode cascode sg13_hv_pmos w=14u l=2u

* amplifier bias, crossed
* Each amplifier takes its bias from the other loop's mirror. A bias copied from its own output would close a
* positive feedback path through the output stage sink, which cancels the phase margin of the PTAT loop.
XMP8 IBP GC VDD VDD sg13_hv_pmos w=3u l=4u
XMP9 IBC GP VDD VDD sg13_hv_pmos w=5u l=4u

.ends bgr_core

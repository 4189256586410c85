* bgr

* EN is the power-down pin, and ENABLE its buffered copy for the regulator's pass-gate switch
.subckt bgr VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN ENABLE

* matched core, then its bias, trim drivers, start-up aids and filters
XCORE VDD VSS GP GC VCP A B C SUMMED PTAT IBIAS DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4 bgr_core
XSUPPORT VDD VSS GP VCP A SUMMED VREF IBP IBC KICK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4 EN ENABLE DISABLE bgr_support

* loop amplifiers
XPTAT VDD VSS B A GP IBP PTATFIRST bgr_amp
XCTAT VDD VSS C A GC IBC CTATFIRST bgr_amp

* Miller compensation
* Each loop has its own network outside bgr_amp, so that one drawn amplifier serves both.
XRZP PTATFIRST PTATZERO VSS rppd w=1u l=300u        ; 77 kOhm, about 1/gm of the output stage
XCCP PTATZERO GP cap_cmim w=40u l=40u               ; 2.4 pF for the PTAT loop
XRZC CTATFIRST CTATZERO VSS rppd w=1u l=300u        ; the same zero for the CTAT loop
XCCC CTATZERO GC cap_cmim w=85u l=85u               ; 10.7 pF, the CTAT loop's higher gain needs it for margin

* start-up
XSTART VDD VSS GP GC KICK ENABLE DISABLE bgr_startup

* estimated wire loads
C1 PTATZERO VSS 5f
C2 CTATZERO VSS 5f
.ends bgr

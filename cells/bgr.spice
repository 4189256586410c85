* bgr

.subckt bgr VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* matched core, then its bias, trim drivers, start-up aids and filters
XCORE VDD VSS GP GC VCP A B C SUMMED PTAT IBIAS DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4 bgr_core
XSUPPORT VDD VSS GP VCP A SUMMED VREF IBP IBC KICK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4 bgr_support

* loop amplifiers
XPTAT VDD VSS B A GP IBP bgr_amp miller_side=40u
XCTAT VDD VSS C A GC IBC bgr_amp miller_side=85u

* start-up
XSTART VDD VSS GP GC KICK bgr_startup
.ends bgr

* bgr

.subckt bgr VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* core, trim and bias
XCORE VDD VSS GP GC A B C VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBP IBC KICK bgr_core

* loop amplifiers
XPTAT VDD VSS B A GP IBP bgr_amp miller_side=40u
XCTAT VDD VSS C A GC IBC bgr_amp miller_side=85u

* start-up
XSTART VDD VSS GP GC KICK bgr_startup
.ends bgr

* bgr

.subckt bgr VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XCORE VDD VSS GP GC A B C VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBP IBC bgr_core
XPTAT VDD VSS B A GP IBP bgr_amp miller_side=40u
XCTAT VDD VSS C A GC IBC bgr_amp miller_side=60u
XSTART VDD VSS GP GC KICK bgr_startup
.ends bgr

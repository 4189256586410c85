* Test stand-in for the trim bench, not the product: bandgap around the behavioural core.

.subckt bgr VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XCORE VDD VSS VREF PTAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 bgr_core

* kick released
RKICK kick VSS 1meg
.ends bgr

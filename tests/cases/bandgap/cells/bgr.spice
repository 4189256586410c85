* Test stand-in for the bandgap bench, not the product: bandgap around the behavioural core.

.subckt bgr VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN ENABLE
XCORE VDD VSS VREF PTAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 bgr_core

* 4 uA into IBIAS, the mirror gates that the hints name, and the kick released
IBIAS VDD IBIAS 4u
RGP gp VSS 1meg
RGC gc VSS 1meg
RKICK kick VSS 1meg

* EN only loaded, and ENABLE follows it
REN EN VSS 1g
EENABLE ENABLE VSS EN VSS 1
.ends bgr

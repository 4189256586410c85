* cutrail_ldo top level
.subckt cutrail_ldo VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN
XBGR VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN ENABLE bgr

* the PMOS pass device inverts, so VFB goes to the non-inverting input
XEA VDD VSS VFB VREF GATE VOUT IBIAS ISENSE ENABLE ldo_ea
XPASS VDD VSS GATE VOUT VFB ISENSE ldo_pass
.ends cutrail_ldo

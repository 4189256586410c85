* bgr_amp

.subckt bgr_amp VDD VSS INP INN OUT IBIAS miller_side=40u

* bias
XMB IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u        ; 1 uA from bgr_core
XMT tail IBIAS VSS VSS sg13_hv_nmos w=1u l=4u         ; 0.5 uA tail keeps the loop gain and Miller cap small

* input stage
XMI1 load INN tail VSS sg13_hv_nmos w=20u l=5u        ; 100 um2, offset 0.7 mV sigma
XMI2 first INP tail VSS sg13_hv_nmos w=20u l=5u
XML1 load load VDD VDD sg13_hv_pmos w=2u l=4u
XML2 first load VDD VDD sg13_hv_pmos w=2u l=4u

* output stage
XMO OUT first VDD VDD sg13_hv_pmos w=16u l=4u         ; 2 uA, eight times the load density
XMS OUT IBIAS VSS VSS sg13_hv_nmos w=4u l=4u

* Miller compensation
XRZ first zero VSS rppd w=1u l=200u                   ; 51 kOhm moves the Miller zero into the left half plane
XCC zero OUT cap_cmim w={miller_side} l={miller_side}

* estimated wire loads
C1 first VSS 10f
C2 load VSS 10f
C3 tail VSS 10f
C4 zero VSS 5f
.ends bgr_amp

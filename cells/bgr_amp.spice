* bgr_amp

* FIRST brings out the first stage's output for the Miller network, which bgr sizes for each loop.
.subckt bgr_amp VDD VSS INP INN OUT IBIAS FIRST

* bias
XMB IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u        ; 1 uA from bgr_core
XMT tail IBIAS VSS VSS sg13_hv_nmos w=4u l=4u         ; 2 uA tail for slew rate at start-up

* input stage
XMI1 load INN tail VSS sg13_hv_nmos w=5u l=20u        ; 100 um2 in strong inversion, offset 0.7 mV sigma
XMI2 FIRST INP tail VSS sg13_hv_nmos w=5u l=20u
XML1 load load VDD VDD sg13_hv_pmos w=8u l=8u         ; adds 0.46 mV sigma
XML2 FIRST load VDD VDD sg13_hv_pmos w=8u l=8u

* output stage
XMO OUT FIRST VDD VDD sg13_hv_pmos w=16u l=8u         ; 2 uA at the load's density, no systematic offset
XMS OUT IBIAS VSS VSS sg13_hv_nmos w=4u l=4u        ; matches the tail, so XMO sits at the load density

* estimated wire loads
C1 FIRST VSS 10f
C2 load VSS 10f
C3 tail VSS 10f
.ends bgr_amp

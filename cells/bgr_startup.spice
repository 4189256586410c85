* bgr_startup

.subckt bgr_startup VDD VSS GP GC KICK

* PTAT sense copy
XMS sense GP VDD VDD sg13_hv_pmos w=20u l=4u          ; same size as the PTAT mirror, 2.4 uA or more when running

* weak pull-down
* The pull-down current is also the static cost, because XMS runs in triode once the core is up.
XMW1 sense VDD weak1 VSS sg13_hv_nmos w=0.5u l=50u    ; 0.3 to 0.4 uA at every corner
XMW2 weak1 VDD weak2 VSS sg13_hv_nmos w=0.5u l=50u
XMW3 weak2 VDD weak3 VSS sg13_hv_nmos w=0.5u l=50u
XMW4 weak3 VDD weak4 VSS sg13_hv_nmos w=0.5u l=50u
XMW5 weak4 VDD weak5 VSS sg13_hv_nmos w=0.5u l=50u
XMW6 weak5 VDD weak6 VSS sg13_hv_nmos w=0.5u l=50u
XMW7 weak6 VDD weak7 VSS sg13_hv_nmos w=0.5u l=50u
XMW8 weak7 VDD VSS VSS sg13_hv_nmos w=0.5u l=50u

* hysteresis
XMH weak5 KICK VSS VSS sg13_hv_nmos w=1u l=1u        ; shorts three links while the kick is on

* detector, KICK high while the sensed current is low
XNI KICK sense VSS VSS sg13_hv_nmos w=1u l=1u       ; long channel limits crossover current on the slow sense edge
XPI KICK sense VDD VDD sg13_hv_pmos w=1u l=1u       ; sense swings rail to rail, so the trip point is uncritical

* kick
XKP GP KICK VSS VSS sg13_hv_nmos w=0.5u l=20u         ; long channel limits the kick current
XKC GC KICK VSS VSS sg13_hv_nmos w=0.5u l=20u

* estimated wire loads
C1 sense VSS 10f
C2 KICK VSS 10f
.ends bgr_startup

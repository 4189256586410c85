* bgr_startup

* ENABLE and DISABLE come from the power-down buffers in bgr_support. In power-down they hold both
* mirror gates at VDD and keep the kick off, so the core rests in its zero-current state.
.subckt bgr_startup VDD VSS GP GC KICK ENABLE DISABLE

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
* In power-down a series device opens the inverter and KICK goes to VSS, while the weak pull-down keeps
* the sense node low, so the kick fires as soon as EN rises.
XNI KICK sense VSS VSS sg13_hv_nmos w=1u l=1u       ; long channel limits crossover current on the slow sense edge
XPI KICK sense gated VDD sg13_hv_pmos w=1u l=1u     ; sense swings rail to rail, so the trip point is uncritical
XPE gated DISABLE VDD VDD sg13_hv_pmos w=2u l=0.5u  ; wider than XPI, so the kick rises as before
XNE KICK DISABLE VSS VSS sg13_hv_nmos w=1u l=1u     ; kick off in power-down

* power-down pull-ups
XPUP GP ENABLE VDD VDD sg13_hv_pmos w=2u l=0.5u     ; 3 kOhm on, GP stays within 40 mV of VDD even against the kick
XPUC GC ENABLE VDD VDD sg13_hv_pmos w=2u l=0.5u

* kick
XKP GP KICK VSS VSS sg13_hv_nmos w=0.5u l=20u         ; long channel limits the kick current
XKC GC KICK VSS VSS sg13_hv_nmos w=0.5u l=20u

* estimated wire loads
C1 sense VSS 10f
C2 KICK VSS 10f
C3 gated VSS 2f
.ends bgr_startup

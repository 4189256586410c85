* bgr_startup

.subckt bgr_startup VDD VSS GP GC KICK

* PTAT sense copy
XMS sense GP VDD VDD sg13_hv_pmos w=20u l=4u          ; same size as the PTAT mirror, 2.4 uA or more when running

* weak pull-down
* A resistor rather than a long NMOS stack, so that every node has a DC path whatever VDD, and the pull-down
* current follows the inverter's threshold instead of (VDD - Vth) squared. XMS runs in triode once the core
* is up, so VDD over the whole string is also the static cost.
XRW1 sense weak1 VSS rppd w=0.5u l=100u b=14     ; 0.76 MOhm a section, 4.9 MOhm in all, 0.55 to 0.8 uA static
XRW2 weak1 weak2 VSS rppd w=0.5u l=100u b=14
XRW3 weak2 weak3 VSS rppd w=0.5u l=100u b=14
XRW4 weak3 weak4 VSS rppd w=0.5u l=100u b=14
XRW5 weak4 VSS VSS rppd w=0.5u l=120u b=29      ; the part that the hysteresis switch shorts

* ramp hold-off
* The string pulls the sense node down from the first few hundred millivolts of VDD, so without XCS the kick
* fires early in a fast ramp. The core then starts while the amplifiers have no headroom, reaches several
* times its running current near the end of the ramp, and VOUT overshoots by a third at fast.
XCS sense VDD cap_cmim w=26u l=26u                  ; 1 pF carries 0.36 uA on a 10 us ramp to 3.6 V, more than the string

* hysteresis
XMH weak4 KICK VSS VSS sg13_hv_nmos w=1u l=1u        ; shorts the last section while the kick is on, release at 1.6 times the trip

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

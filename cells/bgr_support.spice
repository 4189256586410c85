* bgr_support
* The bandgap's bias, trim drivers, start-up aids, supply hold and filters. They need no matching, so this
* leaf stays a schematic while bgr_core is drawn.

* EN is the IP's power-down pin, buffered here beside the trim drivers. ENABLE (high to run) and DISABLE
* (high in power-down) leave the leaf for the mirror-gate pull-ups and the detector's gate in bgr_startup,
* and ENABLE for the pass-gate switch in ldo_ea.
.subckt bgr_support VDD VSS GP VCP A SUMMED VREF IBP IBC KICK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4 EN ENABLE DISABLE

* trim drivers
XNI0 inverted0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.6u  ; small, the trim code changes rarely
XPI0 inverted0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNO0 DRIVE0 inverted0 VSS VSS sg13_hv_nmos w=1u l=0.6u  ; second stage keeps TRIM high as switch on
XPO0 DRIVE0 inverted0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNI1 inverted1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPI1 inverted1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNO1 DRIVE1 inverted1 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPO1 DRIVE1 inverted1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNI2 inverted2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPI2 inverted2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNO2 DRIVE2 inverted2 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPO2 DRIVE2 inverted2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNI3 inverted3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPI3 inverted3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNO3 DRIVE3 inverted3 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPO3 DRIVE3 inverted3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNI4 inverted4 TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPI4 inverted4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNO4 DRIVE4 inverted4 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPO4 DRIVE4 inverted4 VDD VDD sg13_hv_pmos w=1u l=0.5u

* power-down buffers
XNEI DISABLE EN VSS VSS sg13_hv_nmos w=1u l=0.6u        ; small, EN changes at most every few microseconds
XPEI DISABLE EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XNEO ENABLE DISABLE VSS VSS sg13_hv_nmos w=1u l=0.6u
XPEO ENABLE DISABLE VDD VDD sg13_hv_pmos w=2u l=0.5u    ; releases the pull-ups on GP, GC and the pass gate

* EN pull-down
* While the core runs, a copy of the cascode bias sinks a few tens of nanoamps from EN, and a pin left
* floating falls to the buffer's threshold. That bias is gone in power-down, where XNEK holds a pin that
* reads low at VSS. A long stack with its gates on VDD would draw as little, but 32 devices in series
* left the operating point without a solution.
XNEW EN nbias VSS VSS sg13_hv_nmos w=0.3u l=10u        ; 0.06 of XMN5's 1 uA, about 55 MOhm at 3.3 V
XNEK EN DISABLE VSS VSS sg13_hv_nmos w=0.3u l=10u      ; keeper, about 0.1 MOhm to VSS in power-down


* cascode bias
XMP5 nbias GP VDD VDD sg13_hv_pmos w=5u l=4u    ; no cascode, so VCP comes up as soon as GP is pulled low
XMN5 nbias nbias VSS VSS sg13_hv_nmos w=2u l=4u     ; long, so XMN6 holds 1 uA as VCP follows VDD
XMN6 VCP nbias VSS VSS sg13_hv_nmos w=2u l=4u
XMD6 stacked stacked diodes VDD sg13_hv_pmos w=14u l=2u  ; moderate overdrive, so VCP tracks the threshold
XMD7 VCP VCP stacked stacked sg13_hv_pmos w=14u l=2u ; two diodes keep the mirrors 0.3 V or more out of triode at every corner
* In power-down XMN6 stops, and the diodes' leakage would carry VCP up to VDD. The cascodes then block the
* mirrors after a wake-up until XMN6 has pulled VCP back down, and the core arrived at several times its
* current, with VOUT at 1.48 V at slow. The stack opens instead and VCP rests at VSS.
XEV diodes DISABLE VDD VDD sg13_hv_pmos w=4u l=0.5u    ; opens the diodes in power-down
XNV VCP DISABLE VSS VSS sg13_hv_nmos w=1u l=1u        ; VCP at VSS in power-down, the cascodes on
XCVCP VCP VDD cap_cmim w=26u l=26u             ; 1 pF against about 40 fF to VSS, VCP follows a VDD edge within 4%

* amplifier bias
* The bias copies see GP through a low-pass filter referred to VDD. Taken straight from GP, the bias current
* moves the amplifier's output stage sink and closes a positive feedback path that cancels the phase margin.
* The filtered node must follow VDD edges, because its error sets both amplifiers' tail and sink
* currents and the loops then need several microseconds to recover. XCF is therefore large against the
* node's 70 fF to VSS, and the filter devices are short enough to keep the pole and the start-up time.
XMF filtered VSS GP VDD sg13_hv_pmos w=0.5u l=16u     ; about 1 MOhm in triode
XMN filtered VDD GP VSS sg13_hv_nmos w=0.5u l=16u     ; keeps the filter conducting with GP near ground
XCF filtered VDD cap_cmim w=44u l=44u                ; 2.9 pF, pole near 50 kHz, filtered follows VDD within 2.5%
XMP8 IBP filtered VDD VDD sg13_hv_pmos w=5u l=4u     ; 1 uA to the PTAT amplifier
XMP9 IBC filtered VDD VDD sg13_hv_pmos w=5u l=4u     ; 1 uA to the CTAT amplifier

* amplifier bias floor
* The copies scale with the PTAT current, so after the kick releases at a few percent of it the amplifiers
* starve and the output stage sinks run away before the first stages recover. A fixed floor keeps both
* amplifiers fast at low core current and adds nothing to their offset, because tail and sink scale together.
* The floor is a resistor from VDD. A PMOS floor with its gate at VSS carried inversion charge that followed
* every VDD edge into the bias lines, and their diodes rectified a 10 MHz supply toggle into a 14 mV fall
* of VOUT's mean.
* The floors open in power-down at their VDD end, where the switch's channel follows VDD and couples
* nothing into the bias lines.
XEP floorp DISABLE VDD VDD sg13_hv_pmos w=1u l=0.5u
XEC floorc DISABLE VDD VDD sg13_hv_pmos w=1u l=0.5u
XFP floorp IBP VSS rppd w=0.5u l=242u b=31        ; 4 MOhm, 0.42 to 0.78 uA over corners and supply, 0.12 uA was too little at fast
XFC floorc IBC VSS rppd w=0.5u l=242u b=31

* start-up aids
* While the kick is on, source followers lift node A into the amplifiers' input range and feed both amplifier
* bias diodes directly. With A and B near ground both input pairs are off, and an output stage left on by its
* initial state can hold GP above the kick. Feeding the bias past the filter leaves no charge behind on it.
XKA VDD KICK A VSS sg13_hv_nmos w=0.5u l=10u          ; about 1 uA into stack A
XKBP VDD KICK IBP VSS sg13_hv_nmos w=0.5u l=20u     ; long, so the amplifiers start near their running bias
XKBC VDD KICK IBC VSS sg13_hv_nmos w=0.5u l=20u

* supply hold
* Below about 2Vbe plus 0.5 V of VDD the CTAT leg has no headroom, and the mirror copies once pushed
* several times their current into R3 while VDD rose slowly. While hold is high the summing node sits at
* ground and the core starts as before behind it. A divider of VDD drives a bandgap comparator, whose
* trip level is a Vbe with a small PTAT part, so the release follows the core's 2Vbe over temperature.
XEH divided DISABLE VDD VDD sg13_hv_pmos w=4u l=0.5u    ; opens the divider in power-down, under 2 kOhm on
XRH1 divided tap VSS rppd w=0.5u l=119.5u b=11       ; 741 kOhm, release 3 sigma clear of the core's headroom at ff and -40 C
XRH2 tap lower VSS rppd w=0.5u l=110u                ; 57 kOhm, shorted while held for hysteresis
XRH3 lower VSS VSS rppd w=0.5u l=89.1u b=5       ; 276 kOhm
* Both npn13G2 are diode-connected, so neither sees more than its own Vbe in any sequence. Matched NMOS
* followers on a common gate set the two diodes, and an NMOS diode of the same size lifts that gate
* one gate-source voltage above the tap. The thresholds cancel, and the diodes sit at the tap.
XEF fed DISABLE VDD VDD sg13_hv_pmos w=1u l=0.5u        ; opens the lift's feed in power-down
* The feed returns into the tap, and since it falls with the lift's gate-source voltage, the release at
* -40 C lies 66 mV lower at ff than at ss. The divider leaves room for that.
XRC fed lifted VSS rppd w=0.5u l=161u b=17         ; 1.5 MOhm, 0.25 to 0.4 uA into the tap at the trip
XNT lifted lifted tap VSS sg13_hv_nmos w=8u l=8u         ; lift
XNC1 drain1 lifted diode1 VSS sg13_hv_nmos w=8u l=8u     ; followers, 0.9 mV of Vth sigma against 54 mV of ΔVbe
XNC2 drain2 lifted diode2 VSS sg13_hv_nmos w=8u l=8u     ; matched to XNC1
XQH1 diode1 diode1 emitters VSS npn13G2 Nx=1 selft=0   ; unit device of the comparator
XQH2 diode2 diode2 delta VSS npn13G2 Nx=8 selft=0        ; eight times the area, wins at low current
XRHD delta emitters VSS rppd w=0.5u l=58.2u b=5  ; 180 kOhm, the two sides balance near 0.3 uA
XRHE emitters VSS VSS rppd w=0.5u l=56.5u b=5    ; 175 kOhm, adds the PTAT part of the trip level
* The followers' sources sit a Vbe above VSS, so their drains are mirrored into one node that swings
* rail to rail. Sensed goes high once the unit device wins.
XPH1 drain1 drain1 VDD VDD sg13_hv_pmos w=4u l=16u      ; long and large, 0.6 mV of Vth sigma at sub-uA
XPH2 sensed drain1 VDD VDD sg13_hv_pmos w=4u l=16u      ; unit device's current into sensed
XPH3 drain2 drain2 VDD VDD sg13_hv_pmos w=4u l=16u      ; matched to XPH1
XPH4 sunk drain2 VDD VDD sg13_hv_pmos w=4u l=16u        ; eight-unit device's current, turned below
XNM1 sunk sunk VSS VSS sg13_hv_nmos w=4u l=16u          ; long and large, 0.9 mV of Vth sigma
XNM2 sensed sunk VSS VSS sg13_hv_nmos w=4u l=16u        ; out of sensed
XNH hold sensed VSS VSS sg13_hv_nmos w=1u l=1u   ; inverter, hold is high while sensed is low
XPHI hold sensed VDD VDD sg13_hv_pmos w=1u l=1u  ; small, sensed swings rail to rail
XMY tap hold lower VSS sg13_hv_nmos w=1u l=1u    ; hysteresis switch
* In power-down the comparator has no divider, and the hold is set instead. A wake-up then releases it
* as a supply ramp that ends above the release level does, with the release delay and the bypass timer.
XES sensed DISABLE VSS VSS sg13_hv_nmos w=1u l=1u   ; hold and late high while EN is low

* release delay
* At fast the core starts by itself near 1.6 V of VDD, just below the release, and its CTAT leg
* overshoots for several microseconds. A slow inverter keeps the summing node at ground for 5 to 10 us
* after the release, and resets at once when hold rises.
XNL1 late sensed slow1 VSS sg13_hv_nmos w=0.5u l=10u   ; four in series for a sub-uA discharge
XNL2 slow1 sensed slow2 VSS sg13_hv_nmos w=0.5u l=10u
XNL3 slow2 sensed slow3 VSS sg13_hv_nmos w=0.5u l=10u
XNL4 slow3 sensed VSS VSS sg13_hv_nmos w=0.5u l=10u
XPL late sensed VDD VDD sg13_hv_pmos w=1u l=1u       ; fast reset
XCL late VSS cap_cmim w=52u l=52u                ; 4 pF, 5 to 10 us of delay
XHS SUMMED late VSS VSS sg13_hv_nmos w=4u l=1u   ; summing node to ground while held, 0.1 V at three times the mirror current

* supply edge coupling
* The cascode gates follow VDD by design, and their gate-drain capacitance kicks VREF on every supply edge.
* A capacitor at the summing node absorbs that charge.
XCV SUMMED VSS cap_cmim w=36u l=36u                  ; 1.9 pF, pole with R3 near 1.6 MHz
* Supply ripple reaches both stacks through the PTAT mirror, and each stack's diodes average its log.
* Stack B sits on R1 and sheds more of the ripple into its node capacitance than stack A does, so
* stack A's mean Vbe fell further and a 10 MHz toggle lowered the PTAT voltage by 0.2 mV at slow. A
* capacitor at node A evens out the ripple that reaches the two stacks' diodes.
XCA A VSS cap_cmim w=26u l=26u                       ; 1 pF, A's ripple falls from 44 to 9 mV peak to peak at slow

* reference filter
* The bandgap's amplifiers and mirrors carry flicker noise, which only a corner below the 10 Hz
* end of the noise band removes. XMR is a long PMOS in weak inversion whose gate follows a
* replica diode at a fixed current, so its channel resistance tracks the bias current instead of
* spreading by 10^4. It is 4.3 GOhm at tt and 3.9 GOhm at fast, but 15.6 GOhm at slow, where
* the replica's gate sits at 18 mV and leaves it no headroom below the summing node.
XMR VREF rgate smoothed smoothed sg13_hv_pmos w=0.5u l=70u    ; corner 0.5 Hz at tt, 0.13 Hz at slow with XCRF
XMRB rgate rgate SUMMED SUMMED sg13_hv_pmos w=20u l=1u   ; replica, 2800 times XMR's W/L
XMRS rgate rdiode VSS VSS sg13_hv_nmos w=0.5u l=40u      ; about 20 nA PTAT drawn from the summing node
XMRC SUMMED GP VDD VDD sg13_hv_pmos w=0.5u l=22u          ; returns the replica's current, which would lower VREF by 1 to 2 mV
* The sink copies XMRC through a matched PMOS and an NMOS diode. Two separate sources left a few nA
* in R3 that changed with temperature and raised the drift at tt from 7.9 to 11.4 ppm/C.
XMRD rdiode GP VDD VDD sg13_hv_pmos w=0.5u l=22u          ; matched to XMRC
XMRN rdiode rdiode VSS VSS sg13_hv_nmos w=0.5u l=40u      ; matched to XMRS
* Above the corner VREF is held by XCRF alone, and the error amplifier's input gate couples its tail
* node into it. The tail rises by about 0.13 V from no load to 5 mA, and VREF keeps its share of that
* step for the filter's time constant. At 80 pF that share moves VOUT by about 0.2 mV.
XCRF VREF VSS cap_cmim w=231u l=231u                   ; 80 pF
* XMR conducts far harder one way than the other, so supply ripple on the summing node would be
* rectified into VREF over seconds. Its source and well see the summing node through a low-pass near
* 100 kHz instead. The replica stays on the summing node, so no DC current flows in XRS.
XRS SUMMED smoothed VSS rppd w=0.5u l=80u b=11           ; 490 kOhm
XCS smoothed VSS cap_cmim w=47u l=47u                    ; 3.3 pF

* reference filter bypass
* The filter's time constant is a third of a second at tt and more than a second at slow, so a switch
* ties VREF to the summing node while the supply hold or the start-up kick acts, or a trim bit changes,
* and for 55 to 125 us after the last of them. Without it VREF would not follow a start-up, a restart
* from the zero-current state, a hold or a trim write.
* The timer charges from a copy of the PTAT current, so it only runs once the core is up.
XMBY SUMMED bypass VREF VSS sg13_hv_nmos w=2u l=1u       ; a few kOhm beside R3, VREF follows with about 4.5 us
XNQL quiet late VSS VSS sg13_hv_nmos w=1u l=1u           ; restarts the timer during the hold
XNQK quiet KICK VSS VSS sg13_hv_nmos w=1u l=1u           ; and while the kick is on
XPQ quiet GP VDD VDD sg13_hv_pmos w=0.5u l=20u           ; about 20 nA, a two-hundredth of the PTAT mirror
XCQ quiet VSS cap_cmim w=32u l=32u                       ; 1.5 pF, VREF settles to 0.1 mV before the switch opens
XNB bypass quiet VSS VSS sg13_hv_nmos w=1u l=1u          ; bypass is high while quiet is low
XPB bypass quiet VDD VDD sg13_hv_pmos w=1u l=1u          ; holds the bypass on from the first volts of a supply ramp
XNQE quiet edge VSS VSS sg13_hv_nmos w=1u l=1u           ; and on every trim write

* trim edge detector
* A code written after power-up moves the summing node at once. Each buffered bit is compared with a
* copy of itself delayed by an RC, and while any pair differs edge is high and restarts the timer.
* The pulse lasts 0.36 to 0.83 us over the corners, and XNQE empties quiet within 40 ns. All of it
* is static CMOS.
XRE0 DRIVE0 held0 VSS rppd w=0.5u l=80u b=11        ; 490 kOhm
XCE0 held0 VSS cap_cmim w=32u l=32u               ; 1.5 pF, the copy lags by 0.4 to 0.8 us
XNE0 lagging0 held0 VSS VSS sg13_hv_nmos w=1u l=0.6u   ; squares the delayed copy, inverted
XPE0 lagging0 held0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNF0 delayed0 lagging0 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPF0 delayed0 lagging0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNS0 same0 DRIVE0 delayed0 VSS sg13_hv_nmos w=1u l=0.6u   ; same is high while the bit equals its copy
XPS0 same0 inverted0 delayed0 VDD sg13_hv_pmos w=1u l=0.5u
XNT0 same0 inverted0 lagging0 VSS sg13_hv_nmos w=1u l=0.6u
XPT0 same0 DRIVE0 lagging0 VDD sg13_hv_pmos w=1u l=0.5u
XRE1 DRIVE1 held1 VSS rppd w=0.5u l=80u b=11
XCE1 held1 VSS cap_cmim w=32u l=32u
XNE1 lagging1 held1 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPE1 lagging1 held1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNF1 delayed1 lagging1 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPF1 delayed1 lagging1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNS1 same1 DRIVE1 delayed1 VSS sg13_hv_nmos w=1u l=0.6u
XPS1 same1 inverted1 delayed1 VDD sg13_hv_pmos w=1u l=0.5u
XNT1 same1 inverted1 lagging1 VSS sg13_hv_nmos w=1u l=0.6u
XPT1 same1 DRIVE1 lagging1 VDD sg13_hv_pmos w=1u l=0.5u
XRE2 DRIVE2 held2 VSS rppd w=0.5u l=80u b=11
XCE2 held2 VSS cap_cmim w=32u l=32u
XNE2 lagging2 held2 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPE2 lagging2 held2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNF2 delayed2 lagging2 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPF2 delayed2 lagging2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNS2 same2 DRIVE2 delayed2 VSS sg13_hv_nmos w=1u l=0.6u
XPS2 same2 inverted2 delayed2 VDD sg13_hv_pmos w=1u l=0.5u
XNT2 same2 inverted2 lagging2 VSS sg13_hv_nmos w=1u l=0.6u
XPT2 same2 DRIVE2 lagging2 VDD sg13_hv_pmos w=1u l=0.5u
XRE3 DRIVE3 held3 VSS rppd w=0.5u l=80u b=11
XCE3 held3 VSS cap_cmim w=32u l=32u
XNE3 lagging3 held3 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPE3 lagging3 held3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNF3 delayed3 lagging3 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPF3 delayed3 lagging3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNS3 same3 DRIVE3 delayed3 VSS sg13_hv_nmos w=1u l=0.6u
XPS3 same3 inverted3 delayed3 VDD sg13_hv_pmos w=1u l=0.5u
XNT3 same3 inverted3 lagging3 VSS sg13_hv_nmos w=1u l=0.6u
XPT3 same3 DRIVE3 lagging3 VDD sg13_hv_pmos w=1u l=0.5u
XRE4 DRIVE4 held4 VSS rppd w=0.5u l=80u b=11
XCE4 held4 VSS cap_cmim w=32u l=32u
XNE4 lagging4 held4 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPE4 lagging4 held4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNF4 delayed4 lagging4 VSS VSS sg13_hv_nmos w=1u l=0.6u
XPF4 delayed4 lagging4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNS4 same4 DRIVE4 delayed4 VSS sg13_hv_nmos w=1u l=0.6u
XPS4 same4 inverted4 delayed4 VDD sg13_hv_pmos w=1u l=0.5u
XNT4 same4 inverted4 lagging4 VSS sg13_hv_nmos w=1u l=0.6u
XPT4 same4 DRIVE4 lagging4 VDD sg13_hv_pmos w=1u l=0.5u
* edge is high while any bit differs from its copy
XPN0 edge same0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XPN1 edge same1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XPN2 edge same2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XPN3 edge same3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XPN4 edge same4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNN0 edge same0 stack1 VSS sg13_hv_nmos w=1u l=0.6u
XNN1 stack1 same1 stack2 VSS sg13_hv_nmos w=1u l=0.6u
XNN2 stack2 same2 stack3 VSS sg13_hv_nmos w=1u l=0.6u
XNN3 stack3 same3 stack4 VSS sg13_hv_nmos w=1u l=0.6u
XNN4 stack4 same4 VSS VSS sg13_hv_nmos w=1u l=0.6u


* estimated wire loads
C1 VREF VSS 20f
C2 VCP VSS 15f
C3 stacked VSS 5f
C4 nbias VSS 5f
C5 filtered VSS 10f
C6 IBP VSS 10f
C7 IBC VSS 10f
C8 tap VSS 10f
C9 lower VSS 5f
C10 hold VSS 5f
C11 sensed VSS 5f
C12 drain1 VSS 5f
C13 lifted VSS 5f
C14 diode1 VSS 2f
C15 diode2 VSS 2f
C16 emitters VSS 5f
C17 delta VSS 5f
C18 slow1 VSS 2f
C19 slow2 VSS 2f
C20 slow3 VSS 2f
C21 rgate VSS 5f
C22 quiet VSS 5f
C23 bypass VSS 5f
C24 rdiode VSS 5f
C25 EN VSS 20f
C26 DISABLE VSS 30f
C27 ENABLE VSS 60f                                   ; runs on to bgr_startup and ldo_ea
C28 divided VSS 2f
C29 fed VSS 2f
C30 floorp VSS 2f
C31 floorc VSS 2f
C32 diodes VSS 2f
C33 held0 VSS 3f
C34 held1 VSS 3f
C35 held2 VSS 3f
C36 held3 VSS 3f
C37 held4 VSS 3f
C38 lagging0 VSS 3f
C39 lagging1 VSS 3f
C40 lagging2 VSS 3f
C41 lagging3 VSS 3f
C42 lagging4 VSS 3f
C43 delayed0 VSS 3f
C44 delayed1 VSS 3f
C45 delayed2 VSS 3f
C46 delayed3 VSS 3f
C47 delayed4 VSS 3f
C48 same0 VSS 3f
C49 same1 VSS 3f
C50 same2 VSS 3f
C51 same3 VSS 3f
C52 same4 VSS 3f
C53 edge VSS 5f
C54 stack1 VSS 1f
C55 stack2 VSS 1f
C56 stack3 VSS 1f
C57 stack4 VSS 1f
C58 smoothed VSS 5f
C59 drain2 VSS 5f
C60 sunk VSS 5f
.ends bgr_support

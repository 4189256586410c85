# cutrail_ldo

cutrail_ldo is a 1.20 V low-dropout regulator with its own current-mode bandgap, on IHP SG13G2, for the
quiet analog supply of an optical-link receiver. It runs from the 3.3 V I/O rail (2.7 to 3.6 V, -40 to
125 C), which the SerDes logic beside it toggles, and delivers 0 to 5 mA into a 1 nF cap_cmim decoupling
load that sits outside the IP. Five trim pins set the bandgap's PTAT weight, and a code may be written at
any time. EN powers the IP down to leakage and wakes it within 50 us. Every device is a thick-oxide
sg13_hv MOS, an npn13G2, an rppd resistor or a cap_cmim, and every circuit is a hand-written SPICE
subcircuit in cells/.

```
    bgr_startup ── KICK ──► bgr_core ◄──── bgr_amp x2
        ▲                   stacks, mirrors,
        │ ENABLE,           R1 trim, R2, R3
        │ DISABLE            ▲ DRIVE[4:0]  │ SUMMED
        │                    │             ▼
        └─────────────────── bgr_support ◄──── EN, TRIM[4:0]
                             trim drivers, supply hold, bypass timer,
                             trim edge detector, VREF filter
                               │ VREF 0.60 V, IBIAS, ENABLE
                               ▼
                             ldo_ea ── gate ──► ldo_pass ──┬──► VOUT 1.20 V, 1 nF outside
                               ▲  (folded cascode,         │
                               │   Cc from VOUT)           │
                               └────── VFB 0.60 V ─────────┘
```

All cells run from VDD and VSS. bgr_core is drawn and extracted, and the other cells are schematics.

## Results

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, VOUT error at code 16 | at most 2.5% | 0.036% | tt | met |
| function_corners, VOUT error after trim | at most 2.5% | 0.174% | slow | met |
| output_high, 3 sigma of 30 samples | at most 1.23 V | 1.2059 V | slow | met |
| output_low, 3 sigma of 30 samples | at least 1.17 V | 1.1872 V | slow | met |
| drift, box method after trim | at most 60 ppm/C | 8.68 ppm/C | tt | met |
| trim_span at 27 C and 3.3 V | at least 12% | 12.15% | slow | met |
| trim_step at 27 C and 3.3 V | at most 0.4% | 0.3975% | slow | met |
| psrr_10k at 5 mA | at least 40 dB | 66.2 dB | fast | met |
| pm_0ma | at least 45 deg | 63.7 deg | fast | met |
| pm_100ua | at least 45 deg | 70.3 deg | fast | met |
| pm_5ma | at least 45 deg | 71.1 deg | fast | met |
| pm_gate_0ma, loop broken at the pass gate | at least 45 deg | 46.8 deg | fast | met |
| pm_gate_100ua | at least 45 deg | 46.4 deg | slow | met |
| pm_gate_5ma | at least 45 deg | 48.0 deg | slow | met |
| pm_ptat_loop | at least 45 deg | 70.1 deg | fast | met |
| pm_ctat_loop | at least 45 deg | 85.5 deg | fast | met |
| undershoot, 0.5 to 5 mA in 1 us | at most 300 mV | 61.8 mV | fast | met |
| startup, VOUT within 2% after a 10 us ramp | at most 50 us | 26.4 us | slow, 2.7 V | met |
| bandgap_startup, VREF within 2% | at most 50 us | 25.8 us | slow, 2.7 V | met |
| power at 3.3 V, 27 C, no load | at most 650 uW | 571 uW | tt | met |
| model_agreement, Verilog-A model against the extracted core | at most 4 mV | 0.53 mV | slow | met |
| model_drift, the model's drift after its own trim | at most 60 ppm/C | 8.1 ppm/C | fast | met |
| output_noise, 10 Hz to 100 kHz, no load and 5 mA | at most 60 uV | 52.1 uV | fast | met |
| startup_peak, VOUT during the 10 us ramp | at most 1.32 V | 1.2046 V | slow, 3.6 V | met |
| ramp_peak_10us, ramp_peak_100us, ramp_peak_1ms | at most 1.32 V | 1.2047 V | slow | met |
| slow_ramp, final VOUT after a 1 ms ramp | at least 1.128 V | 1.1937 V | fast | met |
| ramp_ends_peak, 1 ms ramps to 2.7 and 3.6 V at -40 and 125 C | at most 1.32 V | 1.2075 V | slow | met |
| ramp_ends_settle, VOUT 200 us after those ramps against its final value | at most 2% | 0.018% | slow | met |
| restart, final VOUT from the zero-current state, kick required | at least 1.128 V | 1.1936 V | fast | met |
| restart_peak, VOUT on that restart | at most 1.32 V | 1.2046 V | slow | met |
| detector_trip, lowest running PTAT copy over the trip current | at least 3 | 5.18 | slow, 3.6 V | met |
| detector_kick, kick current after release in a 5 mA supply step | at most 10 nA | 0.0019 nA | fast | met |
| supply_step_peak, VDD 3.6 to 2.7 V and back in 10 ns | at most 1.32 V | 1.2182 V | slow | met |
| supply_step_excursion, the same steps | at most 30 mV | 18.0 mV | fast | met |
| supply_toggle, 1 MHz and 10 MHz rail toggles | at most 2.5% | 0.99% | fast | met |
| toggle_vref_shift, long-run VREF under those toggles | at most 0.5 mV | 0.224 mV | fast | met |
| sense_loop, adaptive-bias loop gain, 30 samples | at most 0.1 | 0.0044 | fast | met |
| powerdown_current, EN low | at most 1 uA | 7.8 nA | tt | met |
| powerdown_current_fast | at most 10 uA | 0.159 uA | fast | met |
| powerdown_discharge, VOUT below 0.1 V after EN falls | at most 200 us | 36.2 us | slow | met |
| wakeup, VOUT within 2% after EN rises, no load and 5 mA | at most 50 us | 34.7 us | slow | met |
| wakeup_peak | at most 1.32 V | 1.2046 V | slow | met |
| en_pulse and en_ramp, final VOUT after a 1 us EN pulse and after EN rises past a ramp | at least 1.128 V | 1.1936 V | fast | met |
| en_pulse_peak and en_ramp_peak | at most 1.32 V | 1.2046 V | slow | met |
| trim_write, VOUT 200 us after code 0 or 31 is written | at most 0.1% | 0.023% | tt | met |
| stress_nmos_gate | at most 3.6 V | 4.0201 V | slow, 3.6 V | open |
| stress_pmos_gate | at most 3.6 V | 4.0201 V | slow, 3.6 V | open |
| stress_nmos_vds, stress_pmos_vds | at most 5.3 V | 4.22 V | slow | met |
| stress on the npn13G2 (Vce at most 1.4 V, Vcb 3.8 V, Veb 1.0 V, forward Vbe 1.6 V) | | 0.816 V Vce | slow | met |
| stress_npn_vce_enable, Vce while EN falls and rises at 2.7 and 3.6 V | at most 1.4 V | 0.803 V | slow | met |
| psrr_1m at 5 mA (stretch) | at least 20 dB | 45.2 dB | fast | met |
| output_untrimmed, 3 sigma of 30 samples (stretch) | 1.152 to 1.248 V | 1.1519 V | fast | missed |
| drift of the bandgap alone, signoff/bgr_core.toml | at most 60 ppm/C | 8.77 ppm/C | tt | met, listed |

All figures above come from one run of .ci/run on a clean clone of commit 094e936 (`signoff run` on
signoff/ldo.toml and signoff/bgr_core.toml), with bgr_core simulated from its extracted layout and the
other cells from their schematics, unless a row names another run. Corners are tt (3.3 V, 27 C), slow
(ss, 2.7 V, -40 C, worst-case passives and bipolars) and fast (ff, 3.6 V, 125 C, best case). Worst means
the worst value over the corners that the row runs at. The verdict of both configurations is SIGNOFF
OPEN, with every open row in signoff/pending. The run took 25 minutes on eight cores
(doc/notes/bench-cpu-times.md). Against the CI run of 36e0c83, the supply hold's longer divider lowered
the power by 3 uW, and the hold's later release moved the start-up and wake-up times at fast by up to
0.7 us. The datasheet,
doc/datasheet.rst, gives the same run as minimum, typical and maximum with its curves.

## Use

```
make setup extract && signoff run signoff/ldo.toml   # the regulator with the drawn core, every row
make test                                            # what CI runs: tests, layout, both configurations
```

The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. signoff/pending lists
what is not met or not built yet, with its best figure, and CI prints it.

## More figures from the same run

The two gate-stress rows are open because devices whose gates swing rail to rail see the whole 3.6 V
supply, and when EN falls with 1 ns edges the start-up detector's sense node is carried 0.42 V above VDD,
so its inverter sees 4.02 V at slow (Device voltages below). The planted circuit faults, a missing kick,
two trim bits that drive each other's switches, R2 drawn 3.2% long, a detector inverter left ungated in
power-down and a trim edge detector left unconnected, fail their rows (restart, trim_step, model_drift,
powerdown_current and trim_write) in the same run, and the planted layout fault, an npn unit of stack B
wired to stack A, fails LVS of the drawn core.

The same run prints these figures beside the rows.

| Figure | tt | slow | fast |
|---|---|---|---|
| load regulation, 0 to 5 mA | 0.048 mV/mA | | |
| line regulation, 2.7 to 3.6 V, no load and 5 mA | 0.09 and -0.05 mV/V | | |
| settling into 1% after the load step's rise and fall | 1.10 and 1.12 us | 1.09 and 1.10 us | 1.15 and 1.16 us |
| VOUT's mean shift during the supply toggles | 0.09 mV | 0.10 mV | 0.07 mV |
| supply step excursion at no load and 5 mA | 14.1 and 13.7 mV | 13.7 and 10.6 mV | 14.6 and 18.0 mV |
| supply current with EN low | 7.8 nA | 6.0 nA | 158.6 nA |
| wake-up time, no load and 5 mA | 25.8 and 25.2 us | 34.7 and 34.1 us | 19.2 and 18.7 us |
| trim write error, to code 0 and to 31 | 0.023 and 0.021% | 0.016 and 0.012% | 0.013 and 0.002% |
| XMR's resistance at zero bias | 4.3 GOhm | 15.6 GOhm | 3.9 GOhm |

| Output noise, 10 Hz to 100 kHz | tt | slow | fast |
|---|---|---|---|
| no load | 45.5 uV rms | 41.0 uV rms | 52.1 uV rms |
| 5 mA | 31.5 uV rms | 27.9 uV rms | 36.7 uV rms |
| density at 1 kHz, no load | 292 nV/√Hz | 263 nV/√Hz | 330 nV/√Hz |

The drawn core's configuration, signoff/bgr_core.toml, holds one row, the drift of the bandgap alone
after a trim of VREF to 0.600 V at 27 C and 3.3 V, at most 60 ppm/C. Its bench simulates bgr_core from
its extraction and the other bandgap leaves as schematics (`signoff sim signoff/bgr_core.toml bandgap
--corner X`). The corners set the process and the passives, and the bench holds the supply at 3.3 V.
Sign-off holds a row of this kind to the layout of every leaf it lists, so the row stays in
signoff/pending, met, while bgr_support, bgr_amp and bgr_startup are schematics.

| Bandgap alone at 3.3 V | tt | slow | fast |
|---|---|---|---|
| code | 16 | 15 | 17 |
| VREF at 27 C | 600.11 mV | 601.01 mV | 600.48 mV |
| drift, box method | 8.77 ppm/C | 7.61 ppm/C | 6.72 ppm/C |

## Design

The bandgap sums a PTAT and a CTAT current into R3. Two stacks of two diode-connected npn13G2, with 2
unit devices a level in stack A and 16 in stack B, put 2·NF·VT·ln 8 across R1 at the foot of stack B.
The PTAT amplifier holds the tops of the stacks equal, and the CTAT amplifier copies stack A's voltage
onto R2. Cascoded mirrors copy both currents into R3, which gives 0.600 V. R2/R1 (6.53) and R3 come from
a DC temperature sweep of the core with the kit's models. The five TRIM pins switch rppd segments of R1
through thick-oxide NMOS to VSS, so a trim at 27 C sets the PTAT weight, and with it both the level and
the drift. A long PMOS in weak inversion, XMR, whose gate follows a replica diode, and 80 pF filter VREF
with a corner between 0.13 and 0.5 Hz, below the noise band. XMR's resistance is 4.3 GOhm at tt, 15.6 at
slow and 3.9 at fast (rectify bench). A switch ties VREF to the summing node while the supply hold or the
kick acts, or a trim pin changes, and for 55 to 125 us after the last of them, so VREF follows every
start and every trim write.

The core cannot regulate below about 2Vbe plus 0.5 V of VDD, and on a slow supply ramp it once ran at
several times its current there and lifted VREF and VOUT with it. A supply hold therefore keeps the
summing node at ground until VDD passes a level that follows the core's 2Vbe, and for 5 to 10 us after
that. A divider of VDD drives a small bandgap comparator of two diode-connected npn13G2, which matched
NMOS followers set from the divider tap, so neither sees more than its own Vbe. On 1 ms ramps the release
lies between 2.44 V (fast) and 2.51 V (slow) at -40 C and between 1.96 and 2.04 V at 125 C (ramps bench),
at least 3.5 sigma of mismatch above the VDD at which the core leaves its high-current state. Its 8 to 10%
hysteresis keeps a running regulator from re-arming it (doc/notes/supply-hold-release-cold.md). The core and the start-up kick run behind the hold. The start-up detector senses a copy of the
PTAT current and fires a current-limited kick on the mirror gates while that current is low. Its trip
current stays five times or more below the lowest running copy at every corner and at codes 0 and 31.

The regulator is a PMOS-input folded-cascode error amplifier driving a 1.32 mm sg13_hv PMOS pass device,
with an rppd divider of gain two whose four 3 kOhm units keep the pass device at 100 uA or more. The loop
is compensated by 10 pF from VOUT into the folded cascode's low-impedance node, with no capacitor from
VOUT to the pass gate, and the amplifier's bias rises with load through a 1:264 replica of the pass
device. The folding sinks run at low gm/Id on long devices against a no-load tail that is not small beside
them, so the amplifier's offset hardly moves between no load and 5 mA, and the no-load trim holds at full
load. A 0.73 pF capacitor from VDD into the output side's folding node carries each supply edge to the
pass gate through the cascode, so the gate follows VDD when the neighbouring logic toggles the rail. The
NMOS cascode bias is low-passed over about 1.5 us, so the overshoot of IBIAS on a restart from the
zero-current state does not lift the folding nodes onto the tail and leave the pass gate low. The design
review's findings and the test that covers each are in doc/design_review.rst, and each design failure met
on the way has a note in doc/notes/.

## Modes

### Power-down

EN is a VDD-level input, high to run, with a weak pull-down inside, so an open pin leaves the IP off.
Two inverters in bgr_support buffer it into ENABLE and DISABLE. With EN low, pull-ups hold both mirror
gates of the core at VDD, the start-up detector's inverter is opened by a series PMOS and KICK is held at
VSS, switches open the supply hold's divider, the amplifier bias floors and the cascode bias diodes, the
hold is set, and the error amplifier holds the pass gate at VDD. The detector's weak pull-down stays
connected, so the sense node is low when EN rises. No resistor from VDD stays connected, and the IP
draws leakage only. The set hold grounds the summing node and the bypass ties VREF to it, so each
wake-up starts from VREF at 0 V whatever the length of the power-down, and the divider discharges VOUT.

When EN rises, the kick fires at once, the hold lets go since VDD is already past its release level,
and the bypass runs from the later of the two. A wake-up is thus a start on a supply ramp that has
already ended, from the zero-current state. The enable bench adds a 1 us pulse of EN low in regulation
and a supply ramp with EN low followed by EN rising (doc/notes/power-down.md).

### Trim written at any time

Each buffered trim bit charges 1.5 pF through 490 kOhm, and a transmission-gate exclusive-nor of the bit
and its delayed copy is low for about half a microsecond after either edge. A five-input NAND of the
five gates restarts the bypass timer through XNQE. It is static CMOS and draws nothing between writes.
The bypass then ties VREF to the summing node and lets go 55 to 125 us after the write, so VOUT reaches
the new code's level within 0.1% in 200 us, and the trim procedure writes its codes at a steady supply
(doc/trim.rst, doc/notes/trim-write-settling.md).

### Supply ripple and the filter

XMR conducts far harder one way than the other, so supply ripple on the summing node would be rectified
into VREF over seconds. Its source and well see the summing node through 490 kOhm and 3.3 pF, a corner
near 100 kHz, and 1 pF on node A, the top of stack A, evens the ripple that the 10 MHz toggle puts on the
two stacks. The rectify bench holds VREF at three levels under the toggle bench's toggles, averages
XMR's current over a period and finds where it crosses zero, which is where VREF would settle after
seconds (doc/notes/reference-filter-rectification.md).

## Ports and cells

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | I/O rail |
| VSS | ground | 0 V | substrate tie |
| VOUT | output | 1.20 V, 0 to 5 mA | 1 nF cap_cmim load outside the IP |
| TRIM0 to TRIM4 | input | 0 or VDD | TRIM4 is the MSB, code 16 is the untrimmed default, VOUT rises with the code, a code may be written at any time |
| EN | input | 0 or VDD | high runs the IP, low powers it down, held low by a weak pull-down when open |

| Cell | Ports in order |
|---|---|
| bgr_core | VDD VSS GP GC VCP A B C SUMMED PTAT IBIAS DRIVE0 to DRIVE4 |
| bgr_support | VDD VSS GP VCP A SUMMED VREF IBP IBC KICK TRIM0 to TRIM4 DRIVE0 to DRIVE4 EN ENABLE DISABLE |
| bgr_amp | VDD VSS INP INN OUT IBIAS FIRST |
| bgr_startup | VDD VSS GP GC KICK ENABLE DISABLE |
| ldo_ea | VDD VSS INP INN OUT CC IBIAS ISENSE ENABLE |
| ldo_pass | VDD VSS GATE VOUT VFB ISENSE |
| bgr | VDD VSS VREF IBIAS TRIM0 to TRIM4 EN ENABLE |
| cutrail_ldo | VDD VSS VOUT TRIM0 to TRIM4 EN |

The plan's bgr_core is two leaves. bgr_core holds what must match and is drawn: both npn stacks, the R1
trim network with its switches, R2, R3, and the PTAT and CTAT mirrors with their cascodes. bgr_support
holds the cascode bias, the trim drivers and edge detector, the amplifier bias, the start-up aids, the
supply hold, the power-down switches, the capacitors and the VREF filter, and stays a schematic. Between
them run the cascode gate VCP, the summing node SUMMED and the five switch gates DRIVE0 to DRIVE4. PTAT,
the top of R1, is a port so that the benches can read the PTAT voltage of the drawn core. IBP and IBC
carry the amplifiers' bias currents, and KICK lets bgr_support feed stack A and both amplifier biases
while the start-up kick is on. bgr_amp brings out its first stage as FIRST, and bgr holds each loop's
Miller capacitor and zero resistor, so one amplifier cell serves both loops. bgr passes ENABLE from
bgr_support to ldo_ea.

## Device voltages

The kit's process specification (HV-NMOS and HV-PMOS sections) rates the thick-oxide MOS at a VGS of 3.3 V
at 27 C, for L of at least 0.6 um (NMOS) and 0.5 um (PMOS). Every device here is drawn at those lengths or
longer, but the IP runs up to 3.6 V, and some gates still see the whole supply. The stress bench prints
the largest |Vgs|, |Vgd| and |Vds| of every device over the start-up ramps, the 10 ns supply steps, the
restart from the zero-current state, and EN falling in regulation and rising again at 2.7 and 3.6 V. The
EN cases also run at 3.6 V at slow and tt, so the table gives the largest figure over the three corners
of the CI run. These exceed 3.3 V:

| Cell | Devices | Largest | When |
|---|---|---|---|
| bgr_startup | detector XNI and XPI | 4.02 V | EN falling, when XPUP lifts GP within 10 ns and XMS's gate-drain capacitance carries the sense node 0.42 V above VDD |
| bgr_support | supply-hold inverters XNH, XPHI, XPL and XNL1 | 3.76 V | EN rising, when sensed dips 0.16 V below VSS |
| bgr_support | XES, XNV, XNL2 to XNL4, XMY and XHS | 3.50 to 3.66 V | EN's edges |
| bgr_startup | XNE, weak pull-down XMW1 to XMW8, XMH, kick XKP and XKC, XPE, pull-ups XPUP and XPUC | 3.66 V | EN's edges, and the stack's inner nodes float (T11, open) |
| bgr_support | EN buffers XNEI, XPEI, XNEO and XPEO, keeper XNEK, power-down switches XEV, XEP, XEC, XEH and XEF | 3.66 V | EN's edges, their gates swing rail to rail |
| bgr_amp | input devices XMI2 | 3.64 V gate to drain | EN falling and the zero-current state |
| bgr_support | kick aids XKA, XKBP and XKBC | 3.64 V gate to drain | EN falling, with the kick off |
| bgr_support | XPQ, XMRC, XMF | 3.62 V | EN falling and the zero-current state |
| bgr_support | trim edge detector (XNE0 to XPT4, XNN0 to XPN4), XNQE, and the bypass timer XNQL, XNQK, XNB and XPB | 3.61 V | always, their gates swing rail to rail |
| ldo_ea | XMPD | 3.61 V | EN falling |
| ldo_pass | pass devices | 3.60 V gate to drain | while the gate is held at VDD, in power-down and before VOUT rises |
| bgr_support, bgr_core | trim inverters (XNI, XPI, XNO, XPO), switches XMT and the bypass XMBY | 3.60 V | always, their gates swing rail to rail |
| bgr_support, bgr_core | cascode bias XMP5 and XMN6, mirror cascodes, XNEW, XMRD, bias copies XMP8 and XMP9 | 3.40 to 3.50 V | EN falling and the zero-current state |
| bgr_amp, ldo_pass | XMS in each | 3.43 to 3.54 V gate to drain | EN falling and the zero-current state |
| bgr_support | comparator mirror XPH2 | 3.45 V gate to drain | EN's edges |
| ldo_ea | cascodes XMCN and XMCP, bias devices, XMPU | 3.32 to 3.43 V | the zero-current state |

In regulation, no analog gate in ldo_ea or ldo_pass has more than 3.3 V from gate to source. Every
npn13G2 is diode-connected, and none sees more than 0.82 V from collector to emitter in any of the
bench's cases. The rows stress_nmos_gate and stress_pmos_gate hold the gates at the supply's 3.6 V and
stay open in signoff/pending, with their figures. In power-down the pass devices and every device whose
gate sits at a rail see the whole supply, as in the zero-current state.

## Layout

bgr_core is drawn by layout/bgr_core.py, a klayout.db script that places the kit's PCells with the sizes
and nets of the instance lines in cells/bgr_core.spice and wires them with straight runs. `make layout`
writes build/gds/bgr_core.gds and `make layout-plot` the picture below. Every terminal reaches a Metal3
track beside its row on a Metal2 stub, and nets that span rows run on Metal4 spines at the left edge. The
rest of the bandgap and the regulator stay schematics. Before they are drawn, the devices longer than the
kit's 10 um PCell limit must be split in series: XMF, XMN, XKBP, XKBC and the reference filter's XMR,
XMRS, XMRN, XMRC, XMRD and XPQ in bgr_support, the input pair of bgr_amp, and XMW1 to XMW8, XKP and XKC in
bgr_startup.

| Part | Drawing |
|---|---|
| npn13G2 array | 8 x 8 units at 7.2 x 7.6 um, a ring of 28 dummies with every terminal on VSS. Stack A's two levels sit on the two diagonals of the centre 2 x 2, and stack B's levels fill the rest in a checkerboard, so each level is point-symmetric about the centre. A substrate tie runs between the two middle rows. |
| PTAT mirror | XMP1 to XMP4 as 10 um fingers in the order D 1 2 3 4 4 3 2 1 D, their cascodes the same in the next row |
| CTAT mirror | XMP6 and XMP7 as 5 um fingers in two rows that are point-symmetric together, XMC6 and XMC7 as 3.5 um fingers in one mirror-symmetric row, dummies at both ends |
| resistors | the R1 string in one row and XRD6, XRD7, R2 and R3 in another, each serpentine as its instance line gives it, stripes upright, a grounded dummy stripe at each end |
| trim switches | XMT0 to XMT4 as their two-finger PCells, between two substrate ties |
| ties | ptap1 strips beside the switches, above, below and across the middle of the array, an ntap1 strip under each mirror row in the one NWell |

The resistors are strips of one width for each kind (1 um for R1's fixed part, R2, R3 and the CTAT
degeneration, 0.5 um for the trim branches) and of nearly one length, 25 to 36 um, each resistor drawn as
the kit's serpentine of equal stripes. They are not cut from one unit stripe. A whole number of 30 um
stripes sets R2 only to within 2.2%, and R2 made 1% longer raises the bandgap's drift at tt from 7.95 to
42.0 ppm/C (`signoff sim signoff/bgr_core.toml bandgap --corner tt --schematic`). The trim steps also need
their branch conductances to about 0.1% to keep the largest step under 0.4% (0.3975% now). Each stripe
length therefore keeps its resistor's effective length as designed, to within the 10 nm grid.

`signoff run signoff/bgr_core.toml --only drc,lvs,pex` passes with zero DRC errors and an LVS match. The
core is 87 x 259 um (bgr_core.area_um2 = 22500). Magic extracts 1057 fF of wiring capacitance, of which
the simulated netlist keeps 712 fF (bgr_core.wiring_fF), both from the CI run. Both configurations
simulate the core from that netlist, which `make extract` writes from Magic's. It drops the dummies and
the resistor bodies that Magic leaves as nets of their own, joins the MOS fingers and restores the
npn13G2's selft=0, so it simulates three times faster than Magic's and finds the operating point at every
corner (doc/notes/bgr-core-extracted-sim-time.md, doc/notes/bgr-core-extracted-operating-point.md).

The table below sets each row's worst figure on the extracted core, from the CI run of commit c587f7e,
beside the same row on the schematics, from `make schematic` on the same commit (every bench of
signoff/ldo.toml with `--schematic`). `make compare` writes it from the two runs. bgr_core's schematic
carries no estimated wire loads, since LVS compares it with the layout. The mismatch rows differ by more
than the others because the extracted netlist lists its devices in another order, and each sample then
draws other values for each device. Later commits added operating-point hints for the power-down
devices and a tighter tolerance for the regulation bench's DC grid. The hints lowered the trim bench's
drift by 0.6 ppm/C at tt (doc/notes/trim-dc-sweeps.md), so the Results section's drift differs from this
table's. Since then the supply hold's comparator has become diode-connected, its divider and devices
have grown, the stress bench has gained EN falling and rising, and the ramps bench has been added. This
table's stress rows are therefore those of the earlier circuit and bench, and it has no row
stress_npn_vce_enable, ramp_ends_peak or ramp_ends_settle. The Results section gives the present figures.

| Row | Limit | Schematic | Extracted core |
|---|---|---|---|
| function_typical | at most 2.5 % | 0.01333 % (tt) | 0.03139 % (tt) |
| function_corners | at most 2.5 % | 0.1741 % (slow) | 0.1737 % (slow) |
| output_high | at most 1.23 V | 1.208 V (fast, 3sigma of 30 samples) | 1.208 V (fast, 3sigma of 30 samples) |
| output_low | at least 1.17 V | 1.187 V (slow, 3sigma of 30 samples) | 1.188 V (slow, 3sigma of 30 samples) |
| drift | at most 60 ppm/C | 9.288 ppm/C (tt) | 9.267 ppm/C (tt) |
| trim_span | at least 12 % | 12.15 % (slow temp=27 vdd=3.3) | 12.15 % (slow temp=27 vdd=3.3) |
| trim_step | at most 0.4 % | 0.3975 % (tt temp=27 vdd=3.3) | 0.3975 % (slow temp=27 vdd=3.3) |
| psrr_10k | at least 40 dB | 66.24 dB (fast) | 66.24 dB (fast) |
| pm_0ma | at least 45 deg | 63.72 deg (fast) | 63.72 deg (fast) |
| pm_100ua | at least 45 deg | 70.25 deg (fast) | 70.25 deg (fast) |
| pm_5ma | at least 45 deg | 71.09 deg (fast) | 71.09 deg (fast) |
| pm_ptat_loop | at least 45 deg | 70.77 deg (fast) | 70.07 deg (fast) |
| pm_ctat_loop | at least 45 deg | 86.42 deg (fast) | 85.55 deg (fast) |
| undershoot | at most 300 mV | 61.84 mV (fast) | 61.84 mV (fast) |
| startup | at most 50 us | 25.95 us (slow vdd=2.7) | 26.14 us (slow vdd=2.7) |
| bandgap_startup | at most 50 us | 25.31 us (slow vdd=2.7) | 25.5 us (slow vdd=2.7) |
| power | at most 650 uW | 570.3 uW (tt) | 570.2 uW (tt) |
| model_agreement | at most 4 mV | 0.5308 mV (slow) | 0.5392 mV (slow) |
| psrr_1m (stretch) | at least 20 dB | 45.06 dB (fast) | 45.15 dB (fast) |
| output_untrimmed (stretch) | 1.152 to 1.248 V | 1.248 V (slow, 3sigma of 30 samples) | 1.148 V (fast, 3sigma of 30 samples) |
| startup_peak | at most 1.32 V | 1.205 V (slow vdd=3.6) | 1.205 V (slow vdd=3.6) |
| pm_gate_0ma | at least 45 deg | 46.82 deg (fast) | 46.82 deg (fast) |
| pm_gate_100ua | at least 45 deg | 46.44 deg (slow) | 46.44 deg (slow) |
| pm_gate_5ma | at least 45 deg | 48.04 deg (slow) | 48.04 deg (slow) |
| restart | at least 1.128 V | 1.194 V (fast) | 1.194 V (fast) |
| detector_trip | at least 3 | 5.183 (slow vdd=3.6) | 5.183 (slow vdd=3.6) |
| detector_kick | at most 10 nA | 0.001863 nA (fast) | 0.001863 nA (fast) |
| slow_ramp | at least 1.128 V | 1.194 V (fast) | 1.194 V (fast) |
| ramp_peak_10us | at most 1.32 V | 1.205 V (slow) | 1.205 V (slow) |
| ramp_peak_100us | at most 1.32 V | 1.205 V (slow) | 1.205 V (slow) |
| ramp_peak_1ms | at most 1.32 V | 1.205 V (slow) | 1.205 V (slow) |
| supply_step_peak | at most 1.32 V | 1.218 V (slow) | 1.218 V (slow) |
| restart_peak | at most 1.32 V | 1.205 V (slow) | 1.205 V (slow) |
| stress_nmos_gate | at most 3.6 V | 3.619 V (fast) | 3.619 V (fast) |
| stress_pmos_gate | at most 3.6 V | 3.611 V (fast) | 3.61 V (fast) |
| stress_nmos_vds | at most 5.3 V | 4.203 V (slow) | 4.219 V (slow) |
| stress_pmos_vds | at most 5.3 V | 3.611 V (fast) | 3.61 V (fast) |
| stress_npn_vbe | at most 1.6 V | 0.8124 V (slow) | 0.8158 V (slow) |
| stress_npn_veb | at most 1 V | 0.001811 V (slow) | 0.1435 V (slow) |
| stress_npn_vcb | at most 3.8 V | 0.4624 V (fast) | 0.4624 V (fast) |
| stress_npn_vce | at most 1.4 V | 1.088 V (slow) | 1.088 V (slow) |
| supply_toggle | at most 2.5 % | 0.9862 % (fast) | 0.9873 % (fast) |
| supply_step_excursion | at most 30 mV | 17.97 mV (fast) | 17.96 mV (fast) |
| sense_loop | at most 0.1 | 0.004418 (fast sample 17) | 0.004407 (fast sample 14) |
| model_drift | at most 60 ppm/C | 8.098 ppm/C (fast) | 8.108 ppm/C (fast) |
| output_noise | at most 60 uV | 52.13 uV (fast) | 52.13 uV (fast) |
| powerdown_current | at most 1 uA | 0.007746 uA (tt) | 0.007761 uA (tt) |
| powerdown_current_fast | at most 10 uA | 0.1588 uA (fast) | 0.1581 uA (fast) |
| powerdown_discharge | at most 200 us | 36.15 us (slow) | 36.15 us (slow) |
| wakeup | at most 50 us | 34.72 us (slow) | 34.64 us (slow) |
| wakeup_peak | at most 1.32 V | 1.205 V (slow) | 1.205 V (slow) |
| en_pulse | at least 1.128 V | 1.194 V (fast) | 1.194 V (fast) |
| en_pulse_peak | at most 1.32 V | 1.205 V (slow) | 1.205 V (slow) |
| en_ramp | at least 1.128 V | 1.194 V (fast) | 1.194 V (fast) |
| en_ramp_peak | at most 1.32 V | 1.205 V (slow) | 1.205 V (slow) |
| trim_write | at most 0.1 % | 0.02231 % (tt) | 0.02291 % (tt) |
| toggle_vref_shift | at most 0.5 mV | 0.22 mV (fast) | 0.2239 mV (fast) |

![bgr_core layout](doc/plots/bgr_core_layout.png)

## Model, error budget and trim

model/cutrail_ldo.va models the whole regulator in Verilog-A. The model bench fits it at each corner from
runs of the blocks alone and compares it with the trimmed transistor regulator from -40 to 125 C at 0 and
5 mA (doc/model.rst). `make yield` runs it over every code and temperature and over 10,000 mismatch
samples drawn with the error budget's sigmas. Every sample stays within ±2.5% after trim, with output_high
and output_low at 1.2068 and 1.1899 V, against 1.2079 and 1.1890 V over 300 transistor samples at tt
(`signoff sim signoff/ldo.toml trim --corner tt --samples 300`, extracted core). Both runs predate the
power-down and trim-write devices and have not been repeated since.

`python3 -m cutrail.budget` prints the error budget of VOUT (doc/error_budget.rst). Its untrimmed sigma is
1.21%, and what the one-temperature trim leaves is 0.27% at no load and 0.30% at 5 mA at 125 C, one sigma.
The 300 transistor samples give 1.33%, 0.29% and 0.32%. The trim step table comes from the kit's VBIC and
rppd laws (`python3 -m cutrail.budget --table`), and doc/trim.rst gives the production trim with its
timing, the meter's accuracy and the pass and fail limits.

The crossings of process, temperature, supply and the passive corners are in doc/crossings.md, from
`make crossings` on the present circuit, where every run is measured.

The plots below come from `make datasheet` on the CI run (extracted core). The datasheet holds the rest.

| Start-up | Wake-up | Trim write |
|---|---|---|
| ![start-up](doc/plots/startup.png) | ![wake-up](doc/plots/wakeup.png) | ![trim write](doc/plots/trim_write.png) |

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, with the kit's OSDI models |
| OpenVAF | compiles the Verilog-A model for ngspice (the model bench compiles it in its run folder) |
| IHP SG13G2 kit under $PDK_ROOT | models, and the PCells and rule decks of the drawn core |
| Python 3 with numpy, matplotlib, pytest and klayout | measurements, the trim procedure, plots, tests, the layout script and the layout rule script (requirements.txt) |

`make datasheet`, after a whole run of signoff/ldo.toml, writes the datasheet's curves to doc/plots and
its table of characteristics and trim table to doc/characteristics.rst and doc/trim_table.rst. `make
model` compiles the Verilog-A model into build/model, and `make yield` runs the model's code table and its
10,000 mismatch samples, outside CI. `make test` sets up the Python packages, runs the tests in tests/,
draws the core and checks it with the project's own LU.b and wide-line spacing script (`make rules`,
compared with the kit's deck in doc/notes/rule-script.md), extracts it, and then runs `signoff run` whole
on signoff/ldo.toml and signoff/bgr_core.toml. CI runs .ci/run, which installs what it needs, runs `make
test` and prints signoff/pending. `make crossings` runs the bandgap's, the regulator's and the start-up's
shortest benches at the crossings of process, temperature, supply and the passive corners on the
schematics, outside CI, and doc/crossings.md records its last run.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per file, hand-written SPICE |
| benches/ | ngspice decks for signoff, and the operating-point hints they share |
| cutrail/ | Python measurements, the trim procedure, the stress scan and the model's fit (command benches), the error budget, the yield run, the datasheet's plots and tables, and the crossings table |
| model/ | cutrail_ldo.va, the Verilog-A model of the regulator |
| layout/ | the script that draws bgr_core, the one that plots a GDS, the simulated netlist's clean-up and the own rule script |
| signoff/ | ldo.toml, bgr_core.toml for the drawn core, the copies of the locked limits, and pending |
| crossings/ | the configuration of the crossings, kept outside signoff/ because CI runs every configuration there |
| doc/ | datasheet.rst, model.rst, error_budget.rst, trim.rst, design_review.rst, design notes, crossings.md, plots |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

# Output noise

The noise bench integrated 146, 131 and 180 uV rms from 10 Hz to 100 kHz at tt, slow and fast at
5 mA, and 156 to 193 uV at no load. Most of it was the bandgap's flicker noise, which the reference
filter's 80 kHz corner left in the band, and the rest the error amplifier's white noise at its small
no-load currents. We now filter VREF with a corner below 1 Hz, bypassed while the bandgap starts, and
run the error amplifier's input stage at more current against a larger minimum load.

## Where the noise came from

The breakdown comes from ngspice's `.noise` with a points-per-summary argument, which writes every
noise generator's integral into the second noise plot. The OSDI devices' own totals there carry other
devices' values, so we sum the squares of each device's generators instead. Those sums add up to the
bench's integral to within 0.1%. The table gives each group's integral from 10 Hz to 100 kHz at VOUT
(schematic, every cell from its schematic, on the circuit as found).

| Group | tt, no load | tt, 5 mA | fast, no load | fast, 5 mA |
|---|---|---|---|---|
| PTAT amplifier (XML1, XML2, XMI1, XMI2) | 114 uV | 113 uV | 147 uV | 144 uV |
| core mirrors and resistors | 71 uV | 70 uV | 83 uV | 82 uV |
| error amplifier | 60 uV | 31 uV | 71 uV | 36 uV |
| reference filter resistor XRF | 47 uV | 47 uV | 54 uV | 54 uV |
| CTAT amplifier | 16 uV | 16 uV | 20 uV | 20 uV |
| rest of the bandgap | 12 uV | 12 uV | 18 uV | 18 uV |
| divider and pass device | 7 uV | 7 uV | 7 uV | 7 uV |
| total | 156 uV | 146 uV | 193 uV | 180 uV |

The PTAT amplifier's input pair and load mirror alone gave 59% of the power. Their flicker noise
appears across R1 and reaches VREF gained by about R3/R1, and the divider doubles it. The core's
largest parts were the PTAT mirror XMP2 (44 uV at tt) and its copy into R3, XMP3 (27 uV), then R1, R3
and the CTAT degeneration. XRF's thermal noise is its kT/C, 47 uV at VOUT. All of this passed the
80 kHz filter nearly whole.

At no load the error amplifier's input devices carried 0.7 uA each, while the load mirror carried
1.5 uA and each side's two sinks 1.5 and 0.7 uA. The PMOS load mirror (25 uV each at tt), the input
pair (22 uV) and both kinds of folding sink (17 uV each) therefore gave white noise of the same order. At 5 mA the input pair's flicker noise led.

## The change

| Cell | Device | Was | Now | Why |
|---|---|---|---|---|
| bgr_support | XRF | 500 kOhm rppd | XMR, PMOS 0.5/70 um in weak inversion, 3.9 to 15.6 GOhm | corner 0.13 to 0.5 Hz |
| bgr_support | XMRB, XMRS | | replica diode 20/1 um at 25 nA from nbias | sets XMR's gate, so its resistance tracks a bias current |
| bgr_support | XMRC | | PMOS 0.5/22 um from GP into SUMMED | returns the replica's current to the summing node |
| bgr_support | XCRF | 4 pF | 80 pF | corner, and the tail coupling below |
| bgr_support | XMBY | | NMOS 2/1 um from SUMMED to VREF | bypass while the bandgap starts |
| bgr_support | XNQL, XNQK, XPQ, XCQ, XNB, XPB | | timer on quiet, inverter to bypass | holds the bypass on for 60 to 100 us after the hold and the kick let go |
| ldo_ea | XMNT | 2/10 um, 1 uA | 4/10 um, 2 uA | no-load tail |
| ldo_ea | XMSP, XMSN | 3/10 um, 1.5 uA | 5/10 um, 2.5 uA | sinks stay above the tail when the pair steers |
| ldo_pass | XRD1 to XRD4 | 6 kOhm each, 50 uA | 3 kOhm each, 100 uA | room for the no-load crossover |

A plain MOS at the summing node's 0.6 V spreads from 5 MOhm to 1 GOhm over the corners with its gate
at VSS, and by 10^4 at zero Vgs. XMR's gate instead sits one replica Vgs below SUMMED, so its channel
conductance at zero Vds is the replica's current scaled by the W/L ratio over UT. A DC test first gave
2.4 to 4.3 GOhm at tt, slow, fast and both crossings, but the slope of XMR's current in the rectify
bench is 4.3 GOhm at tt, 3.9 GOhm at fast and 15.6 GOhm at slow, where at -40 C the replica's gate sits
at 18 mV and leaves it no headroom. Both devices sit in a well tied to SUMMED, so the junction at VREF
sees no bias. At fast VREF still sits 0.17 mV below SUMMED from leakage. XMR's source and well have since
moved behind a low-pass from SUMMED (note "Reference filter rectified the supply ripple").

With the bypass on, the summing node drives the 80 pF through 54 kOhm of R3, so VREF follows it with a
time constant of about 4.5 us. That also absorbs the summing node's overshoot on a restart from the
zero-current state, which reached 2.0 V at tt and took VREF to 0.736 V. VREF now rises to 0.600 V
without overshoot, and restart_peak falls from 1.224 V to 1.200 V at tt.

We also tried the input pair at 160/1 um, four times the gate area. It took the 5 mA integral at fast
from 37 to 29 uV, but its larger gate capacitance coupled the tail's 0.13 V rise from no load to 5 mA
into VREF, and VOUT stood 1 mV high after a load step for the filter's time constant (reg bench, tt).
The pair keeps its size, and the worst integral is at no load either way.

The error amplifier's no-load gm rose 1.7 times, and with it the no-load crossover, from 114 to
222 kHz at slow and from 134 to 262 kHz at fast. With the plan's 50 uA minimum load the margin with
the loop broken at the pass gate fell to 42.9 degrees at fast. Changing Cc did not help, since in
trials both 13 pF and 9 pF lowered the gate-side margin at some load by 2 to 4 degrees. Doubling the
divider current moves the output pole at no load up instead, and brings the margin back to 46.8
degrees.

## Costs

| Figure | Before | After |
|---|---|---|
| power at 3.3 V, 27 C, no load | 389 uW | 570 uW |
| cap_cmim of the reference filter and its timer | 0.003 mm² | 0.054 mm² |
| pm_gate_0ma, slow and fast | 49.9 and 50.7 deg | 46.8 and 46.8 deg |
| bandgap_startup, slow at 2.7 V | 12.5 us | 22.9 us |
| VREF after the bypass opens | follows within 2 us | holds, and follows with a time constant of 0.1 s or more |
| bandgap drift alone, tt, slow, fast | 7.95, 10.20, 9.04 ppm/C | 11.42, 10.13, 9.26 ppm/C |
| devices over 3.3 V in the stress bench, fast | 79 | 86 |

The divider takes 165 uW of the 181 uW. The drift at tt rose because XMRC and XMRS do not follow each
other over temperature. With ideal 25 nA sources in their place the trim bench gives 7.86 ppm/C at tt.
The sink now copies the source through a matched pair (doc/notes/reference-filter-replica-tracking.md). Of the seven new devices over 3.3 V, the switch
XMBY, the timer's pull-downs and its inverter have gates that swing rail to rail, and XPQ and XMRC have
their gates at VDD and their drains low in the zero-current state, like the mirrors in the README's
list. None of them sets the two stress rows. XMR, XMRS, XMRC and XPQ are longer than the kit's 10 um
PCell and must be split in series when bgr_support is drawn.

Once the bypass has opened, VREF keeps what the summing node gave it and follows only slow changes,
such as temperature. A charge that reaches VREF after that stays for the filter's time constant. The
error amplifier's input gate couples its tail into VREF, and the tail rises by 0.13 V from no load to
5 mA, so VREF moves by 0.15 mV on the load step and keeps it. Each operating point also places VREF
only to within the Newton tolerance through XMR's gigaohms, up to 60 uV at reltol 1e-4. The codes
bench, whose steps need a few microvolts, now solves to 1e-6.

## Results

Each figure comes from one `signoff sim signoff/ldo.toml BENCH --corner X` run (schematic, bgr_core
from its extraction), on the commit as found and with the change.

| Output noise, 10 Hz to 100 kHz | tt | slow | fast |
|---|---|---|---|
| no load, before | 156.0 uV | 138.1 uV | 192.7 uV |
| no load, after | 45.5 uV | 41.0 uV | 52.2 uV |
| 5 mA, before | 146.4 uV | 130.8 uV | 180.1 uV |
| 5 mA, after | 31.5 uV | 27.9 uV | 36.7 uV |

| Density after, no load and 5 mA | tt | slow | fast |
|---|---|---|---|
| 1 kHz | 292 and 293 nV/√Hz | 263 and 261 nV/√Hz | 330 and 336 nV/√Hz |
| 10 kHz | 134 and 90 nV/√Hz | 120 and 79 nV/√Hz | 153 and 105 nV/√Hz |
| 100 kHz | 125 and 46 nV/√Hz | 111 and 40 nV/√Hz | 147 and 57 nV/√Hz |

The error amplifier now gives 44 of the 45.5 uV at tt and no load, and 50.5 of the 52.2 uV at fast. Its
input pair and load mirror lead at no load, and the input pair's flicker noise at 5 mA. The bandgap
adds 8 to 10 uV at no load only, so through the amplifier's bias IBIAS rather than VREF, and the
divider 6 uV. The aim of 40 uV at every corner is not reached at tt and fast with no load. The next
step is the error amplifier's white noise at no load, which needs more input gm than the pass gate's
margin now allows.

| Row or figure | Corner | Before | After |
|---|---|---|---|
| restart_peak | tt, slow, fast | 1.224, 1.223, 1.250 V | 1.200, 1.205, 1.193 V |
| restart, final VOUT | tt, slow, fast | 1.200, 1.203, 1.194 V | 1.200, 1.205, 1.193 V |
| startup | slow at 2.7 V, fast at 3.6 V | 17.7, 4.5 us | 23.6, 12.1 us |
| startup_peak | slow at 2.7 V, fast at 3.6 V | 1.209, 1.194 V | 1.205, 1.193 V |
| slow_ramp, final VOUT | fast, slow | 1.194, 1.203 V | 1.193, 1.205 V |
| ramp peaks, 10 us, 100 us, 1 ms | slow | 1.209, 1.210, 1.208 V | 1.205, 1.205, 1.205 V |
| supply_step_excursion | fast | 23.6 mV | 18.0 mV |
| supply_step_peak | fast | 1.214 V | 1.211 V |
| supply_toggle | fast | 0.90% | 1.06% |
| psrr_10k | slow, fast | 51.1, 51.5 dB | 80.6, 66.2 dB |
| psrr_1m | slow, fast | 46.4, 44.2 dB | 56.6, 45.2 dB |
| pm_0ma, pm_100ua, pm_5ma | fast | 64.7, 74.3, 71.5 deg | 63.7, 70.3, 71.1 deg |
| pm_0ma, pm_100ua, pm_5ma | slow | 72.3, 78.0, 71.5 deg | 71.3, 75.2, 71.4 deg |
| pm_gate_0ma, 100ua, 5ma | fast | 50.7, 49.5, 48.6 deg | 46.8, 47.2, 48.3 deg |
| pm_gate_0ma, 100ua, 5ma | slow | 49.9, 47.1, 48.2 deg | 46.8, 46.4, 48.0 deg |
| undershoot | fast | 72.1 mV | 61.8 mV |
| power | tt | 389 uW | 570 uW |
| detector_trip, detector_kick | fast at 2.7 V | 28.7, 0.0019 nA | 28.7, 0.0019 nA |
| function_typical | tt | 0.013% | 0.009% |
| trim_span, trim_step | tt | 12.16%, 0.3975% | 12.15%, 0.3975% |
| stress_nmos_gate, stress_pmos_gate | fast | 3.620, 3.611 V | 3.620, 3.611 V |

VREF no longer carries the supply's ripple, so the PSRR dip near 200 kHz is gone. The lowest PSRR
from 100 Hz to 100 MHz at 5 mA rose from 29.8 dB near 220 kHz to 31.6 dB near 7 MHz at fast, and
from 33.7 to 34.4 dB at slow.

The toggle figure is VOUT's largest distance from 1.20 V. VREF no longer ripples with the toggles, but
VOUT sits 1 mV lower at fast from the change in VREF's operating point, and its ripple at 1 MHz and
no load grew from 5.6 to 7.0 mV peak to peak with the higher no-load crossover.

The trim bench gives these rows, before and after (`signoff sim signoff/ldo.toml trim --corner X`,
30 samples).

| Trim row | tt | slow | fast |
|---|---|---|---|
| function_corners | 0.145% to 0.185% | 0.142% to 0.175% | 0.089% to 0.091% |
| output_high | 1.2097 to 1.2080 V | 1.2069 to 1.2071 V | 1.2071 to 1.2084 V |
| output_low | 1.1887 to 1.1872 V | 1.1892 to 1.1876 V | 1.1879 to 1.1880 V |
| drift | 7.95 to 11.37 ppm/C | 10.19 to 10.19 ppm/C | 9.04 to 9.21 ppm/C |
| output_untrimmed, stretch | 1.1502 to 1.1489 V | 1.2517 to 1.2545 V | 1.1463 to 1.1452 V |

The load shift's sigma over the samples fell from 1.8 to 1.0 mV, since the no-load tail is larger
against the sinks. The drift of the 30 samples after their trim spread further, with a sigma of 17.7
against 13.7 ppm/C at tt and the largest sample at 70 against 61 ppm/C. The same circuit at reltol 1e-6
gave 17.8, with the error amplifier and divider as found 17.0, and with ideal sources for XMRC and XMRS
17.2. The old circuit with the new devices present but unconnected gave 12.9. The spread of VREF at
27 C and of the amplifier's offset did not grow, and the samples with the most drift have straight slopes.
We have not found the cause yet. The drift row holds the nominal circuit and is met. The sense bench
gives sense_loop 0.0044 against 0.0046 (fast, 30 samples).

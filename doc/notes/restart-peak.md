# VOUT overshoot on the restart from the zero-current state

The restart bench starts the whole regulator from its zero-current state at a steady supply. At fast,
with no load, VOUT ran to 1.906 V about 5.6 us in and took some 10 us to come back to 1.194 V. The plan
holds VOUT to 1.32 V during every start-up for the load's thin-oxide devices, and the restart post now
prints this peak as restart_peak, from 2 us on, when the bench's clamps begin to let go.

## Cause

VREF rose to 0.62 V without overshoot at fast, so the reference was not what lifted VOUT. The error
amplifier pulled the pass gate from VDD to 2.9 V as the bias came up, and the pass device put 2.7 mA
into the 1 nF. VFB crossed VREF 0.8 us later, but the gate stayed near 3.05 V for another 0.6 us and
came back to VDD only at 6 us.

The bandgap core's PTAT current overshoots after the kick at a steady supply, because the supply hold's
release delay ran out long before. IBIAS reached 1.38 V on its diode, against 0.93 V in regulation, for
about 2 us. The NMOS cascode bias VBNC is a diode fed from the same IBIAS share and followed it from
1.15 V to 1.7 V. Both folding nodes then sat a cascode Vgs below VBNC, at 1.2 V, which is where the tail
sits with VREF and VFB below 0.6 V. The input pair had no drain voltage left, the mirror carried 1 to
2 uA, and nothing pulled the gate up until IBIAS and VBNC came back.

## Fix

VBNC is now low-passed from its diode by 1.5 MOhm of rppd (XRBN) into its 1 pF decoupling capacitor.
The 1.5 us time constant spans most of the IBIAS overshoot, so VBNC rises smoothly to its running value
and the folding nodes stay below the tail while the amplifier starts. The resistor carries no DC
current.

## Attempts

Each peak is the restart bench's (signoff sim, restart, schematic), no load, 1 nF. The PSRR at 1 MHz
and 5 mA is the psrr bench's at fast.

| Attempt | tt | slow | fast | PSRR at 1 MHz |
|---|---|---|---|---|
| none, as found | 1.208 V | 1.216 V | 1.906 V | 53.3 dB |
| 1, VBNC low-passed by 1.5 MOhm into 2 pF | 1.227 V | 1.220 V | 1.258 V | 38.2 dB |
| 2, XMPNC's gate low-passed from VBF by 1.5 MOhm and 1 pF to VDD, VBNC as found | | | 1.235 V | 25.3 dB |
| 3, VBNC low-passed by 1.5 MOhm into the existing 1 pF | 1.223 V | 1.223 V | 1.250 V | 44.2 dB |

The 53 dB at 1 MHz as found sits in a narrow notch. At 300 kHz and 3 MHz the same bench gave 32 dB and
33 dB, and the lowest PSRR between 10 kHz and 10 MHz was 30.3 dB near 200 kHz. Its depth and place
depend on the supply ripple that VBNC carries, against the ripple that XFF and XCG bring to the gate. Attempt 1 halved
VBNC's ripple with its larger capacitor and moved the notch, attempt 2 put ripple onto the VBNC current
and gave 24.6 dB near 1.6 MHz, and attempt 3 keeps the lowest PSRR over the band at 29.8 dB. We kept
attempt 3.

With attempt 3, the other benches that the cascode bias can move stayed within a few percent of their
figures as found (signoff sim, schematic, tt, slow and fast). The largest change is the supply step at
fast and 5 mA, whose excursion grew from 21.6 mV to 23.6 mV against the 30 mV row, while the ringing
after each edge at no load fell.

The peak rose at tt and slow. There VREF itself overshoots to 0.73 V and 0.72 V about 6 us in and
decays with the reference filter over some 10 us. VOUT comes up later, as the loop follows, and reaches
its peak on that decay, about 14 us in at tt. The remaining peak there is the
bandgap's overshoot on this start passed through the loop. A loop fast enough to follow VREF from its
first microsecond would take VOUT to about 1.46 V at tt, so the reference's start-up at a steady supply
deserves its own look before the loop is made any faster.

# Bandgap overshot after an early kick release

At the fast corner (ff, 125 C) the startup bench with a 2.7 V ramp took VOUT to 1.449 V at 5 mA and 1.333 V at no load, against the 1.32 V row. Node r, the top of R1, reached 0.63 V against its final 0.149 V, and VREF reached 0.712 V behind its filter.

The kick fired near the end of the ramp and released as soon as the sense copy passed the weak pull-down, which carries only about 0.2 uA at 2.7 V and 125 C. The core was then left at about 4% of its running current. Both amplifiers take their bias from copies of the PTAT current, so they ran at the same few percent. With B below A the PTAT amplifier's first stage sat at the rail and only its output stage sink moved GP. As GP fell, the filtered bias rose with it, so the sink grew with the core current. The core crept up for about 10 us and then ran well past its final current before the starved first stage could turn its output PMOS on. The CTAT loop did the same through GC.

We added a fixed floor to both amplifier bias diodes in bgr_core (XFP and XFC), a long PMOS from VDD with its gate at VSS beside the PTAT-scaled copies. At 0.5/80 um it gives 0.3 to 0.8 uA over the corners and supply, so the amplifiers keep a fifth of their nominal bias or more at any core current. Tail and sink scale together, so the floor adds no systematic offset. With the floor the amplifiers already pull the gates down during the ramp. At fast the kick no longer fires on the ramp, and at tt and slow it releases into a loop that can follow it. In the scratch startup deck at fast and 2.7 V with 5 mA, a floor of about 0.12 uA (l=200 um) still peaked at 1.480 V and 0.2 uA (l=120 um) gave 1.249 V. Moving the hysteresis tap so that the kick releases at eight times the pull-down current brought the peak only to 1.292 V, so the start-up cell was left as it was.

| Run | Before | After |
|---|---|---|
| startup at fast, 2.7 V, vout_peak_v | 1.449 V | 1.245 V |
| startup at fast, 2.7 V, node r peak over final | 4.2 | 1.5 |
| startup at fast, 2.7 V, settle_us | 21.1 us | 10.8 us |
| startup at tt, 2.7 V, vout_peak_v | 1.268 V | 1.231 V |
| startup at slow, 2.7 V, settle_us | 24.6 us | 18.8 us |
| bgloop at tt, PTAT and CTAT phase margin | 62.4 and 72.0 degrees | 70.6 and 91.1 degrees |
| power at tt | 346.2 uW | 365.3 uW |

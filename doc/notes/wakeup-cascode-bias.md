# Wake-up after a supply ramp with EN low: the cascode bias rested at VDD

The enable bench raises EN 20 us after a 10 us supply ramp during which EN was low. At slow VOUT peaked
at 1.482 V against the project row's 1.32 V, while the wake-up from the DC power-down state at the same
corner peaked at 1.205 V (signoff sim enable and wakeup, schematic).

## Cause

In power-down GP is at VDD, so XMP5 and XMN6 carry no current, and only the diodes XMD6 and XMD7 hold
VCP. Their leakage and XCVCP, 1 pF to VDD, carry VCP up with the supply, and it sat at 2.6 V of 2.7 V
when EN rose. The cascodes of both mirrors were then off. The kick pulled GP down, but the sense copy
in bgr_startup has no cascode, saw its current and released the kick four times while the core itself
still delivered nothing into stacks A and B. XMN6 needed about 4 us to pull VCP down through XCVCP.
When the cascodes opened, GP was low, the PTAT voltage rose to 0.95 V, eleven times its running value,
and the summing node, released by the supply hold at about the same time, overshot to 0.72 V. VREF
followed it through the bypass and the error amplifier drove VOUT up with it.

The wake-up from the DC power-down state did not show it, because its 1 TOhm shunts hold VCP at 1.75 V
at slow, where the cascodes conduct (wakeup-bench-shunt.md).

## Fix

In power-down XEV opens the diode stack at VDD and XNV holds VCP at VSS, so the cascodes are fully on
and draw nothing. When EN rises the diodes charge VCP to its level within a fraction of a microsecond,
before the kick has moved GP. The same ramp run at slow then peaked at 1.2046 V, and VOUT settled within
2% 23.3 us after EN rose. The PTAT voltage still overshoots to 0.17 V, twice its running value, for about two
microseconds.

# Power-down

EN is a VDD-level input, high to run. Two inverters in bgr_support buffer it into DISABLE, high in
power-down, and ENABLE, high to run, and both reach bgr_startup, while ENABLE also reaches ldo_ea.
While the core runs, XNEW sinks a copy of the cascode bias from the pin, and in power-down the keeper
XNEK holds a pin that reads low at VSS, so a floating pin leaves the IP off (en-pulldown-stack.md).

## EN low

| Leaf | Device | What it does |
|---|---|---|
| bgr_startup | XPUP, XPUC | pull GP and GC to VDD, so the core rests in its zero-current state |
| bgr_startup | XPE, XNE | XPE opens the detector's inverter and XNE holds KICK at VSS. The weak pull-down stays, so the sense node is low when EN rises |
| bgr_support | XEH, XEF | open the supply hold's divider (XRH1 to XRH3) and the follower's feed (XRC) at VDD |
| bgr_support | XEP, XEC | open both amplifier bias floors (XFP, XFC) at VDD |
| bgr_support | XEV, XNV | open the cascode bias diodes and hold VCP at VSS (wakeup-cascode-bias.md) |
| bgr_support | XES | sets the supply hold, so the summing node is at VSS and the reference filter's bypass is on |
| ldo_ea | XMPD | holds the pass gate at VDD, since the amplifier loses its bias with the core |

No resistor from VDD is left connected, and every bias current stops with the core. The bypass ties
VREF to the grounded summing node, so VREF falls to 0 V within about a microsecond, and the divider
discharges VOUT with its 12 kOhm against the 1 nF load.

## Wake-up

EN rising releases both mirror gates and the pass gate. The sense node is low, so the kick fires at
once. The comparator of the supply hold sees its divider again and, with VDD above its release level,
lets the hold go at once. The release delay keeps the summing node at VSS for another 2 to 3 us while
the kick fires and the core comes up behind it, and the bypass timer runs from the later of the two,
so the bypass opens 67 to 107 us after EN rises. A wake-up is therefore the sequence of a supply ramp that has ended above the
hold's release level, which the startup bench proves, started from the zero-current state of the
restart bench.

We set the hold in power-down rather than releasing it because its divider must be open, and the
comparator would then read an undefined input. A hold that is set also keeps VREF at 0 V through the
bypass, so a wake-up never starts from charge left on the 80 pF by an earlier run, whatever the length
of the power-down. A brown-out while EN is low changes nothing, since the hold is already set.

## Figures

From `signoff sim signoff/ldo.toml powerdown`, `wakeup` and `enable` at each corner, with the leaves as
schematics and bgr_core from its extraction. These runs came before the 1 pF on node A
(reference-filter-rectification.md), which lengthens each wake-up by about a microsecond. The CI run of
commit ccd41aa gives wake-ups of 25.7, 34.6 and 18.4 us at no load, 20.6, 24.5 and 18.4 us after the
ramp, and 0.158 uA with EN low at fast.

| Figure | tt | slow | fast |
|---|---|---|---|
| supply current with EN low, 200 to 220 us after EN falls | 7.8 nA | 6.0 nA | 0.156 uA |
| EN's current with EN high | 59 nA | 35 nA | 100 nA |
| VOUT below 0.1 V after EN falls, no load | 30.1 us | 36.2 us | 25.0 us |
| wake-up, VOUT within 2%, no load and 5 mA | 24.8 and 24.2 us | 33.3 and 32.7 us | 17.7 and 17.2 us |
| VOUT's peak in the wake-up | 1.2002 V | 1.2046 V | 1.1940 V |
| final VOUT and peak after a 1 us EN pulse | 1.2000 and 1.2002 V | 1.2044 and 1.2046 V | 1.1936 and 1.1940 V |
| final VOUT and peak after a ramp with EN low | 1.2000 and 1.2002 V | 1.2044 and 1.2046 V | 1.1936 and 1.1940 V |
| VOUT within 2% after EN rises past that ramp | 19.7 us | 23.3 us | 17.7 us |

At fast the twelve pass units carry 8 nA each with their gate at VDD, 96 nA of the 149 nA that a DC
solution of the power-down state gives, and the error amplifier's devices leak most of the rest. The
1 us EN pulse restarts the regulator, and VOUT falls to 0.59 V at slow before the amplifier takes the
pass gate back. With the detector's inverter left ungated (tests/faults/ungated_detector.patch) the
supply draws 42.4 uA with EN low at tt, 13.4 uA through each mirror-gate pull-up against the kick and
an amplifier's output sink.

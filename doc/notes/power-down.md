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

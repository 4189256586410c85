# Gate hold: a floating stack node and lengths beyond the kit

The gate hold in the first amplifier pulled HOLD down through two stacked NMOS, XMKN1 and XMKN2, each
100 um long with its gate on VDD. While VDD was below their threshold the node between them, HOLDLOW,
had no DC path, and the review of the first landing saw it reach 8.2 V in the slow start-up to 3.6 V. Both devices were also ten
times longer than the longest sg13_hv_nmos the kit draws (10 um), and XMPU at 20 um was twice the
longest sg13_hv_pmos. One 0.3/10 um NMOS with its gate on VDD carries 4 to 18 uA over the corners, far
more than the 2 uA that XMPR had to overcome, so a single device in the old place would not do.

HOLD now goes to VSS through a diode-connected NMOS, XMKD, and 1.5 MOhm of rppd, XRK. The resistor
gives every node a DC path at any supply, the diode keeps HOLD about 1 V above VSS so that XMPU's gate
stays within 3.3 V of its source at 3.6 V, and no gate in the hold sits on VDD. XMPR now takes 6 uA from
the fixed bias VBF rather than twice the tail, so it holds HOLD within 20 mV of VDD against the 1.1 to
1.4 uA that the pull-down draws. XMPU is 0.3/10 um.

## Gate voltages at 3.6 V

A scratch run of the start-up ramp to 3.6 V at each corner, at no load and 5 mA, took the largest
|Vgs| and |Vgd| of every device in ldo_ea and ldo_pass. No device has more than 3.3 V between gate and
source any more, and the pass devices reach 1.05 V of |Vgs| at most. Four devices still see more than 3.3 V from gate
to drain while the regulator starts, because the gate is held at VDD or at VSS while the other end has
not yet moved.

| Device | Largest |Vgd| | When |
|---|---|---|
| XMP1 to XMP12 | 3.53 V | gate held at VDD while VOUT is still low |
| XMS | 3.52 V | as the pass devices, SENSE still low |
| XMNPCA | 3.51 V | VBS at VSS while VBPC sits at VDD before any current flows |
| XMCN | 3.33 V | VBNC low while OUT is held at VDD |

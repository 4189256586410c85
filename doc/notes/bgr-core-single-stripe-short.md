# Single-stripe trim resistor shorted in the layout

The first LVS of the drawn core left tap0, tap1 and tap2 unmatched and found one more switch drain on VSS than the schematic has. XRS0 is an rppd with b=0, a single stripe whose two pads lie at its two ends, one straight above the other. The script runs every pad down to its track on a vertical Metal2 stub, and the stub from the far pad crossed the near pad's via, so both ends of XRS0 sat on VSS and tap0 with them. The far pad's stub now steps 0.95 um aside into the gap beside the stripe before it runs down, and LVS matches.

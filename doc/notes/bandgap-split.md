# Splitting the bandgap into bgr_core and bgr_support

We split the plan's bgr_core into the part that must match, which is drawn, and bgr_support, which stays
a schematic. Every device kept its size, nets and estimated wire load, so the figures should not move.
To show that they do not, we ran `signoff run signoff/ldo.toml` whole on the split netlist (commit
"Bandgap split into the matched core and bgr_support") and compared its spec/values.csv with that of the
two-core CI run just before the split.

| Rows | Largest change |
|---|---|
| bandgap_startup, startup, supply_toggle (transient timing) | 0.08%, bandgap_startup at slow (12.555 to 12.564 us) |
| every other figure without mismatch samples | below 4e-5 relative |
| output_high, output_low, output_untrimmed, sense_loop (30 samples) | up to 1.1 mV in 3 sigma |
| detector at slow | no value, see below |

The mismatch rows moved because ngspice draws the mismatch of each instance in the order in which it
expands the netlist. Moving instances from one subcircuit to another hands each device another draw, so
sample k is a different circuit before and after. The shifts lie well inside the spread expected of a 3
sigma from 30 samples.

The detector bench at slow lost its operating point at 5 mA on the split netlist, with the circuit
unchanged. That run now ramps its load up inside the transient (doc/notes/loaded-operating-point.md).

The core's resistors were then written as the serpentines that the layout draws, l for one stripe and b
for the bends, with the same effective length to within the 10 nm grid. VOUT at tt moved by 34 uV
(`signoff sim signoff/ldo.toml reg --corner tt`, schematic).

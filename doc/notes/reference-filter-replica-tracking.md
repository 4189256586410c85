# Reference filter replica current

The replica diode XMRB that sets the gate of the filter resistor XMR draws about 20 nA from the summing
node. XMRS sank it with a mirror of the amplifiers' bias nbias, and XMRC returned it from GP. The two
sources differ in type, length and bias, so a few nA were left in R3, and that remainder changed with
temperature. The bandgap's drift alone rose from 7.95 to 11.42 ppm/C at tt, while slow and fast hardly
moved (`signoff sim signoff/bgr_core.toml bandgap`, extracted core).

XMRS now mirrors an NMOS diode XMRN that a copy of XMRC, XMRD, feeds from GP. XMRC and XMRD are matched,
and so are XMRS and XMRN, so the current returned to the summing node follows the one taken from it at
every temperature. The drift of the bandgap alone is now 8.73, 7.62 and 6.81 ppm/C at tt, slow and fast
(same bench). Restart and output noise at fast do not change (restart at tt, slow and fast, and noise at
fast, `signoff sim signoff/ldo.toml`).

# Benches three times slower on the extracted core

With the drawn core in place of its schematic, the reg bench at tt took 57 s against 18 s on the schematic (`signoff sim signoff/ldo.toml reg --corner tt`, two cores). Magic extracts every dummy and every finger as a device of its own, so the core's 66 devices became 157: 64 npn13G2 with the 28 dummies, 66 PMOS fingers with 10 dummies, 10 NMOS fingers and 17 resistors with 4 dummy stripes.

A dummy has all its terminals on one net and carries no current, and ngspice multiplies a device by m exactly. layout/lean_netlist.py therefore drops each device whose terminals share one net and joins MOS fingers of the same nets and sizes into one device with m, keeping every wiring capacitor. The kit scales the MOS mismatch with m, but it draws an npn13G2's area mismatch once an instance, so each npn13G2 unit stays a device of its own, as in the schematic. `make extract` writes that netlist from Magic's, and both configurations simulate it. The same reg run then took 20 s. The script also fixes the operating point at slow (doc/notes/bgr-core-extracted-operating-point.md).

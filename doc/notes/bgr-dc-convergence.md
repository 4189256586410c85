# Closed-loop DC solve of the bandgap needs node sets

Without node sets the DC solve of the bandgap fails and ngspice falls back to a transient operating point that is not settled, so the first operating point at tt showed A and B 65 mV apart. A partial set of node sets gave a wrong point at the fast corner as well, and the PTAT loop margin read there was taken at the wrong bias. Node sets on GP, GC, A, B, C, VREF, r, VCP, the filtered bias node, the amplifier internal nodes (first, load, zero), the sense node and KICK at values close to the solution let every corner converge without the fallback, and sweeps of temperature then continue from that point. Benches that print bandgap figures should set them and check the log for the fallback.

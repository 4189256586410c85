# High-current latch through the bias filter

The steady-VDD start with GP and GC at VDD settled into a second operating point at tt and slow, with GP at 0.85 V, node B at 3.0 V and VREF near the rail. The bias filter was a PMOS in triode with its body at VDD. With GP low its body effect turned it off, so the filter node stayed near ground, the amplifiers ran at tens of uA, and the output stage sink of the PTAT amplifier overpowered its pull-up for good. We added an NMOS with its gate at VDD in parallel, so the filter conducts at any level of GP. The same start then settled normally at all three corners, and a DC solve seeded at the latched point returned to the normal one.

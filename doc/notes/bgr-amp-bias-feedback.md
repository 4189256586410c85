# Bandgap amplifier bias closed a positive feedback loop

The first closed-loop transient of the bandgap oscillated at about 330 kHz, and the loop-gain run at tt (double injection at GP) showed the PTAT loop with about -2 degrees of phase margin although the amplifier alone had 72 degrees. The amplifiers took their bias from a plain PMOS copy on GP. A change of GP therefore moved the output stage sink current and with it the amplifier output, which is GP again, and this path has positive sign and a gain of about 0.3 where the main loop crosses over. Crossing the biases between the loops only moved the problem into a path through both amplifiers (8 and 4 degrees). We now feed both amplifier bias copies from GP through a low-pass filter referred to VDD (a few MOhm of MOS resistance and 0.94 pF, pole near 50 kHz). The same run then gave 73 degrees for the PTAT loop and 58 degrees for the CTAT loop.

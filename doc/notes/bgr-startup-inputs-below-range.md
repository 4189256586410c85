# Start-up stalled with the core nodes at ground

The start at steady VDD with GP and GC at VDD and the core nodes at 0 V stayed in the zero-current state at the slow corner, with the kick on for the whole 50 us. With nodes A and B near ground both NMOS input pairs were off, and the PTAT amplifier's output stage, left on by its initial state, held GP at VDD - 0.4 V against the current-limited kick. While the kick is on, a source follower in bgr_core now lifts node A into the input range, and two more feed the amplifier bias diodes directly. An earlier fix that pulled the bias filter node to ground while the kick was on left charge behind on it. The amplifiers then ran at twenty times their bias and rang for 30 us after release, so we replaced it with the direct feed. The same start then settled within 2% of its final VREF in 15 us at slow and tt and 21 us at fast.

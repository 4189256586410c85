# CTAT loop railed at the slow corner

At ss, -40 C and 2.7 V the operating point with ideal loop amplifiers left GC at 0 V and node C 80 mV below node A, so the CTAT loop had lost regulation. The single long diode that set the cascode bias VCP gave only 1.1 V below VDD at that corner, which left no room for M6, its 20 kOhm degeneration and its cascode. A long diode has a large overdrive that shrinks with the cold, low PTAT current, so its voltage moves the wrong way over the corners. We replaced it with two stacked diodes of moderate overdrive, whose voltage follows the threshold, and widened M6 and M7. The headroom runs at slow, tt and fast then showed every mirror and cascode in saturation, with M6 at 0.36 V against 0.16 V of saturation voltage at slow and the IBIAS cascode in saturation with the output at VDD - 0.7 V.

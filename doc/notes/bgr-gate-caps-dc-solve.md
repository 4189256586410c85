# Gate capacitors to VDD cost start-up time

Adding 2 pF cap_cmim from GP, GC and VCP to VDD, together with the larger XCF, delayed VREF settling at slow (ss, -40 C, 2.7 V) to 58 us after the end of a 10 us ramp of the bandgap alone, against 18 us before. The kick's current-limited pull-downs and the amplifiers' output stages must then slew several picofarads, and the filtered node took longer to come down from VDD, which starved the amplifiers' bias after the kick released. With 1 pF on each line the same run settled in 30 us. We kept only the 1 pF on VCP, which costs nothing measurable, and shortened the filter devices so the filtered node keeps its old time constant. The ramp at slow then settled in 20 us, and the startup bench gave 24.6 us for VOUT at slow and 2.7 V.

The bgloop bench's operating point at slow now reaches a solution only through ngspice's transient fallback, with the final cell set and with the 2 pF set alike, while the reference filter alone still converged (70.9 and 76.3 degrees). The capacitors and filter lengths do not change the DC solution, so this is a convergence path of the node sets, not a new operating point. The psrr bench at slow already fell back before any of these changes.

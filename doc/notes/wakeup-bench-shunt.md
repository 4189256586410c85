# Wake-up bench: shunts from every node moved the regulating start

The wake-up from power-down starts from the DC solution with EN low. As in the restart bench, most
nodes of that state carry only leakage, and without `.option rshunt=1e12` the operating point at
slow fell back to a transient solution. The first deck also ran the 1 us EN pulse from a regulating
operating point in the same control block. There the shunt on VREF drew 0.42 pA, more than the
reference filter's PMOS passes at slow with its gate at 18 mV, and VREF settled at 0.421 V against
the summing node's 0.602 V. The bench's operating-point check refused the run. A scratch copy with
shunts of 100 TOhm left VREF 0.3 mV low.

The pulse and the supply ramp with EN low now run in their own bench, enable, without shunts. The ramp
run starts at 0 V of supply, where every node is at 0 V, and reaches power-down through a transient.

The two power-down states differed before VCP was held at VSS. The shunts hold floating nodes near VSS
at cold: at slow VCP sat at 1.75 V and both amplifiers' first stages at 1.1 V in the DC state, against
2.6 V and 2.65 V after the ramp, where leakage and the capacitors to VDD carry them up. The ramp run is
therefore the harder wake-up, and it found the cascode bias problem (wakeup-cascode-bias.md).

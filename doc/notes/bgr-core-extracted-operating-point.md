# Operating point of the extracted core failed at slow

On the extracted core, the bgloop bench at slow found its operating point only through ngspice's transient fallback, which the post refuses, while the schematic converged at once. Two things differed from the schematic. Magic's netlist drops the selft=0 that every npn13G2 carries in the schematic, so the thermal nodes were back and the run printed the NaN warning of doc/notes/bgr-npn-self-heating.md. Magic also leaves the poly body of each rppd as a net of its own, with up to 80 fF to the substrate and a tie of 1e15 Ohm to ground, and the gmin steps then stopped on singular matrices.

layout/lean_netlist.py now copies selft from the schematic where all its npn13G2 agree, and drops the capacitors and ties of nets that reach no port and no device. The kit's rppd model already holds the body's capacitance to the substrate, so 346 fF of Magic's 1056 fF go and 710 fF stay. The same bench at slow then converged directly, with phase margins of 75.7 and 95.8 deg against 76.4 and 97.1 deg on the schematic.

It fell back again once each npn13G2 unit became a device of its own, although nothing in the DC solution had changed. The same netlist converged with its devices grouped by model in the schematic's order, and also with the capacitors ahead of the devices, so the Newton path at slow depends on the order of the nodes, as doc/notes/bgr-gate-caps-dc-solve.md found for the schematic. The script therefore writes the devices in the schematic's order of models. The node sets of the bgloop bench remain the lasting cure, and a bench that falls back on the extracted core points there first.

* Operating-point hints for decks that hold the whole regulator as XDUT. The bandgap and its start-up
* have more than one DC solution, and without these the solve fails and ngspice falls back to a
* transient operating point. They are starting values only, and every bench checks the solution it
* reached.
.include benches/nodeset_bandgap.spice
.include benches/nodeset_regulator.spice
.nodeset v(xdut.xbgr.gp)={nodeset_gp} v(xdut.xbgr.gc)={nodeset_gc}
.nodeset v(xdut.vfb)=0.6 v(xdut.gate)={nodeset_gate}

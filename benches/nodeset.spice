* Operating-point hints for decks that instantiate cutrail_ldo as XDUT. Without them the DC solve of
* the whole regulator can fail and ngspice falls back to a transient operating point. They are
* starting values only, and every bench still checks the solution it reached.
.nodeset v(xdut.xbgr.gp)={vdd-0.9} v(xdut.xbgr.gc)={vdd-1.1}
.nodeset v(xdut.xbgr.a)=1.37 v(xdut.xbgr.b)=1.37 v(xdut.xbgr.c)=1.37 v(xdut.xbgr.kick)=0
.nodeset v(xdut.vref)=0.6 v(xdut.vfb)=0.6 v(vout)=1.2 v(xdut.gate)={vdd-0.55}

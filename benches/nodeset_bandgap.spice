* Operating-point hints inside the bandgap of XDUT, apart from the mirror gates, which the loop-gain
* benches bring out. A deck copies the corner's temperature into nodeset_temp with alterparam and
* reset, because a nodeset cannot read the temperature itself.
.param nodeset_temp=27
.param nodeset_2vbe={1.368-2.64e-3*(nodeset_temp-27)}
.param nodeset_gp={vdd-0.89+0.81e-3*(nodeset_temp-27)}
.param nodeset_gc={vdd-1.075+2.05e-3*(nodeset_temp-27)}

.nodeset v(xdut.xbgr.xsupport.filtered)={nodeset_gp}
.nodeset v(xdut.xbgr.vcp)={vdd-1.435+2.89e-3*(nodeset_temp-27)}
.nodeset v(xdut.xbgr.a)={nodeset_2vbe} v(xdut.xbgr.b)={nodeset_2vbe} v(xdut.xbgr.c)={nodeset_2vbe}
.nodeset v(xdut.xbgr.ptat)={0.1095*(nodeset_temp+273.15)/300.15}
.nodeset v(xdut.xbgr.kick)=0 v(xdut.xbgr.xstart.sense)={vdd-0.01}
.nodeset v(xdut.xbgr.ptatfirst)={vdd-0.92} v(xdut.xbgr.xptat.load)={vdd-0.92} v(xdut.xbgr.ptatzero)={vdd-0.92}
.nodeset v(xdut.xbgr.ctatfirst)={vdd-0.92} v(xdut.xbgr.xctat.load)={vdd-0.92} v(xdut.xbgr.ctatzero)={vdd-0.92}
.nodeset v(xdut.xbgr.ibp)=0.82 v(xdut.xbgr.ibc)=0.82 v(xdut.xbgr.xsupport.nbias)=0.82
.nodeset v(xdut.xbgr.xsupport.stacked)={vdd-0.8} v(xdut.xbgr.summed)=0.6 v(xdut.vref)=0.6 v(xdut.xbgr.xsupport.smoothed)=0.6
.nodeset v(xdut.xbgr.xsupport.hold)=0 v(xdut.xbgr.xsupport.late)=0 v(xdut.xbgr.xsupport.sensed)={vdd}
.nodeset v(xdut.xbgr.xsupport.quiet)={vdd} v(xdut.xbgr.xsupport.bypass)=0
* The power-down devices' rest state with EN high. Without the nodes past the buffer, the trim bench's
* sweeps at 3.3 V needed gmin stepping, and their first point left VREF 50 uV from the summing node.
.nodeset v(xdut.xbgr.disable)=0 v(xdut.enable)={vdd} v(xdut.xbgr.xstart.gated)={vdd}
.nodeset v(xdut.xbgr.xsupport.diodes)={vdd} v(xdut.xbgr.xsupport.divided)={vdd} v(xdut.xbgr.xsupport.fed)={vdd}
.nodeset v(xdut.xbgr.xsupport.floorp)={vdd} v(xdut.xbgr.xsupport.floorc)={vdd}
* The trim edge detector rests with edge low and every same high, whatever the code. Without these
* hints most operating points of the trim bench needed gmin stepping, and the bench ran three times longer.
.nodeset v(xdut.xbgr.xsupport.edge)=0 v(xdut.xbgr.xsupport.same0)={vdd} v(xdut.xbgr.xsupport.same1)={vdd}
.nodeset v(xdut.xbgr.xsupport.same2)={vdd} v(xdut.xbgr.xsupport.same3)={vdd} v(xdut.xbgr.xsupport.same4)={vdd}

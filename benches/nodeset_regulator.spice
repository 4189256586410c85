* Operating-point hints inside the error amplifier of XDUT, apart from its input and output, which the
* loop-gain bench brings out. The adaptive bias moves these nodes with the load, so a deck that starts
* from a loaded operating point copies its load current into nodeset_load with alterparam and reset.
.param nodeset_load=0
.param nodeset_share={sqrt(max(nodeset_load, 0)/5m)}
.param nodeset_gate={vdd-0.62-0.36*nodeset_share}

.nodeset v(vout)=1.2
.nodeset v(xdut.ibias)=0.93 v(xdut.isense)={0.62+0.24*nodeset_share} v(xdut.xea.vbs)={0.62+0.24*nodeset_share}
.nodeset v(xdut.xpass.sense)={0.63+1.05*nodeset_share}
.nodeset v(xdut.xea.foldp)={0.13+0.4*nodeset_share} v(xdut.xea.foldn)={0.13+0.4*nodeset_share}
.nodeset v(xdut.xea.vbnc)={0.8+0.6*nodeset_share} v(xdut.xea.tail)={1.28+0.14*nodeset_share}
.nodeset v(xdut.xea.mirror)={vdd-0.77-0.26*nodeset_share} v(xdut.xea.vbpc)={vdd-0.88-0.28*nodeset_share}
.nodeset v(xdut.xea.vbp)={vdd-0.82-0.42*nodeset_share} v(xdut.xea.hold)={vdd} v(xdut.xea.vbf)={vdd-0.8} v(xdut.xea.knee)={vdd-1.53}
.nodeset v(xdut.xea.topp)={vdd-0.13-0.08*nodeset_share} v(xdut.xea.topn)={vdd-0.13-0.08*nodeset_share}

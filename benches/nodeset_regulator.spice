* Operating-point hints inside the error amplifier of XDUT, apart from its input and output, which the
* loop-gain bench brings out.
.nodeset v(vout)=1.2
.nodeset v(xdut.ibias)=0.7 v(xdut.isense)=0.62 v(xdut.xea.vbs)=0.62 v(xdut.xpass.sense)=0.63
.nodeset v(xdut.xea.foldp)=0.13 v(xdut.xea.foldn)=0.13 v(xdut.xea.vbnc)=0.8 v(xdut.xea.tail)=1.28
.nodeset v(xdut.xea.mirror)={vdd-0.77} v(xdut.xea.vbpc)={vdd-0.88} v(xdut.xea.vbp)={vdd-0.82}
.nodeset v(xdut.xea.hold)={vdd} v(xdut.xea.topp)={vdd-0.13} v(xdut.xea.topn)={vdd-0.13}

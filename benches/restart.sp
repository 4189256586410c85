cutrail_ldo start at steady VDD with the mirror gates at VDD and the core discharged
.include cells/bgr.spice
.include cells/cutrail_ldo.spice

* a rail that rose long ago, so only the kick can leave the zero-current state
VSUP VSUP 0 DC {vdd}
RSUP VSUP VDD 1

VPIN PIN 0 DC {vdd}
RT4 PIN TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cutrail_ldo
XCL VOUT 0 cap_cmim w=816u l=816u
RLOAD VOUT 0 1e9

.ic v(vsup)={vdd} v(vdd)={vdd} v(pin)={vdd} v(trim4)={vdd}
.ic v(xdut.xbgr.gp)={vdd} v(xdut.xbgr.gc)={vdd} v(xdut.gate)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 150u uic
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.xcore.r)
let vkick = v(xdut.xbgr.kick)
wrdata restart_steady.dat vsup vdd vout vref vptat vkick
.endc
.end

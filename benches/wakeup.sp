cutrail_ldo wake-up from power-down when EN rises, at no load and 5 mA
.include cells/bgr.spice
.include cells/cutrail_ldo.spice

VSUP VSUP 0 DC {vdd}
RSUP VSUP VDD 1

RT4 VSUP TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* EN rises at 5 us with a 100 ns edge
VEN ENPIN 0 PWL(0 0 5u 0 5.1u {vdd})
REN ENPIN EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo

* a resistor rather than a current sink, which would pull VOUT below ground before it rises
.param load=1e9
XCL VOUT 0 cap_cmim w=816u l=816u
RLOAD VOUT 0 {load}

* With EN low most nodes are set by leakage alone, as in the restart bench, and the cold corners'
* operating point needs a path to ground at every node. 1 TOhm draws 3.6 pA at most.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save vsup vdd vout en xdut.vref xdut.xbgr.ptat xdut.xbgr.kick xdut.xbgr.gp xdut.xbgr.gc xdut.gate xdut.xbgr.summed xdut.xbgr.xsupport.bypass xdut.xbgr.xsupport.late

* from power-down at no load, EN rising at 5 us
tran 0.1u 155u
let ven = v(en)
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
let vgp = v(xdut.xbgr.gp)
let vgc = v(xdut.xbgr.gc)
let vgate = v(xdut.gate)
let vsummed = v(xdut.xbgr.summed)
let vbypass = v(xdut.xbgr.xsupport.bypass)
let vlate = v(xdut.xbgr.xsupport.late)
wrdata wakeup_0ma.dat vsup ven vdd vout vref vptat vkick vgp vgc vgate vsummed vbypass vlate

* the same at 5 mA
alterparam load = 240
reset
tran 0.1u 155u
let ven = v(en)
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
let vgp = v(xdut.xbgr.gp)
let vgc = v(xdut.xbgr.gc)
let vgate = v(xdut.gate)
let vsummed = v(xdut.xbgr.summed)
let vbypass = v(xdut.xbgr.xsupport.bypass)
let vlate = v(xdut.xbgr.xsupport.late)
wrdata wakeup_5ma.dat vsup ven vdd vout vref vptat vkick vgp vgc vgate vsummed vbypass vlate
.endc
.end

cutrail_ldo restart after a 1 us EN pulse in regulation, and wake-up after a supply ramp with EN low
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

* The supply is steady unless the ramp run starts it from 0 V.
.param start=1
VSUP VSUP 0 PWL(0 {start*vdd} 10u {vdd})
RSUP VSUP VDD 1

RT4 VSUP TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* EN from its first level to its second at the first edge, and to VDD at the second, with 100 ns
* edges from a source at the rail's final level. The levels are shares of VDD.
.param first=1 second=0 edge1=10u edge2=11u
VEN ENPIN 0 PWL(0 {first*vdd} {edge1} {first*vdd} {edge1+100n} {second*vdd} {edge2} {second*vdd} {edge2+100n} {vdd})
REN ENPIN EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo

* a resistor rather than a current sink, which would pull VOUT below ground before it rises
.param load=1e9
XCL VOUT 0 cap_cmim w=816u l=816u
RLOAD VOUT 0 {load}

.control
set wr_singlescale
set wr_vecnames
save vsup vdd vout en xdut.vref xdut.xbgr.ptat xdut.xbgr.kick xdut.xbgr.gp xdut.xbgr.gc xdut.gate xdut.xbgr.summed xdut.xbgr.xsupport.bypass xdut.xbgr.xsupport.late

* hints at the corner's temperature, for the run that starts in regulation
alterparam nodeset_temp = $temp
reset

* in regulation at no load, EN low for 1 us from 10 us
tran 0.1u 161u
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
wrdata enable_pulse.dat vsup ven vdd vout vref vptat vkick vgp vgc vgate vsummed vbypass vlate

* EN low through a 10 us supply ramp from 0 V, rising at 30 us
alterparam start = 0
alterparam first = 0
alterparam second = 1
alterparam edge1 = 30u
alterparam edge2 = 31u
reset
tran 0.1u 180u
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
wrdata enable_ramp.dat vsup ven vdd vout vref vptat vkick vgp vgc vgate vsummed vbypass vlate
.endc
.end

cutrail_ldo power-down from regulation, VOUT's discharge and the supply current with EN low
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

VSUP VSUP 0 DC {vdd}
RSUP VSUP VDD 1

VPIN PIN 0 DC {vdd}
RT4 PIN TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* EN falls at 10 us with a 100 ns edge and stays low for 222 us
VEN ENPIN 0 PWL(0 {vdd} 10u {vdd} 10.1u 0)
REN ENPIN EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo
XCL VOUT 0 cap_cmim w=816u l=816u

.control
set wr_singlescale
set wr_vecnames

* hints at the corner's temperature
alterparam nodeset_temp = $temp
reset

tran 0.1u 232u
let ven = v(en)
let ipin = -i(ven)
let isupply = -i(vsup)
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata powerdown_tran.dat ven ipin isupply vdd vout vref vptat vkick
.endc
.end

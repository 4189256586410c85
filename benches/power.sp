cutrail_ldo supply power with no load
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
REN PIN EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo
XCL VOUT 0 cap_cmim w=816u l=816u

.control
set wr_singlescale
set wr_vecnames

* hints at the corner's temperature
alterparam nodeset_temp = $temp
reset

op
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata op_power.dat vdd vout vref vptat vkick

* the idle current is taken from a transient, not from the operating point
tran 20n 20u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
let isupply = -i(vsup)
wrdata power_tran.dat vdd isupply vout vref vptat vkick
.endc
.end

cutrail_ldo load step from 0.5 to 5 mA with 1 us edges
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
VAMM VOUT LOAD 0
* The load starts at zero and reaches 0.5 mA by 2 us, and the transient keeps its data from 5 us on.
* The operating point at 0.5 mA failed at slow on the extracted core, as the detector's did at 5 mA.
ILOAD LOAD 0 PWL(0 0 1u 0 2u 0.5m 20u 0.5m 21u 5m 60u 5m 61u 0.5m)

.control
set wr_singlescale
set wr_vecnames

* hints at the corner's temperature, at no load
alterparam nodeset_temp = $temp
reset
op
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata op_step.dat vdd vout vref vptat vkick

tran 10n 100u 5u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
let iload = i(vamm)
wrdata step_tran.dat vout iload vdd vref vptat vkick
.endc
.end

cutrail_ldo start-up from a 10 us supply ramp
.include cells/bgr.spice
.include cells/cutrail_ldo.spice

VSUP VSUP 0 PWL(0 0 10u {vdd})
RSUP VSUP VDD 1

VPIN PIN 0 PWL(0 0 10u {vdd})
RT4 PIN TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
REN PIN EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo

* a resistor rather than a current sink, which would pull VOUT below ground before it rises
XCL VOUT 0 cap_cmim w=816u l=816u
RLOAD VOUT 0 1e9

.control
set wr_singlescale
set wr_vecnames

* no load
tran 0.1u 110u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata startup_noload.dat vsup vdd vout vref vptat vkick

* 5 mA at 1.2 V
reset
alter RLOAD = 240
tran 0.1u 110u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata startup_load.dat vsup vdd vout vref vptat vkick
.endc
.end

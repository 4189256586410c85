cutrail_ldo start-up from 10 us, 100 us and 1 ms supply ramps
.include cells/bgr.spice
.include cells/cutrail_ldo.spice

* on a slow rail the mirror gates follow VDD, so the ramp itself gives no kick
.param ramp=10u
VSUP VSUP 0 PWL(0 0 {ramp} {vdd})
RSUP VSUP VDD 1

RT4 VSUP TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
REN VSUP EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo
XCL VOUT 0 cap_cmim w=816u l=816u
RLOAD VOUT 0 1e9

.control
set wr_singlescale
set wr_vecnames

* 10 us
tran 0.1u 150u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata slowramp_10us.dat vsup vdd vout vref vptat vkick

* 100 us
alterparam ramp = 100u
reset
tran 0.1u 250u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata slowramp_100us.dat vsup vdd vout vref vptat vkick

* 1 ms, ending 150 us after the ramp
alterparam ramp = 1m
reset
tran 1u 1.15m
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata slowramp_1ms.dat vsup vdd vout vref vptat vkick
.endc
.end

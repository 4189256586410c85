cutrail_ldo start-up from a 1 ms supply ramp
.include cells/bgr.spice
.include cells/cutrail_ldo.spice

* on a slow rail the mirror gates follow VDD, so the ramp itself gives no kick
VSUP VSUP 0 PWL(0 0 1m {vdd})
RSUP VSUP VDD 1

RT4 VSUP TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cutrail_ldo
XCL VOUT 0 cap_cmim w=816u l=816u
RLOAD VOUT 0 1e9

.control
set wr_singlescale
set wr_vecnames
tran 1u 1.15m
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.xcore.r)
let vkick = v(xdut.xbgr.kick)
wrdata restart_slow.dat vsup vdd vout vref vptat vkick
.endc
.end

cutrail_ldo supply steps between 2.7 and 3.6 V with 10 ns edges
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

VSUP VSUP 0 PWL(0 3.6 10u 3.6 10.01u 2.7 60u 2.7 60.01u 3.6)
RSUP VSUP VDD 1

* the pins follow the rail, as the fuse bank's drivers would
RT4 VSUP TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
REN VSUP EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo

XCL VOUT 0 cap_cmim w=816u l=816u

* The load ramps up inside the transient, after the operating point at no load, because the
* operating point at 5 mA and 3.6 V fails at slow. It settles for 8 us before the first step.
.param load=0
ILOAD VOUT 0 PWL(0 0 1u 0 2u {load})

* At slow, XMR ties VREF to the summing node with about 16 GOhm. With ngspice's default gmin of 1 pS
* beside each junction, the operating point of the schematic regulator fell back to a transient one.
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames

* hints at the corner's temperature and the 3.6 V start
alterparam nodeset_temp = $temp
alterparam vdd = 3.6
reset

tran 5n 110u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata supply_0ma.dat vsup vout vdd vref vptat vkick

alterparam load = 5m
reset
tran 5n 110u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata supply_5ma.dat vsup vout vdd vref vptat vkick
.endc
.end

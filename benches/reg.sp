cutrail_ldo start-up and regulation at the default trim code
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

* Supply ramp through the rail resistance. The DC sweeps use the DC value, the transient its ramp.
VSUP VSUP 0 DC {vdd} PWL(0 0 10u {vdd})
RSUP VSUP VDD 1

* code 16, the pins follow the rail
RT4 VSUP TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
REN VSUP EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo

* 1 nF decoupling and a 5 mA step at 150 us
XCL VOUT 0 cap_cmim w=816u l=816u
VAMM VOUT LOAD 0
ILOAD LOAD 0 DC 0 PWL(0 0 150u 0 151u 5m)

.control
set wr_singlescale
set wr_vecnames

* hints at the corner's temperature
alterparam nodeset_temp = $temp
reset

tran 0.1u 250u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
let iload = i(vamm)
wrdata reg_tran.dat vdd vout vref vptat vkick iload

* Load and supply grid. Each supply's load sweep runs down from 5 mA, where the hints hold at
* every corner, and starts from the previous supply's solution.
alterparam nodeset_load = 5m
reset
option reltol=1e-6
dc ILOAD 5m 0 -0.25m VSUP 2.7 3.6 0.1
let vsup = v(vsup)
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
let iload = i(vamm)
wrdata reg_dc.dat vsup iload vdd vout vref vptat vkick
.endc
.end

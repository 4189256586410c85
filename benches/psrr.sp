cutrail_ldo supply rejection at 5 mA
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

VSUP VSUP 0 DC {vdd} AC 1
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
ILOAD VOUT 0 DC 5m

.control
set wr_singlescale
set wr_vecnames

* hints at the corner's temperature and the starting load
alterparam nodeset_temp = $temp
alterparam nodeset_load = 5m
reset
op
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata op_psrr.dat vdd vout vref vptat vkick

ac dec 20 100 100meg
let vout_re = real(v(vout))
let vout_im = imag(v(vout))
let vdd_re = real(v(vdd))
let vdd_im = imag(v(vdd))
wrdata psrr_ac.dat vout_re vout_im vdd_re vdd_im
.endc
.end

cutrail_ldo output noise at no load and 5 mA
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

* The noise is referred to VDD's source, which needs an AC value.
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
ILOAD VOUT 0 DC 0

.control
set wr_singlescale
set wr_vecnames

* no load
alterparam nodeset_temp = $temp
alterparam nodeset_load = 0
reset
op
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata op_0ma.dat vdd vout vref vptat vkick
noise v(vout) VSUP dec 50 10 100k
setplot noise1
let density = onoise_spectrum
wrdata noise_0ma.dat density

* 5 mA
alterparam nodeset_load = 5m
reset
alter ILOAD dc = 5m
op
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata op_5ma.dat vdd vout vref vptat vkick
noise v(vout) VSUP dec 50 10 100k
setplot noise3
let density = onoise_spectrum
wrdata noise_5ma.dat density
.endc
.end

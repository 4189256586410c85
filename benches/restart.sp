cutrail_ldo start at steady VDD from the zero-current state
.include cells/bgr.spice
.include cells/cutrail_ldo.spice

* a rail that rose long ago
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
RLOAD VOUT 0 1e9

* Clamps hold both mirror gates and the pass gate at VDD through the operating point, so the
* whole regulator starts from its zero-current DC solution, and only the kick can leave it.
* They let go with a 1 us edge from 2 us, slow enough that their gate charge leaves the gates
* near VDD.
VRELEASE RELEASE 0 PWL(0 0 2u 0 3u {vdd})
XCLP VDD RELEASE xdut.xbgr.gp VDD sg13_hv_pmos w=10u l=0.5u     ; holds against the kick's few microamps
XCLC VDD RELEASE xdut.xbgr.gc VDD sg13_hv_pmos w=10u l=0.5u
XCLG VDD RELEASE xdut.gate VDD sg13_hv_pmos w=10u l=0.5u

* In the zero-current state most nodes are set by leakage alone, and the cold corners' operating
* point then fails without a path to ground at every node. 1 TOhm draws 3.6 pA at most, against
* 0.3 uA in the smallest running branch.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 152u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata restart_steady.dat vsup vdd vout vref vptat vkick
.endc
.end

cutrail_ldo output at every trim code
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

VSUP VSUP 0 DC {vdd}
RSUP VSUP VDD 1

VT4 PIN4 0 DC {vdd}
VT3 PIN3 0 DC 0
VT2 PIN2 0 DC 0
VT1 PIN1 0 DC 0
VT0 PIN0 0 DC 0
RT4 PIN4 TRIM4 1k
RT3 PIN3 TRIM3 1k
RT2 PIN2 TRIM2 1k
RT1 PIN1 TRIM1 1k
RT0 PIN0 TRIM0 1k
REN VSUP EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo
XCL VOUT 0 cap_cmim w=816u l=816u

* VREF reaches the summing node through the reference filter's gigaohm resistor, so each operating
* point places it only to within the Newton tolerance, 60 uV at the default reltol. The steps need a
* few microvolts, so this deck solves to 1e-6. A gmin of 1e-15 S keeps the schematic regulator's
* operating point at slow out of the transient fallback, as in the supply deck.
.option reltol=1e-6
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames

* hints at the run's temperature
alterparam nodeset_temp = $temp
reset

* the loop counter must exist before the first analysis, or each new plot hides it
let code = 0

* default code
op
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata op_codes.dat vdd vout vref vptat vkick
let level = v(vsup)
set supply = "$&level"

* every code
echo "code vout" > codes.txt
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter VT4 dc = $supply*b4
  alter VT3 dc = $supply*b3
  alter VT2 dc = $supply*b2
  alter VT1 dc = $supply*b1
  alter VT0 dc = $supply*b0
  op
  let vo = v(vout)
  echo "$&code $&vo" >> codes.txt
  let code = code + 1
end
.endc
.end

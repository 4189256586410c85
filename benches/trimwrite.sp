cutrail_ldo trim code written after power-up, code 16 to 0 and to 31
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

* With settled=1 every source starts at its final level, for the operating point at the new code.
* With settled=0 the supply ramps up in 10 us at code 16, and the new code arrives at 300 us with
* 10 ns edges through the pins' 1 kOhm.
.param settled=0 write=300u
.param new0=0 new1=0 new2=0 new3=0 new4=0
VSUP VSUP 0 PWL(0 {settled*vdd} 10u {vdd})
RSUP VSUP VDD 1

VT0 PIN0 0 PWL(0 {settled*new0*vdd} 10u 0 {write} 0 {write+10n} {new0*vdd})
VT1 PIN1 0 PWL(0 {settled*new1*vdd} 10u 0 {write} 0 {write+10n} {new1*vdd})
VT2 PIN2 0 PWL(0 {settled*new2*vdd} 10u 0 {write} 0 {write+10n} {new2*vdd})
VT3 PIN3 0 PWL(0 {settled*new3*vdd} 10u 0 {write} 0 {write+10n} {new3*vdd})
VT4 PIN4 0 PWL(0 {settled*new4*vdd} 10u {vdd} {write} {vdd} {write+10n} {new4*vdd})
RT0 PIN0 TRIM0 1k
RT1 PIN1 TRIM1 1k
RT2 PIN2 TRIM2 1k
RT3 PIN3 TRIM3 1k
RT4 PIN4 TRIM4 1k
REN VSUP EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo

* a resistor rather than a current sink, which would pull VOUT below ground before it rises
XCL VOUT 0 cap_cmim w=816u l=816u
RLOAD VOUT 0 1e9

.control
set wr_singlescale
set wr_vecnames

* hints at the run's temperature
alterparam nodeset_temp = $temp
reset

* the loop counter must exist before the first analysis, or each new plot hides it
let code = 0
foreach written 0 31
  let code = $written
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alterparam new0 = $&b0
  alterparam new1 = $&b1
  alterparam new2 = $&b2
  alterparam new3 = $&b3
  alterparam new4 = $&b4

  * operating point at the new code, where the filter passes the summing node to VREF
  alterparam settled = 1
  reset
  op
  let vref = v(xdut.vref)
  let vsummed = v(xdut.xbgr.summed)
  let vptat = v(xdut.xbgr.ptat)
  let vkick = v(xdut.xbgr.kick)
  let pin0 = v(trim0)
  let pin1 = v(trim1)
  let pin2 = v(trim2)
  let pin3 = v(trim3)
  let pin4 = v(trim4)
  wrdata settled_code{$written}.dat vdd vout vref vsummed vptat vkick pin0 pin1 pin2 pin3 pin4

  * power-up at code 16 and the write
  alterparam settled = 0
  reset
  save vsup vdd vout trim0 trim1 trim2 trim3 trim4 xdut.vref xdut.xbgr.summed xdut.xbgr.ptat xdut.xbgr.kick xdut.xbgr.xsupport.quiet xdut.xbgr.xsupport.bypass
  tran 0.1u 520u
  let vref = v(xdut.vref)
  let vsummed = v(xdut.xbgr.summed)
  let vptat = v(xdut.xbgr.ptat)
  let vkick = v(xdut.xbgr.kick)
  let quiet = v(xdut.xbgr.xsupport.quiet)
  let bypass = v(xdut.xbgr.xsupport.bypass)
  let pin0 = v(trim0)
  let pin1 = v(trim1)
  let pin2 = v(trim2)
  let pin3 = v(trim3)
  let pin4 = v(trim4)
  wrdata trimwrite_code{$written}.dat vsup vdd vout vref vsummed vptat vkick quiet bypass pin0 pin1 pin2 pin3 pin4
  destroy all
end
.endc
.end

cutrail_ldo supply toggles at 1 and 10 MHz with 1 ns edges
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

* 30 us of toggling after 5 us at the high level
.param high=3.3 low=3.0 period=1u
VSUP VSUP 0 PULSE({high} {low} 5u 1n 1n {period/2-1n} {period})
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
* operating point at 5 mA and 3.6 V fails at slow. It settles for 3.5 us before the toggling.
.param load=0
ILOAD VOUT 0 PWL(0 0 0.5u 0 1.5u {load})

* At slow, XMR ties VREF to the summing node with about 16 GOhm. With ngspice's default gmin of 1 pS
* beside each junction, the operating point of the schematic regulator fell back to a transient one.
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
save vsup vout vdd xdut.vref xdut.xbgr.ptat xdut.xbgr.kick

compose loads values 0 5m
compose highs values 3.3 3.6
compose lows values 3.0 3.3
compose periods values 1u 100n
let j = 0
foreach toggle 1mhz 10mhz
  let k = 0
  foreach label 0ma 5ma

    * hints at the corner's temperature and the high level, without load
    let load = loads[k]
    let high = highs[j]
    let low = lows[j]
    let period = periods[j]
    alterparam nodeset_temp = $temp
    alterparam load = $&load
    alterparam vdd = $&high
    alterparam high = $&high
    alterparam low = $&low
    alterparam period = $&period
    reset

    tran 2n 35u
    let vref = v(xdut.vref)
    let vptat = v(xdut.xbgr.ptat)
    let vkick = v(xdut.xbgr.kick)
    wrdata toggle_{$toggle}_{$label}.dat vsup vout vdd vref vptat vkick
    destroy all

    let k = k + 1
  end
  let j = j + 1
end
.endc
.end

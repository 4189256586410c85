cutrail_ldo long-run VREF under the supply toggles, from the reference filter's averaged current
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

* The toggle bench's toggles from 5 us, or none when low equals high
.param high=3.3 low=3.3 period=1u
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

* The load ramps up inside the transient, after the operating point at no load, as in the toggle bench.
.param load=0
ILOAD VOUT 0 PWL(0 0 0.5u 0 1.5u {load})

* VREF is held, so that XMR's current at each held level is read directly instead of waiting
* seconds for the filter to settle. The deck moves it through three levels around the summing
* node's operating point. The toggling settles within 7 us and each later level within 3 us, and
* the post averages the last 2 us of each level, two periods at 1 MHz.
VHOLD xdut.vref 0 PWL(0 0.6 1 0.6)

.control
set wr_singlescale
set wr_vecnames

* summing node at the run's temperature and supply, without toggles or load
alterparam nodeset_temp = $temp
reset
op
let level = v(xdut.xbgr.summed)
set centre = "$&level"

* three levels 2 mV apart, the first from the start and the others from steps at 14 and 19 us
let level = $centre - 2m
set below = "$&level"
let level = $centre + 2m
set above = "$&level"

* the loop vectors must live in the constant plot, which destroy all leaves
destroy all

* Each toggle has a steady run at its high level beside it, whose crossing it is compared with.
* The steady runs take longer steps, since nothing in them moves faster than the held levels.
compose loads values 0 5m
compose highs values 3.3 3.3 3.6 3.6
compose lows values 3.3 3.0 3.6 3.3
compose periods values 1u 1u 1u 100n
compose steps values 50n 2n 50n 2n
let j = 0
foreach toggle steady33 1mhz steady36 10mhz
  let k = 0
  foreach label 0ma 5ma

    let load = loads[k]
    let high = highs[j]
    let low = lows[j]
    let period = periods[j]
    let step = steps[j]
    alterparam nodeset_temp = $temp
    alterparam load = $&load
    alterparam vdd = $&high
    alterparam high = $&high
    alterparam low = $&low
    alterparam period = $&period
    reset
    alter @vhold[pwl] = [ 0 $below 14u $below 14.5u $centre 19u $centre 19.5u $above 30u $above ]
    save vsup vout vdd xdut.vref xdut.xbgr.summed xdut.xbgr.xsupport.smoothed xdut.xbgr.ptat xdut.xbgr.kick @n.xdut.xbgr.xsupport.xmr.nsg13_hv_pmos[ids]

    tran $&step 24u
    let vref = v(xdut.vref)
    let vsummed = v(xdut.xbgr.summed)
    let vsmoothed = v(xdut.xbgr.xsupport.smoothed)
    let vptat = v(xdut.xbgr.ptat)
    let vkick = v(xdut.xbgr.kick)
    * The device gives the size of its channel current, which flows from the higher of source and drain.
    let across = v(xdut.xbgr.xsupport.smoothed) - v(xdut.vref)
    let ifilter = @n.xdut.xbgr.xsupport.xmr.nsg13_hv_pmos[ids] * ((across gt 0) - (across lt 0))
    wrdata rectify_{$toggle}_{$label}.dat vsup vout vdd vref vsummed vsmoothed vptat vkick ifilter
    destroy all

    let k = k + 1
  end
  let j = j + 1
end
.endc
.end

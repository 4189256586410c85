cutrail_ldo start-up from 1 ms supply ramps at both ends of the supply and temperature range
.include cells/bgr.spice
.include cells/cutrail_ldo.spice

.param ramp=1m
VSUP VSUP 0 PWL(0 0 {ramp} {vdd})
RSUP VSUP VDD 1

* code 16, the pins follow the rail
RT4 VSUP TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
REN VSUP EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo

XCL VOUT 0 cap_cmim w=816u l=816u
RLOAD VOUT 0 1e9

.control
set wr_singlescale
set wr_vecnames
save vsup vdd vout xdut.vref xdut.xbgr.ptat xdut.xbgr.kick xdut.xbgr.xsupport.hold

foreach supply 2.7 3.6
  foreach temperature -40 125
    alterparam vdd = $supply

    * The final value comes from the start-up bench's 10 us ramp, whose kick and bypass settle VREF
    * on the summing node within 100 us. An operating point from the hints at 2.7 V and 125 C falls
    * back to a transient one at some corners.
    alterparam ramp = 10u
    reset
    option temp=$temperature
    tran 0.1u 250u
    let vref = v(xdut.vref)
    let vptat = v(xdut.xbgr.ptat)
    let vkick = v(xdut.xbgr.kick)
    wrdata ramps_{$supply}_{$temperature}_final.dat vsup vdd vout vref vptat vkick

    * 1 ms ramp, ending 250 us after the supply
    alterparam ramp = 1m
    reset
    option temp=$temperature
    tran 1u 1.25m
    let vref = v(xdut.vref)
    let vptat = v(xdut.xbgr.ptat)
    let vkick = v(xdut.xbgr.kick)
    let vhold = v(xdut.xbgr.xsupport.hold)
    wrdata ramps_{$supply}_{$temperature}.dat vsup vdd vout vref vptat vkick vhold
  end
end
.endc
.end

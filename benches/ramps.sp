cutrail_ldo start-up from 1 ms supply ramps at both ends of the supply and temperature range
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

* The operating point takes the DC value, the transient the ramp from 0 V.
VSUP VSUP 0 DC {vdd} PWL(0 0 1m {vdd})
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

* As in the toggle bench, XMR's 16 GOhm at slow needs a gmin below ngspice's default for the
* operating point in regulation.
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
save vsup vdd vout xdut.vref xdut.xbgr.ptat xdut.xbgr.kick xdut.xbgr.xsupport.hold

foreach supply 2.7 3.6
  foreach temperature -40 125
    alterparam vdd = $supply
    alterparam nodeset_temp = $temperature
    reset
    option temp=$temperature

    * final value, in regulation from the hints
    op
    let vref = v(xdut.vref)
    let vptat = v(xdut.xbgr.ptat)
    let vkick = v(xdut.xbgr.kick)
    wrdata ramps_{$supply}_{$temperature}_op.dat vdd vout vref vptat vkick

    * ramp, ending 250 us after the supply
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

cutrail_ldo start-up detector, trip and release against the running PTAT current, and the kick on supply steps
.include cells/bgr.spice
.include cells/cutrail_ldo.spice
.include benches/nodeset.spice

* VSTEP stays at 0 V and ILOAD at zero until the last transient sets the step to 0.9 V and the load to
* 5 mA. The load ramps up inside that transient, after its operating point at no load, because the
* operating point at 5 mA and code 0 failed at slow after a mere reordering of the netlist.
.param step=0 load=0
VSUP BASE 0 DC {vdd}
VSTEP VSUP BASE PWL(0 0 10u 0 10.01u {step} 35u {step} 35.01u 0 60u 0)
RSUP VSUP VDD 1

VT4 PIN4 0 DC 0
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
ILOAD VOUT 0 PWL(0 0 1u 0 2u {load} 60u {load})

* A current drawn from the sense node stands in for a lower PTAT copy, so the detector sees the sense
* copy's current less IDRAW while the core runs at its own operating point. The deck sets its ramp.
IDRAW xdut.xbgr.xstart.sense DRAWN PWL(0 0 2m 0 2.2m 0 4.2m 0)
VDRAWN DRAWN 0 DC 0

* While the drawn current ramps, 100 uF from each mirror gate to VSS holds the core's current. The
* kick's pull on GP then cannot raise the sense copy, which would otherwise make the detector and the
* kick oscillate, and the detector's own thresholds are read both ways. The supply stays steady until
* the supply steps, which run without them. Taken to VDD instead, the capacitors made VDD and both gates
* one node that only RSUP holds, and the solver's rounding there stopped the run with a time step too
* small where the bypass timer switches as the kick fires.
.param hold=100u
CHOLDP xdut.xbgr.gp 0 {hold}
CHOLDC xdut.xbgr.gc 0 {hold}

* At slow, XMR ties VREF to the summing node with about 10 GOhm. With ngspice's default gmin of 1 pS
* beside each junction, the operating points at code 0 and 3.6 V and at code 31 and 2.7 V fell back to
* a transient one in a runaway state.
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames

* hints at the run's temperature
alterparam nodeset_temp = $temp
reset

op
let level = v(vsup)
set supply = "$&level"

foreach code 0 31

  * each code from a fresh circuit and its own operating point
  reset
  save vdd vout vsup xdut.vref xdut.xbgr.ptat xdut.xbgr.kick xdut.xbgr.xstart.sense vdrawn#branch @n.xdut.xea.xmnb.nsg13_hv_nmos[ids] @n.xdut.xbgr.xstart.xms.nsg13_hv_pmos[ids]
  let pin = $supply*$code/31
  alter VT4 dc = $&pin
  alter VT3 dc = $&pin
  alter VT2 dc = $&pin
  alter VT1 dc = $&pin
  alter VT0 dc = $&pin

  * running PTAT copy at this code
  op
  let vref = v(xdut.vref)
  let vptat = v(xdut.xbgr.ptat)
  let vkick = v(xdut.xbgr.kick)
  let irun = abs(@n.xdut.xea.xmnb.nsg13_hv_nmos[ids])
  wrdata running_code{$code}.dat vdd vout vref vptat vkick irun

  * The drawn current rises over 2 ms until the kick fires, holds for 0.2 ms and falls again until
  * the kick releases. A transient keeps the detector's state through both halves, which separate DC
  * sweeps do not. The ramp is slow so that the sense node's capacitance carries a negligible share of the current.
  * At the top the detector's share is 1% of the running copy, below either threshold.
  let top = 0.99*irun
  alter @idraw[pwl] = [ 0 0 2m $&top 2.2m $&top 4.2m 0 ]
  tran 5u 4.2m
  let drawn = i(vdrawn)
  let isense = abs(@n.xdut.xbgr.xstart.xms.nsg13_hv_pmos[ids]) - drawn
  let vkick = v(xdut.xbgr.kick)
  let vsense = v(xdut.xbgr.xstart.sense)
  wrdata detector_code{$code}.dat drawn isense vkick vsense vdd
end

* supply steps at 5 mA and code 0, from the running state at 2.7 V
alterparam vdd = 2.7
alterparam hold = 1e-18
alterparam step = 0.9
alterparam load = 5m
reset
save vsup vdd vout xdut.vref xdut.xbgr.ptat xdut.xbgr.kick @n.xdut.xbgr.xstart.xkp.nsg13_hv_nmos[ids] @n.xdut.xbgr.xstart.xkc.nsg13_hv_nmos[ids]
tran 10n 60u
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
let ikick = abs(@n.xdut.xbgr.xstart.xkp.nsg13_hv_nmos[ids]) + abs(@n.xdut.xbgr.xstart.xkc.nsg13_hv_nmos[ids])
wrdata detector_step.dat vsup vdd vout vref vptat vkick ikick
.endc
.end

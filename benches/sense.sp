cutrail_ldo adaptive-bias loop through ISENSE by double injection, main loop closed and open
.include cells/bgr.spice
.include benches/nodeset_bandgap.spice
.include benches/nodeset_regulator.spice

* cutrail_ldo's own wiring, repeated here with the feedback path brought out and the sense
* path broken inside, where the replica drives the amplifier's sense mirrors
.subckt regulator_sense VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN FBAMP FBDIV
XBGR VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN ENABLE bgr
XEA VDD VSS FBAMP VREF GATE VOUT IBIAS ISENSE ENABLE ldo_ea
XPASS VDD VSS GATE VOUT FBDIV SENSEPASS ldo_pass
VINJS ISENSE SENSEPASS DC 0 AC 0
IINJS 0 SENSEPASS DC 0 AC 0
.ends regulator_sense
.nodeset v(xdut.xbgr.gp)={nodeset_gp} v(xdut.xbgr.gc)={nodeset_gc} v(xdut.gate)={nodeset_gate}
.nodeset v(fbamp)=0.6 v(fbdiv)=0.6 v(xdut.sensepass)={0.51+0.39*nodeset_share}

VSUP VSUP 0 DC {vdd}
RSUP VSUP VDD 1

VPIN PIN 0 DC {vdd}
RT4 PIN TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
REN PIN EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN FBAMP FBDIV regulator_sense

* The main loop stays closed for the operating point. For the open-loop runs RHOLD and ROPEN
* go high and the loop opens above a microhertz, so the amplifier's inputs hold still.
LFB FBDIV FBAMP 1e9
RSHORT FBDIV FBAMP 1m
CFB FBAMP FBHOLD 1e3
RHOLD FBHOLD 0 1e15

XCL VOUT 0 cap_cmim w=816u l=816u
ILOAD VOUT 0 DC 5m

.control
set wr_singlescale
set wr_vecnames
let k = 0

* hints at the corner's temperature and full load
alterparam nodeset_temp = $temp
alterparam nodeset_load = 5m
reset
op
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata op_5ma.dat vdd vout vref vptat vkick

foreach label 5ma open_5ma

  * main loop closed first, then held open
  if k > 0
    alter rshort = 1e15
    alter rhold = 1m
  end

  * voltage and current injection at the sense input
  alter @v.xdut.vinjs[acmag] = 1
  ac dec 20 10m 100meg
  let vx_re = real(v(xdut.isense))
  let vx_im = imag(v(xdut.isense))
  let vy_re = real(v(xdut.sensepass))
  let vy_im = imag(v(xdut.sensepass))
  wrdata sense_{$label}_v.dat vx_re vx_im vy_re vy_im
  alter @v.xdut.vinjs[acmag] = 0
  alter @i.xdut.iinjs[acmag] = 1
  ac dec 20 10m 100meg
  let ix = -i(v.xdut.vinjs)
  let iy = 1 - ix
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  wrdata sense_{$label}_i.dat ix_re ix_im iy_re iy_im
  alter @i.xdut.iinjs[acmag] = 0
  let k = k + 1
end
.endc
.end

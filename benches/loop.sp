cutrail_ldo regulator loop gain by double injection at VFB and at the pass gate
.include cells/bgr.spice
.include benches/nodeset_bandgap.spice
.include benches/nodeset_regulator.spice

* cutrail_ldo's own wiring, repeated here with the feedback path and the gate path brought out
.subckt regulator_open VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN FBAMP FBDIV GATEAMP GATEPASS
XBGR VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN ENABLE bgr
XEA VDD VSS FBAMP VREF GATEAMP VOUT IBIAS ISENSE ENABLE ldo_ea
XPASS VDD VSS GATEPASS VOUT FBDIV ISENSE ldo_pass
.ends regulator_open
.nodeset v(xdut.xbgr.gp)={nodeset_gp} v(xdut.xbgr.gc)={nodeset_gc}
.nodeset v(fbamp)=0.6 v(fbdiv)=0.6 v(gateamp)={nodeset_gate} v(gatepass)={nodeset_gate}

VSUP VSUP 0 DC {vdd}
RSUP VSUP VDD 1

VPIN PIN 0 DC {vdd}
RT4 PIN TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
REN PIN EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN FBAMP FBDIV GATEAMP GATEPASS regulator_open

* feedback break, the divider drives the amplifier input
VINJF FBAMP FBDIV DC 0 AC 0
IINJF 0 FBDIV DC 0 AC 0

* gate break, the amplifier drives the pass device and its replica
VINJG GATEPASS GATEAMP DC 0 AC 0
IINJG 0 GATEAMP DC 0 AC 0

XCL VOUT 0 cap_cmim w=816u l=816u
ILOAD VOUT 0 DC 0

.control
set wr_singlescale
set wr_vecnames

compose loads values 0 100u 500u 1m 5m
let k = 0
foreach label 0ma 100ua 500ua 1ma 5ma

  * hints at the corner's temperature and this load
  let load = loads[k]
  alterparam nodeset_temp = $temp
  alterparam nodeset_load = $&load
  reset
  alter ILOAD dc = $&load
  op
  let vref = v(xdut.vref)
  let vptat = v(xdut.xbgr.ptat)
  let vkick = v(xdut.xbgr.kick)
  wrdata op_{$label}.dat vdd vout vref vptat vkick

  * voltage and current injection at VFB
  alter @vinjf[acmag] = 1
  ac dec 20 100 100meg
  let vx_re = real(v(fbamp))
  let vx_im = imag(v(fbamp))
  let vy_re = real(v(fbdiv))
  let vy_im = imag(v(fbdiv))
  wrdata loop_{$label}_v.dat vx_re vx_im vy_re vy_im
  alter @vinjf[acmag] = 0
  alter @iinjf[acmag] = 1
  ac dec 20 100 100meg
  let ix = -i(vinjf)
  let iy = 1 - ix
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  wrdata loop_{$label}_i.dat ix_re ix_im iy_re iy_im
  alter @iinjf[acmag] = 0

  * the same at the pass gate
  alter @vinjg[acmag] = 1
  ac dec 20 100 100meg
  let vx_re = real(v(gatepass))
  let vx_im = imag(v(gatepass))
  let vy_re = real(v(gateamp))
  let vy_im = imag(v(gateamp))
  wrdata loop_gate_{$label}_v.dat vx_re vx_im vy_re vy_im
  alter @vinjg[acmag] = 0
  alter @iinjg[acmag] = 1
  ac dec 20 100 100meg
  let ix = -i(vinjg)
  let iy = 1 - ix
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  wrdata loop_gate_{$label}_i.dat ix_re ix_im iy_re iy_im
  alter @iinjg[acmag] = 0

  let k = k + 1
end
.endc
.end

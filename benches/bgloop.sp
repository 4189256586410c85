cutrail_ldo bandgap loop gains by double injection at the PTAT and CTAT mirror gates
.include benches/nodeset_bandgap.spice
.include benches/nodeset_regulator.spice

* bgr and cutrail_ldo's own wiring, repeated here with each amplifier output brought out apart from
* the gates it drives
.subckt bandgap_open VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN ENABLE GPAMP GPCORE GCAMP GCCORE
XCORE VDD VSS GPCORE GCCORE VCP A B C SUMMED PTAT IBIAS DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4 bgr_core
XSUPPORT VDD VSS GPCORE VCP A SUMMED VREF IBP IBC KICK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4 EN ENABLE DISABLE bgr_support
XPTAT VDD VSS B A GPAMP IBP PTATFIRST bgr_amp
XCTAT VDD VSS C A GCAMP IBC CTATFIRST bgr_amp
XRZP PTATFIRST PTATZERO VSS rppd w=1u l=300u
XCCP PTATZERO GPAMP cap_cmim w=40u l=40u
XRZC CTATFIRST CTATZERO VSS rppd w=1u l=300u
XCCC CTATZERO GCAMP cap_cmim w=85u l=85u
C1 PTATZERO VSS 5f
C2 CTATZERO VSS 5f
XSTART VDD VSS GPCORE GCCORE KICK ENABLE DISABLE bgr_startup
.ends bandgap_open

.subckt regulator_bandgap_open VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN GPAMP GPCORE GCAMP GCCORE
XBGR VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN ENABLE GPAMP GPCORE GCAMP GCCORE bandgap_open
XEA VDD VSS VFB VREF GATE VOUT IBIAS ISENSE ENABLE ldo_ea
XPASS VDD VSS GATE VOUT VFB ISENSE ldo_pass
.ends regulator_bandgap_open
.nodeset v(gpamp)={nodeset_gp} v(gpcore)={nodeset_gp} v(gcamp)={nodeset_gc} v(gccore)={nodeset_gc}
.nodeset v(xdut.vfb)=0.6 v(xdut.gate)={nodeset_gate}

VSUP VSUP 0 DC {vdd}
RSUP VSUP VDD 1

VPIN PIN 0 DC {vdd}
RT4 PIN TRIM4 1k
RT3 TRIM3 0 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
REN PIN EN 1k

XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN GPAMP GPCORE GCAMP GCCORE regulator_bandgap_open
XCL VOUT 0 cap_cmim w=816u l=816u

* PTAT break, the amplifier drives the gates of M1 to M4 and the start-up's sense copy
VINJP GPCORE GPAMP DC 0 AC 0
IINJP 0 GPAMP DC 0 AC 0

* CTAT break at the gates of M6 and M7
VINJC GCCORE GCAMP DC 0 AC 0
IINJC 0 GCAMP DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames

* hints at the corner's temperature
alterparam nodeset_temp = $temp
reset

op
let vref = v(xdut.vref)
let vptat = v(xdut.xbgr.ptat)
let vkick = v(xdut.xbgr.kick)
wrdata op_ptat.dat vdd vout vref vptat vkick
wrdata op_ctat.dat vdd vout vref vptat vkick

* voltage and current injection at the PTAT gates
alter @vinjp[acmag] = 1
ac dec 20 10 1g
let vx_re = real(v(gpcore))
let vx_im = imag(v(gpcore))
let vy_re = real(v(gpamp))
let vy_im = imag(v(gpamp))
wrdata loop_ptat_v.dat vx_re vx_im vy_re vy_im
alter @vinjp[acmag] = 0
alter @iinjp[acmag] = 1
ac dec 20 10 1g
let ix = -i(vinjp)
let iy = 1 - ix
let ix_re = real(ix)
let ix_im = imag(ix)
let iy_re = real(iy)
let iy_im = imag(iy)
wrdata loop_ptat_i.dat ix_re ix_im iy_re iy_im
alter @iinjp[acmag] = 0

* the same at the CTAT gates
alter @vinjc[acmag] = 1
ac dec 20 10 1g
let vx_re = real(v(gccore))
let vx_im = imag(v(gccore))
let vy_re = real(v(gcamp))
let vy_im = imag(v(gcamp))
wrdata loop_ctat_v.dat vx_re vx_im vy_re vy_im
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 10 1g
let ix = -i(vinjc)
let iy = 1 - ix
let ix_re = real(ix)
let ix_im = imag(ix)
let iy_re = real(iy)
let iy_im = imag(iy)
wrdata loop_ctat_i.dat ix_re ix_im iy_re iy_im
.endc
.end

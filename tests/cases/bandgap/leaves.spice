* Test stand-in for the bandgap bench, not the product: behavioural bandgap core and the bench's NMOS.

.subckt bgr_core VDD VSS VREF PTAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* PTAT voltage across R1
BPTAT PTAT VSS V = 2 * 1.018 * 8.617333262e-5 * (temper + 273.15) * ln(8)
RPTAT PTAT VSS 100k

* code from the pins
BCODE code VSS V = (v(TRIM0) > v(VDD) / 2 ? 1 : 0) + (v(TRIM1) > v(VDD) / 2 ? 2 : 0) + (v(TRIM2) > v(VDD) / 2 ? 4 : 0)
+ + (v(TRIM3) > v(VDD) / 2 ? 8 : 0) + (v(TRIM4) > v(VDD) / 2 ? 16 : 0)
RCODE code VSS 1meg

* reference 0.5% low at code 16, 0.45% a code, parabolic in temperature
BREF VREF VSS V = 0.6 * (0.995 + 0.0045 * (v(code) - 16)) * (1 - 1e-6 * (temper - 27) * (temper - 27))
.ends bgr_core

* diode load as a plain resistor
.subckt sg13_hv_nmos D G S B w=1u l=1u ng=1
R1 D S 100k
.ends sg13_hv_nmos

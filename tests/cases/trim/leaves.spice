* Test stand-in for the trim bench, not the product: behavioural bandgap core and load capacitor.

.subckt bgr_core VDD VSS VREF PTAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* PTAT voltage across R1
BPTAT PTAT VSS V = 2 * 1.018 * 8.617333262e-5 * (temper + 273.15) * ln(8)
RPTAT PTAT VSS 100k

* code from the pins
BCODE code VSS V = (v(TRIM0) > v(VDD) / 2 ? 1 : 0) + (v(TRIM1) > v(VDD) / 2 ? 2 : 0) + (v(TRIM2) > v(VDD) / 2 ? 4 : 0)
+ + (v(TRIM3) > v(VDD) / 2 ? 8 : 0) + (v(TRIM4) > v(VDD) / 2 ? 16 : 0)
RCODE code VSS 1meg

* reference 2.5% low at code 16, 0.45% a code, parabolic in temperature
BREF VREF VSS V = 0.6 * 0.975 * (1 + 0.0045 * (v(code) - 16)) * (1 - 1e-6 * (temper - 27) * (temper - 27))
.ends bgr_core

* plain capacitor of the kit's cap_cmim density
.subckt cap_cmim PLUS MINUS w=7u l=7u
C1 PLUS MINUS {1.5e-3 * w * l}
.ends cap_cmim

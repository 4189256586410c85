# Model's Vbe law off by 0.36 mV

The first fit of stack A's stacked Vbe took NF and its temperature coefficient from the PTAT voltage and
used the temperature's NF(T) in the exponent of IS(T) as well. Fitted to V(A) of the bandgap block run at
codes 8 and 24 (`signoff sim signoff/ldo.toml model --corner tt`, extracted core), the law missed by up to
0.36 mV, with a residual shaped like a parabola in temperature, and gave EA = 0.947 eV and XIS = 6.8 against
the card's 1.056 eV and 2.3. An error of 0.36 mV in V(A) moves VREF by about 0.1 mV through the CTAT current.

The kit's card is VBIC with TNF, and ngspice's VBIC takes the nominal NF in the exponent of IS(T) while the
Vbe itself scales with NF(T). The card's own law, fed with the measured currents, then lies a constant 6 to
7.5 mV from V(A), where the other form bends by 10 mV over the range. The model now has the kit's form, and
the fit searches TNF alone and solves NF, IS, EA and XIS by linear least squares from V(A) at the two codes,
whose currents differ by 20% at every temperature. The residual fell to 12 uV, with EA = 1.059 eV and
XIS = 2.36 at tt.

The PTAT voltage keeps its own emission coefficient and series resistance, fitted from V(PTAT) less the
PTAT amplifier's offset. At tt they are 1.0231, 0.3% below the stack's NF, and 40 Ohm.

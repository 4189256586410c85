# Model's VOUT falls 0.3 mV short at 125 C

With the mirror copies fitted as I(R3) = k3·I(R1) + k7·I(R2), the model met the transistors within
0.1 mV from -40 to 110 C but fell 0.32 mV below them at 125 C at tt (0.28 and 0.29 mV at slow and fast,
`signoff sim signoff/ldo.toml model --corner X`, extracted core). The copy fit's residual showed the cause.
R3 carried up to 200 ppm more current at 125 C than the two copies gave, about 2 nA, rising tenfold in
25 K. That is junction leakage into the summing node, most likely the drains of the cascodes XMC3 and XMC7
into their NWell at VDD.

The model now adds a leakage current into R3 that follows a silicon junction's saturation current (EG
1.12 eV, XTI 3), scaled by one parameter that the copy fit solves beside k3 and k7. The copies came out
at 1.00001 and 1.000007, and the fit's residual fell to 2 ppm. Together with the stacks' series
resistance in the PTAT voltage and a cubic in temperature for the amplifiers' offsets, the largest VOUT
error fell to 0.076, 0.064 and 0.079 mV at tt, slow and fast.

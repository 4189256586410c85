# rppd mismatch draws are not centred

While we checked the error budget's rppd sigmas against the kit, we drew 200 seeds of three lone rppd
resistors under res_typ_mismatch (ngspice op, one seed a run) and compared their conductance with the
nominal card. The sigmas agreed with the budget's formula within the sampling error, 0.34% against
0.33% for 1 x 30 um, and 0.53% against 0.52% for 0.5 x 30 um. The means did not sit at the nominal
values. The 1 x 30 um resistor's conductance averaged 0.12% low and the 0.5 x 30 um one 0.08% low, five
times the standard error of the mean.

The kit's mismatch card passes nsmm_rsh, nsmm_w and nsmm_l to r3_cmc as gauss(1, 1, 1). ngspice draws
that as 1 plus a unit normal number, so every draw is shifted by one sigma of each term. The shifts
follow each resistor's geometry, 0.126% and 0.073% of conductance by r3_cmc's own formula for the two
resistors above, which is what we saw.

The shift is a systematic error of the mismatch runs and not a random one, so the budget takes only the
sigmas from the card. For this design the shift is small. R2 and R3 are long 1 um serpentines and
their resistance rises by 0.021% and 0.041% in every draw, and the trim removes what the R1 network's
shift does to VOUT. When the mean of a
sampled row differs from the nominal run by a few hundredths of a percent, this is one cause to rule
out before looking at the circuit.

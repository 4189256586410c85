# Model's area error counted twice

The first yield run of the model (`make yield`, 10,000 samples) gave an untrimmed sigma of 24.2 mV at
tt, where the error budget gives 1.21% (14.4 mV) and the trim bench's 30 samples 15.1 mV (extracted
core). 62 samples lay beyond the trim's reach and 143 ended at code 0 or 31.

The model put area_error inside the logarithm that the factor 2 of the two stack levels multiplies. The
parameter is already the sum of both levels' area errors, as the budget draws it, so the model doubled
its effect. The current ratio of M1 to M2 does act at both levels and keeps the factor 2.

The PTAT voltage now takes NF·VT·ln(1 + area_error) once beside 2·NF·VT·ln(8(1 + ptat_mirror_error)),
and a test of the compiled model holds both terms to their known answers.

The same run drew the error amplifier's offsets at no load and at 5 mA independently, although they come
from the same devices, so the no-load trim removed nothing of the 5 mA offset. The yield run now draws
one value for each device pair of the error budget and builds both offsets from it.

# Detector bench stops at slow and 3.6 V since the power-down gating

With EN and its devices in place the detector bench at slow and 3.6 V stops with a time step too small
(6.25e-18 s) at code 0 (1.634 ms, on the trim pin source VT0) and at code 31 (1.744 ms), where the
previous cells ran through and gave a trip ratio of 5.07 (signoff sim detector --corner slow, schematic,
on both). At 2.7 V the bench still runs and gives 9.08 against 9.01 before. Both stops fall at the
instant the kick fires, with KICK at 2.0 V, where the code 31 runs at tt and fast already stopped
(detector-bench-stop.md).

Scratch copies of the failing deck showed no single cause. With XPI's source back on VDD, as before the
series device XPE, code 0 ran through and code 31 still stopped at the same instant, and so it did with
XPE between XPI and KICK instead of above XPI. Without XNEW or with VCP left to its diodes the operating
point itself failed. Not fixed. The stop belongs with the bench's own, and the fix for that one should
be tried here as well.

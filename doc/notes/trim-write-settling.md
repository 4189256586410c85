# Trim code written after power-up reached VOUT only through the filter

The trim write bench powers the regulator up at code 16 and writes code 0 or code 31 on the pins 300 us
later, at a steady supply. On the circuit as found, VOUT was still 1.19987 V 200 us after the write of
code 0 at tt, where the operating point at code 0 gives 1.12459 V, an error of 6.7%. The write of code 31
left 5.5% (`signoff sim signoff/ldo.toml trimwrite --corner tt`, schematic leaves with the extracted core).

## Cause

The new code moves the summing node within a few microseconds, but VREF follows it only through XMR
and XCRF. XMR's small-signal resistance is 4.3 GOhm at tt, 15.6 GOhm at slow and 3.9 GOhm at fast
(rectify bench), so the filter's time constant is 0.35 s at tt and over a second at slow. The bypass
switch XMBY would carry the new level across at once, but its timer restarted only on the supply hold
and the start-up kick.

## Fix

An edge on any trim bit restarts the timer. Each buffered bit DRIVE0 to DRIVE4 charges 1.5 pF through
490 kOhm, and two inverters square that delayed copy. A transmission-gate exclusive-nor of the bit and
its copy, steered by DRIVE and its complement, is low while they differ. A five-input NAND of those
outputs drives edge, and XNQE pulls quiet low beside XNQL and XNQK. All of it is static CMOS, so it draws
no current between writes.

The pulse on edge lasts 0.52 us after a rising bit and 0.83 us after a falling one at slow, and 0.36
and 0.58 us at fast. XNQE pulls quiet below 0.1 V within 37 ns of the write at both corners, so the
pulse is ten times longer than it needs to be. The bypass then ties VREF to the summing node and lets go
55 to 125 us after the write, later at code 0, whose PTAT current charges the timer more slowly.

A write disturbs the loops no more than the bypass does on its own. The kick stays off (KICK below 1 uV),
and the PTAT voltage moves only by what the new code asks. VOUT moves 0.3 to 0.5 mV against the step for
about a microsecond while XMBY closes with VREF and the summing node apart. When XMBY opens again, VOUT
steps by -0.22, -0.15 and -0.29 mV at tt, slow and fast, the same to 0.01 mV as when it opens after the
power-up in the same runs.

| Error 200 us after the write | tt | slow | fast |
|---|---|---|---|
| before, code 16 to 0 | 6.69% | | |
| before, code 16 to 31 | 5.54% | | |
| after, code 16 to 0 | 0.021% | 0.009% | 0.013% |
| after, code 16 to 31 | 0.020% | 0.014% | 0.003% |

The planted fault that deletes XNQE leaves the detector driving nothing, and row trim_write fails on it.

The trim bench's operating points needed gmin stepping with the detector in place, because its nodes
started from 0 V, and the bench took 66 s at tt against 20 s before. The detector's rest state does not
depend on the code, so the hints now set edge low and each same high, and the bench takes 24 s.

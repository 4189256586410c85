Trim procedure
==============

Each part is trimmed once, at 27 C, by choosing the code on TRIM0 to TRIM4 that brings VOUT nearest
1.200 V. The code switches rppd branches of R1 in the bandgap core and with them the PTAT weight, which sets
both VOUT's level and its drift. Code 16 is the untrimmed default, VOUT rises with the code, and one step is
0.388 to 0.397% of VOUT. The tester measures VOUT at code 16, takes a code from the step table, measures that
code and its two neighbours, and keeps the nearest. The chip's fuse or register bank then holds the code as
static levels on the five pins.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Die temperature
     - 27 C within 3 C
   * - VDD
     - 3.3 V within 10 mV
   * - Load
     - none beyond the IP's own divider, VOUT measured by a high-impedance meter
   * - Load capacitor
     - the 1 nF cap_cmim on VOUT, as in the application

The step table and the budget's trimmed errors hold for a trim at 27 C. A trim 3 C away moves the error at
the ends of the range by about 1% of the part's constant errors, 0.006% of VOUT at one sigma. The supply
hardly matters, since VOUT moves by 0.1 mV between 2.7 and 3.6 V, but the trim and its checks run at one
supply so that the readings compare.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Tester
     - Use
   * - VDD
     - force 3.3 V
     - supply
   * - VSS
     - ground
     - ground, and the meter's low side through its own contact
   * - VOUT
     - measure
     - Kelvin contact to the meter, no current drawn
   * - TRIM0 to TRIM4
     - set through the fuse or register bank, or forced to 0 V or VDD
     - code, TRIM4 the MSB, high sets a bit

Procedure
---------

1. Apply 3.3 V with code 16 and wait 200 us. The start-up row allows 50 us, and the slowest start measured is
   26.4 us (slow, 2.7 V, schematic leaves with the extracted core, CI run of commit 094e936).
2. Measure VOUT at code 16. This is the untrimmed value V16.
3. Take the code c whose table ratio puts V16 times the ratio nearest 1.200 V. The table is RATIOS in
   ``cutrail/trim_table.py``, and ``nearest_code`` in the same file makes the choice.
4. For c, c - 1 and c + 1 in turn, leaving out a neighbour beyond 0 or 31, write the code with VDD held at
   3.3 V, wait 200 us and measure VOUT.
5. Keep the code whose VOUT lies nearest 1.200 V, write it to the fuses, and apply the checks below at that
   code 200 us or more after the fuses take over the pins.

The table predicts VOUT at its code within 0.19% over the 300 samples of the trim bench at tt, so the code
from step 3 is kept nearly every time. The neighbours cover what the table cannot know. Mismatch moves the
PTAT share of each part by up to a few percent, and the branches' own mismatch moves a step by up to 3.1% of
itself at one sigma, at the carry from code 15 to 16. The trim bench runs these steps on every sample (``cutrail/trim.py``).

Time
----

VREF reaches the error amplifier through a filter with a time constant of a third of a second at tt and
more than a second at slow, which keeps the bandgap's flicker noise out of VOUT. A switch bypasses the
filter while the bandgap starts, and an edge on any trim pin, in either direction, starts the same bypass
again. It ties VREF to the summing node at once and lets go 55 to 125 us after the write, so the procedure
writes each code at a steady supply and needs no power cycle.

The trim write bench shows the timing (``signoff sim signoff/ldo.toml trimwrite --corner X``, schematic
leaves with the extracted core). The errors below come from its runs in the CI run of commit 094e936, and
the bypass's release from their waveforms. It powers the regulator up at code 16, writes code 0 or code 31 through
1 kOhm on each pin 300 us later, and compares VOUT 200 us after the write with an operating point at the
new code. The row trim_write holds that error at 0.1% or less.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Write from code 16
     - tt
     - slow
     - fast
   * - to code 0, error 200 us after the write
     - 0.023%
     - 0.016%
     - 0.013%
   * - to code 31, error 200 us after the write
     - 0.021%
     - 0.012%
     - 0.002%
   * - bypass lets go after the write
     - 104 and 75 us
     - 124 and 91 us
     - 76 and 55 us

What remains of the error is the switch's own charge as it lets go, 0.15 to 0.3 mV of VOUT, the same
step as when it lets go after the power-up. The wait of 200 us covers the slowest release with room. Each code then takes 0.2 ms, and
the four readings 0.8 ms, so the meter's own integration time is the larger part of the trim. A code
written again with the same value makes no edge and needs no wait.

Tester accuracy
---------------

One step is 4.66 to 4.77 mV. The budget counts the quantisation as uniform over half of the mean step, 2.33 mV
either side of 1.200 V at 27 C, 0.113% at one sigma. The tester's error comes on top of that.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Meter figure
     - Needed
     - Why
   * - Resolution
     - 0.1 mV or finer
     - a fortieth of a step, so that the nearest of three codes is never chosen by a rounding of the reading
   * - Repeatability between readings
     - 0.1 mV
     - a wrong neighbour is kept only when two codes lie within this of 1.200 V either side
   * - Absolute accuracy, reference and contacts included
     - ±0.3 mV
     - it shifts every part by the same amount, and at ±0.025% of VOUT it stays an eighth of the half step
   * - Noise bandwidth
     - 1 kHz or less
     - VOUT carries 45.5 uV rms from 10 Hz to 100 kHz and 292 nV/√Hz at 1 kHz at no load (noise bench, tt, schematic leaves with the extracted core). Below 1 kHz that is 21 uV.

With these, VOUT after the trim lies within 2.7 mV of 1.200 V at 27 C, which is half the largest step of
2.39 mV and the meter's 0.3 mV.

Pass and fail
-------------

The tester fails a part on any of these checks, all at 27 C and 3.3 V without load.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Check
     - Passes when
   * - VOUT at code 16
     - 1.132 to 1.283 V, the band from which some code reaches 1.200 V within 2.7 mV
   * - Step from c - 1 to c and from c to c + 1
     - each 3.6 to 6.0 mV, rising with the code
   * - VOUT at the chosen code, after the fuses are written
     - 1.1973 to 1.2027 V
   * - Code read back from the fuses
     - the chosen code

The first check finds a part outside the trim's reach. The budget's untrimmed sigma is 1.21%, so at every
process corner such a part lies more than 4.4 sigma from the nominal untrimmed VOUT and most likely has a
defect. The step check
catches a switch that is stuck or a bit swapped in the fuse wiring, which the codes bench's planted fault
shows as a step far from 0.39%. The steps themselves lie between 0.388 and 0.397% of 1.200 V at every
process corner, and the check's band leaves more than six sigma of the branches' mismatch around that. The last two checks
close the trim.

# Reference filter bent the regulator's loop gain below 1 kHz

With the reference filter's corner moved below 1 Hz, the loop bench stopped at slow with "the loop
gain's phase is -92 deg at 100 Hz, so the feedback is not negative". As found, the same bench read
-89.8 deg there, so the check passed by only 0.2 deg.

## Cause

Above its corner VREF is held by XCRF alone, and the error amplifier's input gate couples the tail
node into it. The tail follows the adaptive bias, and so the pass gate, so this is a small feedback
path inside the regulator loop. At 100 Hz and no load VREF moved by 3.3% of the amplifier's
differential input, 90 deg out of phase with it, which turned the loop gain by 1.9 deg. An input pair
with four times the gate area, tried for its flicker noise, took the loop gain at 5 mA and fast to
-139 deg at 100 Hz.

The loop gain at 100 Hz is about 2000 at no load and 22000 at 5 mA. A check that the phase lies within
90 deg of zero cannot tell a dominant pole below 100 Hz, at -90 deg, from positive feedback past the
same pole, at +90 deg.

## Fix

The crossover measurement now compares the phase at the start of the sweep with the phase that Bode's
gain-phase relation expects there, 90 deg times the magnitude's slope in decades per decade, and
refuses the loop when the two differ by 90 deg or more. Positive feedback differs by 180 deg. XCRF
is 80 pF rather than 40 pF, which halves the coupling, and the input pair keeps its size. The loop
bench now reads -91.4 deg at 100 Hz against -90.0 deg from the slope at slow and no load, and
-92.4 deg against -90.1 deg at fast and 5 mA. The filter alone moved no margin by more than 0.3 deg.

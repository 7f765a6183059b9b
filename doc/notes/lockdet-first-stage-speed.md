# lockdet: the first stage was too slow for its window

**Failure.** With a tail of 8 fins (L = 1 um, from NB, about 2 uA) under the auto-zeroed first
stage, the comparator on a falling VSAM ramp (tt, 0.3 V down to 0 in 150 ps) never
flipped before the latch closed: it lagged the ramp by more than 80 ps, and the window
then lasted 190 ps.

**Cause.** At that current the output pole sits near 0.5 GHz by hand (about 0.2 MOhm on
1.5 fF). An input that first drives the stage hard one way (VSAM above the threshold as the
switch closes) leaves it to slew back on the tail's 2 uA.

**Fix.** The tail went to 32 fins (about four times the current), and the second RC of
the window to 30 kOhm, which makes the window 0.34 ns at tt, 0.23 ns at fast and 0.47 ns
at slow. Every seed's copy then decides inside its window at every corner.

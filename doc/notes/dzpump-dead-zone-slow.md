# dzpump: short dead zone over 100 ps at slow

**Failure.** With the first delay node (4 fF, a 1-fin fast leg) the short dead zone
(DZW low) was 70 ps (UP) and 80 ps (DN) of input width at tt and 110 ps at slow, over the
100 ps limit.

**Cause.** The fast leg, three devices in series (evaluate, leg, foot), discharged 4 fF
plus parasitics; its current falls by about a third at slow (SS, 0.665 V, 125 C).

**Fix.** Fast leg 2 fins, delay capacitor 3 fF. The slow leg (DZW high, NB mirror) went
from 6 to 4 fins so that the long dead zone stays near 1 ns with the smaller capacitor.
The short dead zone must also stay above the PFD's own minimum pulse (16 ps at fast) so
that the PFD's reset pulses never fire the pump in lock. Measured after the fix (input
width at vdd/2, UP): 42-52 ps tt, 72-82 ps slow, 26-36 ps fast; DN 1 to 4 ps longer.

# Loop bench: a slow settling tail from the control voltage's preset (fixed)

**Failure.** The first closed loops with breakpoints (48 cycles, first filter) settled
slowly. At fast the phase error went from 27.5 ps through zero in four cycles, undershot to
-14.2 ps at cycle 15 and came back to 1.6 ps only by cycle 31, which left 18 locked cycles
against the 32 needed. tt did the same (-12.7 ps at cycle 14, 22 locked cycles).

**Cause.** The preset came from the secant of the first two open-loop passes, and the
third pass, run at that preset, still read 7.7428 GHz at fast and 7.7391 GHz at tt. The
closed loop then locked 1.3 mV (fast) and 2.2 mV (tt) above the preset. The proportional
path removes the phase error within a few cycles, but the frequency error is only taken up
as C1 charges through R1, which drew the undershoot out over some 25 cycles.

**Fix.** The bench takes one more secant step from the third pass's frequency for the
preset (0.26 mV from the lock value at tt, 0.09 mV at fast), and runs 56 cycles. The loop
now settles in about seven cycles at every corner and keeps 50 or more locked cycles
(doc/notes/loop-fast-timestep.md has the runs).

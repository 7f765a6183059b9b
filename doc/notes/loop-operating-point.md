# Loop bench: the whole core's operating point failed on one pass (fixed)

**Failure.** At tt the third open-loop pass (VCTRL preset 0.3468 V) found no operating
point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient
operating point all failed ("Transient op failed, timestep too small ... initial
timepoint"), under both settings of the bench's ladder. The first two passes, at 0.3505 V
and 0.3409 V, had solved.

**Cause.** The core's operating point is found only by the homotopies, and their path is
fragile. Operating-point runs of that deck (tstop 2 ps) solved after changes that should not
matter: without the breakpoint source, with the sampler dummy's strap at 1, 20, 100 Ohm or
1 kOhm in place of 5 Ohm, or with the old dummy. The deck failed again at the second pass's
preset. Setting gmin, itl1 or gminsteps did not help.

**Fix.** Every pass after the first starts from the previous pass's solution: the bench
reads the initial transient solution from that pass's log and gives it to the next deck as
.nodeset lines (the .ic nets excluded). With them the failing deck solved at once, without
any homotopy. A pass whose operating point fails is also run again under the ladder's next
setting. The first pass has no such start and still depends on gmin stepping.

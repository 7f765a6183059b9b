# Sampler curve: fine points planned around the wrong crossing (open)

**Failure.** At the slow and fast corners, autssp/blocks.py stopped at its own check of
the 7.75 GHz sampler curve ("the crossing is not resolved after 3 passes"). The held value
was not monotonic within about 1 ps of its crossing of vdd/2, and the fine points, planned
from -2 ps to 8 ps around the undisturbed falling crossing of SMP, did not cover 2 ps on
both sides of the held value's own crossing with the spacing the check asks for.

**Cause.** The sampling edge kicks SMP and the ring (see blocks-sampler-kick.md), so the
held value crosses vdd/2 a few picoseconds away from the undisturbed crossing, and how far
depends on the corner. The correction passes only moved each edge by its landing miss, so
they sampled the same planned offsets again and never moved the fine points towards the
held value's crossing. Near that crossing the kick also makes the curve wiggle by a few
tens of millivolts, which moves the crossing by a fraction of a picosecond as points are
added.

**Fix, tried.** The first pass places coarse points (-6 ps to 10 ps at 7.75 GHz, stretched with
the period) and the wide ones. Every later pass finds the crossing of vdd/2 on all the
points so far and places fine points 0.5 ps apart over 2.5 ps on each side of it. The fine
passes share one list of offsets, so each edge is moved by the miss of the same edge in the
pass before, as the old passes did. A first attempt fitted a straight line to the coarse
pass's misses over the edge index and moved the fine edges by it: the ring follows the
sampling edges through the kick, so the fine edges landed further off with every pass
(slow corner, model bench on the schematic netlist). A curve that is still not resolved
after the coarse pass and three fine ones stops the measurement, as before.

**Status.** Open. The fix above resolved both sampler curves at slow in one model-bench run
(schematic, 13.2 CPU-minutes), but that run then stopped in the linearised loop, which read
a negative K_pd at N = 28 from the curve's wiggle, and the change was not run at tt. It is
not in autssp/blocks.py, which still plans its fine points around the undisturbed crossing
and stops at slow and fast.

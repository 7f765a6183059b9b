# Sampler curve: fine points planned around the wrong crossing (fixed)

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

**Fix.** The coarse pass places five points from -6 ps to 10 ps at 7.75 GHz (stretched with
the period) and two wide ones. Every later pass finds the crossing of the lock level, the
held value at which one pump pulse cancels a period of leakage, on all the points so far,
and places seven fine points 0.35 ps apart (stretched) around it. The passes have the same
number of edges at the same reference times, so each edge is moved by the miss of the same
edge in the pass before. A first attempt fitted a straight line to the coarse pass's misses
over the edge index and moved the fine edges by it: the ring follows the sampling edges
through the kick, so the fine edges landed further off with every pass (slow corner, model
bench on the schematic netlist). The crossing is read on the points made monotone by
pooling (doc/model.md), so the wiggle gives one crossing and a slope fit that cannot turn
positive. A curve is resolved once four measured points lie within 1 ps (stretched) of the
crossing, on both sides of it, and it must be within four fine passes.

**Status.** Fixed. In the model bench on the schematic netlist both curves were resolved
after one fine pass at tt, slow and fast, and K_pd was positive at every ratio.

# osc bench: "timestep too small" at xvco.n2, and singular matrices at xvco.bbK

**Failure.** The osc bench's transients stop with "Timestep too small ... trouble with node
xvco.n2", the step collapsing to about 3e-24 s. It happened at code 63, VCTRL 0.2 V (tt)
with a largest step of 8 ps, then under the whole-cell netlist at other points (code 0 with
2.5 ps steps, code 10 at 0.5 V with 1.75 ps, code 12 at 0.35 V 0.4 ns into the run), each
point stopping under one integration setting and running under another. No single setting
ran every point. In the loop-bench runs at fast the band pick's oscillator runs
stopped the same way, some 35 ps after the start. Separately, the operating point logged
"singular matrix: check node xvco.bb0" (or "nodes xvco.bb0 and vb0#branch", xvco.bb4) during
gmin stepping at the fast and slow corners.

**Cause of the stops.** A step collapsing to 1e-24 s with this kit is a NaN and not a stiff
node. One Newton iterate of the kit's BSIM-CMG turns NaN when a whole switching edge falls
inside one time step, and ngspice evaluates at that iterate again after it rejects the step,
so every retry is NaN. The node in the message is only the first node of ngspice's list that
no source holds, so xvco.n2 says nothing about where the edge is. The earlier reading (n2's
on device crossing Vds = 0 while the shared footer rail VN moves) was drawn from that name
and is withdrawn, as is the per-stage footer proposed to cure it. Which edge of the osc deck
does it was not measured. The loop bench met the same failure at the reference buffer's
edges (doc/notes/loop-fast-timestep.md), where breakpoints around the measured edges cured
it.

**Cause of the singular matrices.** The sampler (the SMP load in the osc deck) had its
dummy's drain and source on one net. Operating points of two of those runs (fast, code 0
and code 8 at 0.35 V, tstop 2 ps) logged the xvco.bb0 warning with the old sampler and none
with the strapped dummy of doc/notes/loop-sampler-dummy-singular.md. As with the time step,
the node named was not the place. With the strapped dummy the slow corner still logs one:
code 63 at 0.2 V gave "singular matrix: check nodes xvco.bb1 and vb1#branch" during gmin
stepping under all three settings, which stopped the loop bench's band pick at slow. That
one is the homotopy's path and not a device. Removing the sampler, the divider cell, the
output buffer and its load, or rshunt (any one of them) cleared it, and so did
`gminsteps=0`, which sends ngspice straight to source stepping. With that option in
benches/osc.sp (a run copy, not this tree) every oscillator run of the loop bench's slow
pick solved without a singular matrix. Singular matrices that come with a NaN stop inside a
transient are refused with the stop itself.

**Operating point.** The osc bench no longer solves one (doc/notes/osc-operating-point.md).
Every run starts from 0 V with the inverted band bits at their static levels, so the gmin
and source steps that met the singular matrices above are not run.

**Fix in use.** The osc bench runs the trapezoidal rule at a 54th of the period expected
and at most 5 ps (doc/notes/osc-bench-cost.md). In hand runs at tt, band 63 at
0.20 V stopped at a 9 ps step under both trap and gear and ran at 5 ps. The divider cell's
outputs carry their 1 fF of route, which cured the stops of the block runs at fast
(doc/notes/blocks-osc-fast-singular.md). A run that stops is repeated with half the step,
then under gear with half the step, and a point that stops under all three fails the bench.
autssp/sim.py refuses every log with a singular matrix. Breakpoints at the ring's own edges
were not tried here.

# Block runs: operating points that the runner now refuses (fixed)

**Failure.** Once autssp/sim.py refused every log with a singular matrix, two kinds of
block run failed at tt. The oscillator runs (ring with its loads, one band each) logged
"singular matrix: check node xvco.bb1" at code 1. The sampler runs (ring, reference buffer,
sampler, pump, bias, divider) stopped in the operating point itself with "timestep too
small" at codes 31, 47 and 63, and solved at codes 0, 1, 15 and 20. A .ic on all three ring
nodes, noopiter, more gmin steps and node sets on the ring's buffers did not help at 31 or 63.

**Cause.** Not found. The ring with its bank switched in has no operating point that
ngspice reaches from its defaults, and the kick on n1 does not settle it.

**Fix.** The oscillator runs start with `uic` from all nodes at 0 V and the kick on n1,
as the osc bench first did; the ring starts on its own and the first three cycles are not
read. The sampler runs solve one operating point at band code 0, which holds for every
other code except the band bits and the bank's switches, and start every pass from it with
`uic`. The bias and the pump then begin at their running levels, which a start from 0 V
would reach only after the bias's start-up.

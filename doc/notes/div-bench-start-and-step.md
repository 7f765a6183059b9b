# div bench: no operating point, and "timestep too small" at low input frequency

**Failure 1.** The first hand deck of the chain stopped before the transient: dynamic
gmin stepping, true gmin stepping and source stepping all failed ("trouble with node
xb1.n_m0_d", every node NaN). A TSPC chain has nodes that are held by charge alone, and
with the input pulse at 0 V the operating point has no unique answer.
**Fix.** Every run starts with `uic` from 0 V on every node. The chain settles on its own:
from that start the first right DIV period began 12 input cycles in (tt, 10 GHz, N = 31);
the bench reads DIV only after 32 input cycles.

**Failure 2.** A run at 1.5 GHz in (slow corner, a hand check of leakage at low frequency)
with the largest step at a 30th of the input period (22 ps) stopped with "Timestep too
small ... trouble with node xb1.n_m0_d" (the kit's INVx1 driving the chain).
**Fix.** The largest step is a 30th of the input period and never above 3 ps (5 ps also
ran; 22 ps did not). At the bench's frequencies (0.9 to 1.5 times the oscillator's
highest) the cap rarely applies.

**Check of the step.** At the slow corner the chain's limit (N = 31) came out the same with
25 and with 80 steps an input cycle: right at 22.5 GHz, wrong at 23 GHz.

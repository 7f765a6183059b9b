# behav: the cycle count read 30 when the phase error crossed zero

**Symptom.** check.py first reported wrong counts (not 31) in two reference cycles of the
behavioural closed loop, both where the phase error changed sign (+0.10 ps then -0.91 ps,
and again near 0 ps at 170 ns), and the locked window stopped at 31 cycles.

**Cause.** The count was the number of SMP rising crossings between two sampling edges. An
edge just after a crossing followed by an edge just before one leaves out both crossings
and counts N - 1; the reverse counts N + 1. In lock the phase error sits near zero, so
this would strike exactly in the window that matters.

**Fix.** Each sampling edge is paired with its nearest SMP crossing, and the count is the
difference of those crossings' indices from one edge to the next. With that the same run
reads 31 in every cycle and the locked window holds 45 cycles. A test with edges
alternating 0.2 ps either side of the crossings covers it (benches/behav/test_check.py).

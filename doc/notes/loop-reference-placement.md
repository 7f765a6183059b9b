# Loop bench: the first phase error landed 11-17 ps beyond its 20 ps (fixed)

**Failure.** The loop bench places the reference so that its first sampling edge falls
20 ps after a falling crossing of the oscillator, and the model comparison needs that
step. The closed loop's first phase error read 37.0 ps at tt and 31.7 ps at fast (pe_first_ps
in the runs of doc/notes/loop-fast-timestep.md and doc/notes/loop-step-halving.md), so the
step that the loop answered was 31-37 ps and not the 20 ps intended.

**Cause.** The bench took the crossing from the third open-loop pass near 10 ns and moved the
reference edge back by whole reference periods to 4-8 ns. The oscillator in that pass ran
at f_open (7.7391 GHz at tt), not at 31 times the reference, so one period back is
30.956 cycles and not 31, which moved the crossing by 5.6 ps. The closed loop's preset then
runs the ring at 7.75 GHz instead of f_open from power-up, which moved it by another 8 ps
over the 6 ns before the first edge.

**Fix.** The bench now looks for the crossing within half a period of the pass's own first
reference edge (6 ns), so no whole periods are shifted. It scales that pass's crossing and
divider edge times by f_open / 7.75 GHz, because the closed loop's ring runs at 7.75 GHz from
the same start. A two-cycle closed loop from that placement at tt (hand run on the third
pass of the earlier tt run, preset 0.349235 V) read a first phase error of 20.22 ps. The
bench now prints step_ps, the first error less the locked mean, next to step_error_pct.

# Logic: the held-DIV cases passed under the planted FLLCLR-mask slip (fixed)

**Failure.** Before the reset synchroniser, the held-DIV cases of the logic bench also
passed with the planted FLLCLR-mask slip (tests/faults/logic-fllclr-mask.patch) applied, so
the bench could not tell the slip from the clean logic.

**Cause.** The cases check only that LOL sets, not which rule set it. A trace of the late
case under the slip showed the count rule setting LOL 62 cycles in, at the end of its
64-cycle window. A hand trace of div_late_1100ps on the clean RTL of commit d4de486 showed
where that came from: where the held offset begins, one count read two DIV edges.

**Fix.** The case fll_reads_alone_set_lol holds VSOK high and allows 16 cycles, which two
valid reads of 1 need at most, so that only the FLLACT rule can pass it. signoff plants the
slip through `bench_logic --require fll_reads_alone_set_lol`. On commit f2e8528 the slip
made that case miss, together with div_late_dead_zone_100ps and both early cases, and the
command exited with `required cases missed`.

# flow: the stock flow costs 20 to 24 CPU-minutes, most of it in the router

**Symptom.** The flow bench (flow/, about 3100 cells with tap and tie cells) took 23.2 to
24.2 CPU-minutes (user + sys of make and its children) and 15.5 to 17 minutes of wall time
on two cores in its first runs, on a machine shared with other jobs, and 20.1 CPU-minutes
and 12.7 minutes in the final run on commit 70f3b58. That is about a seventh of CI's
budget.

**Cause.** The stages on a run of flow/run.sh (commit d5b48de, CPU seconds):

| stage | CPU s | what costs |
|---|---|---|
| synthesis | 25 | |
| floorplan, tap cells, grid | 47 | reading both corners' Liberty, about 10 s a stage |
| placement | 87 | |
| clock tree and its repair | 48 | |
| global route | 200 | pin access, 150 s |
| detailed route | 943 | pin access 160 s, iterations 0 and 1 about 320 s each |
| fill and final report | 72 | extraction, reports, images |

Detailed routing is two thirds of the run. Its first two iterations each route every net
again, and did not get cheaper with fewer nets: 469 hold buffers (run 1) against 153
(run 3) left iteration 0 at 5.2 and 5.4 CPU-minutes.

**What was done.** The GDS merge is left out (no figure reads it), placement is neither
timing- nor routability-driven (GPL_TIMING_DRIVEN = 0, GPL_ROUTABILITY_DRIVEN = 0, which
saved about 15 s), and the hold buffers went from 469 to 153 (flow-hold-buffers.md). ABC's
area script was tried and mapped the logic into more cells (2285 against 2193), so the
speed script stays. The router's cost is left as it is: the stock flow has no setting
that skips its full iterations, and a smaller block would need changes to the RTL.

# dcc bench: cost and time step

**Failure.** A corrector bench of two sources and 16 seeds at a corner, each run from the
neutral trim until the corrector settles, cannot be afforded. One nanosecond of the deck
(outbuf, dcc and the extracted kit load cells) costs 0.65 CPU-seconds at a 4 ps cap and
1.1 at 2 ps (tt), and the first cut settled in about 300 ns. A 4 ps cap, which first kept
the bench at 4.4 CPU-minutes a corner, read the fast corner's 45% source 0.18 points low
against 2 ps.

**Cause.** The corrector's loop speed (doc/notes/dcc-loop-speed.md), and at 4 ps the
trapezoidal rule on CLK_OUT's fast edges (8-9 ps 10-90% at fast): the sensor then servoes
a mean that the crossing duty does not share.

**Fix.** The bench (autssp/bench_dcc.py) runs, for each source:

| run | DCCEN | start | length |
|---|---|---|---|
| drawn cells, off | low | operating point | 12 cycles, read over the last 8 |
| drawn cells, on | high | neutral trim, sensor at the off duty | 10 ns |
| each seed, off | low | operating point | 12 cycles |
| each seed, on | high | the drawn cells' state at the last whole period, VTN and VTP moved by the seed's off duty at the drawn cells' trim gain | 8 ns |

A run is read over the 8 whole cycles before its end. Its drift, the duty less the duty
2 ns earlier, must stay within 0.05 points, or the run is repeated twice as long, once.
The largest drift on commit ddbabbc was 0.022 points (slow) and 0.018 (fast), and no run
was repeated. Three runs go at once. The mismatch seeds run at slow and fast only, where
the row binds; tt runs the drawn cells.

Every run is stepped at 2 ps at most. The table gives the duty (%) at 4, 2 and 1 ps for the
drawn cells and for the two seeds nearest a limit at each corner, on the same cells. The
4 ps values at slow and the 45% ones at fast come from the bench as it stood on commit
78de654 (4 ps cap, seeds from the drawn cells' mean state, 9 ns). The 2 and 1 ps ones come
from a hand run of the bench's own run_point at those caps on the cells of that run.

| corner | source | seed | 4 ps | 2 ps | 1 ps |
|---|---|---|---|---|---|
| slow | 45 | drawn | 50.220 | 50.254 | 50.271 |
| slow | 55 | drawn | 50.621 | 50.689 | 50.703 |
| slow | 45 | 12 | 50.960 | 51.025 | 51.041 |
| slow | 45 | 4 | 50.857 | 50.906 | 50.915 |
| slow | 55 | 12 | 51.485 | 51.563 | 51.570 |
| slow | 55 | 4 | 51.299 | 51.325 | 51.344 |
| fast | 45 | drawn | 49.380 | 49.564 | 49.593 |
| fast | 55 | drawn | 49.796 | 49.798 | 49.850 |
| fast | 45 | 9 | 49.040 | 49.214 | 49.232 |
| fast | 45 | 5 | 49.097 | 49.273 | 49.296 |
| fast | 55 | 9 | | 49.438 | 49.477 |
| fast | 55 | 5 | | 49.545 | 49.561 |

From 2 to 1 ps the duty moves by 0.052 points at most, within the figure's tolerance of
0.1, and it moves up at every point, so the bench reads up to 0.05 points low. The bench
on commit ddbabbc reads the drawn cells at 50.254 and 50.688% (slow) and 49.564 and
49.798% (fast), as the 2 ps column does.

A seed's start cuts into one cycle: the operating point has CLK_OUT low, while at slow
CLK_OUT is still falling at the phase of the start (0.51 V with the 55% source). That first
short high time kicks the duty by 0.2 to 0.3 points, and setting the integrator's inner
nodes as well did not remove it. At 6 ns 13 of the 32 seeds at slow still moved by more
than 0.05 points, so seeds are read after 8 ns.

| corner | CPU-minutes, commit ddbabbc | CPU-minutes, commit b8eb8bd |
|---|---|---|
| slow | 4.0 | 5.6 |
| fast | 4.1 | 6.5 |
| tt (drawn cells alone) | 0.4 | 0.4 |

Both are signoff sim runs with the same figures to every printed digit. The second ran
while other jobs loaded the machine, which stretches the same runs' CPU time.

doc/plots/duty.png shows every seed's duty with DCCEN low and settled, from the slow and
fast runs on b8eb8bd:

    python3 doc/plots/duty.py doc/plots/duty.png build/dcc-slow build/dcc-fast

# FLL block run: repaired five times at every corner (fixed)

**Failure.** The fll run of autssp/blocks.py stopped with "timestep too small" four or five
times under its first setting and once under its second before it finished (tt: seven runs,
81 s of CPU for one 26 ns transient). With an 8 ps step cap it then ran first time at tt,
but at fast it still stopped five times under the first charge tolerance before the second
finished (107 s of CPU, a third of it wasted).

**Cause.** The run had no step cap (20 ps), and breakpoints only within 70 ps of each
reference and divider edge. The reference buffer's pulse-width delay line switches about
tau_p after each reference edge, outside those windows, and its squaring inverter went from
0 V to 0.24 V in one 20 ps step (node xref.d4, 3.33 ns), where the kit's model returns a NaN
iterate. At fast the stops under the 8 ps cap came 80 to 260 ps after a reference edge and
100 ps after a divider edge, at a new delay after each repair, so the repairs never caught
up.

**Fix.** The fll run takes the pump runs' 8 ps step cap and starts at their second setting,
a charge tolerance of 1e-16, which shortens the steps at every edge by itself. The
breakpoints after the edges are then not needed. Run alone, it took 11, 17 and 25 s of CPU
at tt, slow and fast (fast with two repairs), where the breakpoints and the first setting
had taken 31, 33 and 107 s. The figures at the three corners:

| figure | tt | tt, step cap halved | slow | fast | fast, step cap halved |
|---|---|---|---|---|---|
| pfd_min | 23.4 ps | 23.1 ps | 34.0 ps | 16.4 ps | 16.4 ps |
| dz_narrow | 51.4 ps | 52.2 ps | 81.2 ps | 32.9 ps | 33.3 ps |
| fllact_delay | 42.7 ps | 41.7 ps | 61.1 ps | 30.2 ps | 29.1 ps |

With the breakpoints and the first setting, tt read 23.6, 52.5 and 42.7 ps, and 23.1, 52.3
and 41.6 ps with the step cap and the breakpoint spacing halved. The pump currents moved by
less than 0.3% in every case.

# osc bench: "timestep too small" at the slowest band; singular-matrix warnings

Failure 1: at code 63, VCTRL 0.2 V (tt) a transient with a largest step of a 50th of the
period (8 ps) stopped with "Timestep too small ... trouble with node xvco.n2".
Fix: the largest step is a 50th of the period and never over 2.5 ps.

Failure 2: the operating point after each `alter` of the band bits went through gmin
stepping and printed "singular matrix: check nodes xvco.bb1 and vb1#branch"; sim.run
rightly refuses such a log.
Fix: each run starts with `uic` from the .ic kick on n1 (no operating point); the ring
starts on its own and the period is measured from the third rising edge of SMP on.

Failure 3: with the real cells (signoff, tt) trap stopped again with "Timestep too small
... trouble with node xvco.n2", at code 0 (2.5 ps steps) and at code 10, VCTRL 0.5 V
(1.75 ps steps), though the same points passed when run alone; decoupling capacitors on the
rails VP and VN did not help, and `rshunt=1e10` alone cleared the first point but not the
second.
Tried, none a cure: `trtol=1` (with rshunt) ran the whole tt session to point 61 of 136,
then stopped the same way (code 28, VCTRL 0.5 V, node xvco.n2); `xmu=0.45` reached point 73; adding
`gmin=1e-10` reached 61. At the stop, n2 sits low (~30 mV) while the shared footer rail VN
rises through it (other stages' pull-down current): the on NMOS of that stage crosses
Vds = 0. Likely cause: the shared rails VP/VN bounce through the held node's on device.
OPEN. Next step: per-stage footers/headers (each held node then sees its own quiet tail),
then re-tune the bank; or split the sweep so one stop does not void the rest.

Failure 4 (and the fix in use): in the whole core, started from an operating point, trap
with `trtol=1` stopped at code 12, VCTRL 0.35 V, 0.4 ns into the run (node xvco.n2); trap
with the default trtol, gear, and `chgtol=1e-16` each ran that point, but each of them
stopped some other point, always at xvco.n2 early in the ring's first cycles. No single
setting ran every point. Fix: each oscillator point is its own ngspice run (several at once,
one thread each), started from an operating point with the .ic kick rather than `uic`, and
a run that the model stops is repeated under the next setting of a fixed list (gear 2.5 ps,
gear 1.25 ps with chgtol 1e-16, trap 1 ps); a point that stops under all three fails the
bench. The loop bench repeats a pass the same way (trap, then gear, then gear at half the
step). The cause in the model (the held node's device crossing Vds = 0 while the shared
footer rail moves) stays OPEN: per-stage footers would remove it from the circuit side.
Measured: osc bench at slow, 4 min 58 s on 8 cores (136 points), rows met.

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
... trouble with node xvco.n2" at code 0 and code 10, VCTRL 0.5 V, 2.5 ps steps; 2 ps and
1 ps passed, decoupling capacitors on the rails VP and VN did not help.
Fix: `.options rshunt=1e10` in the bench deck (10 GOhm to ground on every node, 70 pA at
vdd) gives the bank's floating capacitor plates a DC path; the failing point then ran at
2.5 ps steps with its period within 0.1% of the 1 ps run. A 1 ps step cap instead would
have made the 128-point sweep several times slower.

# behav: mmd_behav counted once, then went unknown

**Symptom.** In the first closed-loop run DIV rose twice in 300 ns. A bench of
`mmd_behav` alone showed the counter bits Q0..Q3 turning unknown (U) at the first
terminal count (Q = 30) and staying there.

**Cause.** The bridge put the divide-ratio bits on digital nets named `p0..p3`, while the
ports are `P0..P3`. ngspice folds case, so each digital net was the analog port itself:
`x1.p0 is not an event node`. The load gates NAND(TC, Pi) read nothing valid and the
first load wrote unknowns into the flip-flops.

**Fix.** The digital nets are `dp0..dp3`. A bench of the divider alone at
P = 0000, 1111, 0101 and 1010 now gives DIV periods of 16, 31, 21 and 26 input cycles
(within the 1 ps of time step that an adc_bridge adds).

**Rule kept.** Inside a fixture, a digital net never shares a name with a port, whatever
the case.

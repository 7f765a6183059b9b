# Loop bench: the fast corner's transient stops at the reference's edges (OPEN)

**Failure.** At the fast corner (ff, 0.735 V, -40 C) the loop bench's passes stop with
"Timestep too small ... trouble with node ref_in" at the reference's rising edges. The
open-loop passes (16 ns) run once the charge tolerance of the truncation-error control is
1e-16 C (default 1e-14): scratch runs passed with trap or gear at 1e-16 (and 3e-16) and
stopped at 1e-15 (node vdd) and at the default (node ref_in). The 300 ns closed loop stops
under every setting of the bench's ladder: trap at 4.8 ns, trap at 1e-16 at 27 ns (node
ref_in both times), and gear at 1e-16 ended right after its initial solution without an
error line in one scratch run (ngspice exits 0 without reaching the end), which the bench
refuses, while in a CI rehearsal it ran on past the bench's 50-minute budget.

**Cause.** Not found. The same deck runs at tt and slow; the trouble sits at the input of
the reference buffer (REF_IN behind the stated 1 kOhm and 5 fF, 30 ps edges) when cold. A
chgtol of 1e-16 also costs about 1.55 times the time points (6300 against 4064 for a 16 ns
open-loop pass), so even a run that went through would take near an hour.

**Status.** lock_every_corner stands in signoff/pending for the fast corner. Next: look at
the reference buffer's first stage at fast (its input device's gate charge at -40 C), and a
ladder step with a smaller step cap only around the reference's edges (a breakpoint list).

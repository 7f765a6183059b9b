# det bench: CPU time over its budget at fast

**Failure.** The bench must stay within 1 CPU-minute a corner. Its first full version took
1.5 minutes for the lockdet offsets alone, and at the end it takes 1.00 minute at tt, 0.90
at slow and 1.80 at fast (signoff sim, one core).

**Cause.** Three things. The kit's latch (DHLx1, extracted with its parasitics) made each
lockdet copy several times dearer than its 47 transistors; 18 copies in one transient cost
92 s at tt. The operating point of 17 vwin copies on one VCTRL needs gmin stepping, and at
fast every point of the sweep is slow (about 0.5 s). And the held deck needs 1 ps steps
over each sampling edge.

**Fix.** lockdet and vwin latch with their own twelve transistors instead of DHLx1, the
seeds' copies drive an ideal capacitor of one kit input instead of a kit inverter, the
lockdet offset run is a single window of 1.2 ns, and vwin's seeds share one DC sweep
across both taps with the latches held shut (REFD low). Fast stays over budget: the vwin
sweep (about 38 s) and the held deck (about 19 s) set it. Tried and dropped: one deck for
each seed (40 s at fast), a servo that parks every copy at its trip point (no operating
point), a transient ramp from a supply ramp (66 s), and nodesets from the drawn copy
(107 s).

**Open.** With the bias cell as changed in this landing, the drawn vwin alone needs
a 1e8 Ohm shunt at fast to find its operating point, and the seeds' deck finds none under
either shunt: gmin and source stepping fail, and ngspice's transient operating point ran
for minutes until it was stopped (10 CPU-minutes in all). The bench fails at fast with
that bias. It passed at fast with the earlier bias (1.80 CPU-minutes).

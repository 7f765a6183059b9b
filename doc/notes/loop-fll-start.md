# Loop bench: the FLL pulled the preset away before the first reference edge (fixed)

**Failure.** First closed-loop run at tt (loop bench, 300 ns, FLL enabled from t = 0): the
control voltage, preset at 0.342 V, stood at 0.288 V at the first sampling edge (4.85 ns)
and settled near 0.339 V. The oscillator then ran 0.45% slow, slipped one output cycle
every seven reference cycles (30 counted instead of 31), and the sampler loop never locked:
a sampling phase detector averages to nothing over a slip and can't pull in a frequency
error, and the FLL's 1 ns dead zone let the error stand for the whole run.

**Cause.** Before the reference's first edge the PFD saw divider edges alone and held DN
high for about 4 ns; the dead-zone pump (about 70 uA) discharged C2 (2.5 pF, with C1 behind
R1's 65 ns) by about 110 mV, and C1 kept about 5 mV of it.

**Fix.** The bench enables the FLL 0.5 ns after the first reference edge, as the logic
(clocked by REFD) would, and clears FLLACT once a cycle at the reference's falling edge, as
the logic does after reading it (without that the latch's power-up state read as FLL
activity in every cycle). The lock value now comes from two open-loop passes of the whole
core (the oscillator bench's local gain for the first step, then the secant), read on
CLK_OUT: the sampled node SMP carries the sampler's kick at each sampling edge and gave
extra crossings (open-loop frequency read 1% high at slow).

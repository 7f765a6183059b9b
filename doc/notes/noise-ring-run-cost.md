# Noise estimate: the kicked ring run over the model bench's budget (fixed)

**Failure.** The kicked ring run took 100 s of CPU at tt (trap at 200 steps a cycle,
40 kicks three cycles apart, 127 cycles in all), and the whole estimate 108 s, against
the 90 s that the model bench may add at each corner.

**Cause.** Each kick had two clean cycles after the cycle in which it settles, and the run
is a step a cycle two hundred times over, so its cost follows the number of cycles.

**Fix.** The kicks are two cycles and a twenty-fourth apart, so each kick keeps one clean
cycle (six crossings over the three nodes). The run is 88 cycles and the estimate took
67 s of CPU at tt. The fit residual of the crossings went from 5.5 to 6.5 fs, and the
free-running ring at 1 and 10 MHz moved by 0.1 dB or less (autssp.noise at tt from the
same model bench's parameters, both runs).

# Sampler curve: the divider chain in one pass cost a pass at the lock band (fixed)

**Failure.** At tt the 7.75 GHz sampler curve (band 13) needed the coarse pass and two fine
passes, while the 4 GHz curve (band 42) needed one fine pass. The first fine pass of band
13 landed 3.3 ps early on every edge, from the first edge on, so none of its points
fell within 1 ps of the lock crossing (autssp.blocks.measure over bands 12-14, tt).

**Cause.** The coarse pass of the lock curve carried the whole divider chain, which gave
d_div, while the pilot and the fine passes carried its first cell alone. With the later
cells on F1, the ring ran at a slightly different frequency, and by the first sampling
edge, 1 ns into the run, its phase stood about 3 ps away from the pilot's. Each fine pass
moves an edge by the miss of the same edge in the pass before, which assumes that both
passes see the same ring. The misses of the coarse pass therefore carried the chain's
phase into the first fine pass.

**Fix.** Every sampler pass carries the divider's first cell alone, and d_div comes from
its own run (`blocks.divider_run`): the ring at the lock band and lock VCTRL, with SMP
loaded as in the oscillator runs and the whole chain at N = 31 loaded by the PFD, from
0 V, tracing the DIV edges after the first 0.5 ns. In the same call the first fine pass
then landed within 1.2 ps of its plan, and band 13 was resolved after one fine pass (82 s
of CPU instead of 136 s with the pilot). The new run reads d_div 160.3 ps at tt, where the
coarse pass read 162.8 ps, and 159.8 ps with the step cap halved.

# Sampler curve: the slope at the lock crossing moves by a fifth between runs (open)

**Failure.** K_sam, and with it the bandwidth of the linearised loop, is not settled by the
block runs. The same 7.75 GHz curve (tt, band 13, lock level 0.369 V, sampler_curve run
alone or within autssp.blocks.measure over bands 12-14) gave these crossings of the lock
level and slopes of the straight line fitted within 1 ps of it:

| run | passes x edges | points within 1 ps | crossing | slope |
|---|---|---|---|---|
| chain in the coarse pass (before) | 3 x 9 | 8 | 2.26 ps | 127 mV/ps |
| the same, full table | 3 x 9 | 9 | 2.30 ps | 129 mV/ps |
| first cell alone | 2 x 9 | 7 | 2.45 ps | 140 mV/ps |
| first cell alone, seven edges a pass | 2 x 7 | 5 | 2.93 ps | 151 mV/ps |
| the same, run again | 2 x 7 | 5 | 2.94 ps | 150 mV/ps |
| breakpoint spacing halved | 2 x 7 | 5 | 2.87 ps | 150 mV/ps |
| step cap halved (2 ps) | 2 x 7 | 5 | 2.84 ps | 119 mV/ps |
| step cap and spacing halved | 3 x 9 | 10 | 2.63 ps | 101 mV/ps |

The crossing stays within 0.7 ps and a repeated run lands within 0.1 ps of the first, but
the slope spans 101 to 151 mV/ps. The breakpoint spacing at the sampling edges and the
prior crossings does not move it. The step cap between them does, through the points it
yields.

**Cause.** The fit rests on five to ten points. Each point's offset is read against the
crossing extrapolated from the three before it, which scatters by about 0.5 ps (the ring's
phase between samples), and the pooling that makes the curve monotone turns points out of
order into flat runs. Which points fall within the span, and how they pool, sets the slope.
A 2 ps cap moves the ring's phase between samples, so the edges land elsewhere and another
set of points is fitted.

**Fix.** Open. The slope wants more points near the crossing (a fine pass more, about 35 s
of CPU at tt) or a fit that uses the whole curve, and the halving check repeated on it.
Until then a bandwidth from the model bench carries this spread of K_sam.

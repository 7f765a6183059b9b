# Sampler curve: the sampling edge moves the crossing it is measured against (fixed)

**Failure.** The first sampler runs of autssp/blocks.py read the offset of each sampling
edge against the nearest falling crossing of SMP in the same run. Offsets planned 0.5 ps
apart came out 0.13 ps apart near the crossing, and the held value fell from 0.80 V to
0.40 V within 1.9 ps, twice as steep as the same points against the ring's timing. A
correction pass that moved each edge by its miss did not converge (three passes, tt, band
20).

**Cause.** The sampling edge kicks SMP, the node it samples: charge from CKS and CKSB
through the 96-fin switch pulls SMP's crossing towards the sampling instant, so the
measured offset shrinks as the edge nears the crossing. The kick also shifts the ring's
own phase by about 0.5 ps at each sample, so offsets planned from the pilot run drift from
sample to sample.

**Fix.** The offset is now taken against the crossing extrapolated from the three crossings
of SMP before the sampled one, which no sampling edge has touched. That is the phase the
loop corrects: moving the reference edge does not move the ring. The sampling edges are
planned from a pilot run, and a second pass moves each edge by the miss of the first, which
now converges. The loop bench's phase error is read against the kicked crossing, so its
static phase error is not the same quantity as the model's.

# det bench: lockdet's threshold probe fails at slow and fast with the wire loads doubled (open)

**Failure.** With every wire load doubled (`signoff sim
signoff/wireload.toml det --corner CORNER`, commit fc7a108, schematic) the det bench stops
at slow_2x and fast_2x before it prints any figure, so none of its seven rows is measured
there. At tt_2x every row is met. At fast_2x the wide probe fails with "lockdet probe,
copies ['d']: no decision within 0.000-0.300 V", and at slow_2x the narrow run with the
seeds' copies fails with "lockdet offsets, copies ['2', '5', '12']: no decision within
0.043-0.163 V". The model bench takes lockdet's threshold from the same probe in its block
runs, and at fast_2x it stops there too, so none of the model's rows is measured at
fast_2x.

**Cause.** The loads that move it are lockdet's own, on the five nets of its comparator
(G, S1, O1, O2 and O3). We ran the det bench at fast_2x and slow_2x in copies of the tree
outside the repository, with some of lockdet's wire loads written at 1x and every other
net at 2x:

| lockdet's wire loads at 1x | fast_2x | slow_2x |
|---|---|---|
| none (the study's run) | probe fails | offsets run fails |
| all 27 nets of lockdet | every row met, lockdet_offset 4.10 mV | every row met, lockdet_offset 4.88 mV |
| G, S1, O1, O2, O3 alone | every row met, lockdet_offset 3.74 mV | not run |

The comparator's gain stages are single fins, so those nets are loaded mostly by their
0.15 fF wire loads, and doubling the loads slows its decision. The probe reads the drawn cell
on a VSAM ramp that rises through its compare window and on one that falls, and takes the
mean of the two reads as the threshold. The falling copy decides only as the window closes,
after VSAM has reached the bottom of its ramp, at every corner that we read
(build/wireload/det/CORNER/spec/det/CORNER/probe.dat). At fast_2x with the five nets at 1x
it decides 12 ps before the latch closes, and at 2x it decides 0.6 ps after, so the bench
finds no decision in the window. At slow the rising read moves from 0.175 V to 0.206 V, the
narrow ramp is centred on the mean of the two reads, and three seeds' rising reads fall
beyond its top.

**Open.** Both failures are failures of the bench's reading: the held run, which measures
the threshold with the sampler holding a level as in the loop, is not reached at slow_2x
and fast_2x, so whether lockdet still judges a held VSAM right there is not known. Two ways out were not
run. The bench could read the falling direction within a window that ends before the latch
closes, or it could centre the narrow ramp on the rising read less the lag measured at the
same corner (autssp/bench_det.py). The comparator's second and third stages
(Na2_p/Na2_n, Na3_p/Na3_n in spice/lockdet.sp) could take 2 fins each so that they drive
their nets' wire loads faster. This changes the threshold ratio that Cq was trimmed for and
the offset that the second stage leaves, so lockdet_offset and vsok_window_v would have to
be read again at every corner.

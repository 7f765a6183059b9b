# det bench: lockdet's threshold probe fails at slow and fast with the wire loads doubled (fixed)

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

**Fix.** The probe no longer reads a falling ramp. The drawn cell's threshold is taken as
its latch takes it: copies of the drawn cell sit on steady VSAM levels through one compare
window, and VSOK of each is read 0.25 ns after the latch closes, as in the held run. Three
rounds of copies (nine in the first, at 0 to 0.30 V with the span's ends, then seven within
the bracket found) narrow the bracket to 0.6 mV, and the threshold is its middle
(ladder_threshold in autssp/bench_det.py). The wide rising ramp stays for the load on VSAM
and for the window's timing. The seeds' rising ramp runs at the same 0.6 V/ns as before
but now starts 50 mV below that threshold and goes on to 150 mV above it, so that no seed's
read reaches its top. Before, it spanned 60 mV either side of the mean of the two wide
reads, and since the falling read sat at the ramp's bottom, that mean was about half the
rising read. The model and loop benches take lockdet's threshold from the same ladder.

At 1x the figures were read again with `signoff sim signoff/autssp.toml det --corner
CORNER` on commit 72564d1 (schematic) and set against CI's run on commit 071358b. The vwin
rows and the leakage are read as before and did not move (vlo sigma 4.37, 4.57 and
4.26 mV, vhi sigma 3.62, 3.60 and 3.83 mV, leakage 24 and 51, 51 and 97, 12 and 29 pA, no
misreads).

| figure | tt (CI) | tt | slow (CI) | slow | fast (CI) | fast |
|---|---|---|---|---|---|---|
| vsok_sigma_mv (lockdet_offset) | 4.05 | 3.99 | 4.96 | 4.38 | 3.63 | 3.48 |
| vsam_kick_mv (lockdet_kick) | 0.112 | 0.113 | 0.095 | 0.093 | 0.165 | 0.165 |
| vsok_low_v | 0.0758 | 0.0739 | | 0.0759 | | 0.0747 |

The tt value of vsok_low_v in the CI column is from the det bench at tt on commit 737b1dd.
A ramp's read holds each copy's lag, and how far the copies' lags spread depends on how long
each has followed the ramp when it crosses. The seeds' ramp now starts at 18.8 mV at tt
(20.6 mV before) and at 15.3 mV at slow (about 28 mV before), and the sigma moved most at
slow. The bench takes 1.5 to 2.5 CPU-minutes a corner at 1x, against 0.9 at tt before, for
the three ladder runs.

With the wire loads doubled (`python3 -m autssp.wireload det`, which runs `signoff sim
signoff/wireload.toml det --corner CORNER`, on commit af8f3fd, schematic) every row of the
det bench is now measured, and every row is met at the three corners. The held run is
reached at slow_2x and fast_2x, and lockdet reads both held levels right there.

| figure | tt_2x | slow_2x | fast_2x |
|---|---|---|---|
| vsok_sigma_mv (lockdet_offset) | 4.59 | 5.69 | 4.26 |
| vsam_kick_mv (lockdet_kick) | 0.088 | 0.079 | 0.133 |
| vsok_low_v | 0.0739 | 0.0756 | 0.0741 |
| vlo_sigma_mv, vhi_sigma_mv | 4.37, 3.62 | 4.57, 3.60 | 4.26, 3.83 |
| vctrl_leak_pa, vctrl_leak_off_pa | 24, 51 | 51, 97 | 12, 29 |
| vwin_misreads | 0 | 0 | 0 |

The vwin figures are those of 1x, since they come from DC sweeps, where no wire load
enters. The comparator's own speed, which the wire loads set, shows in lockdet_offset: at
slow it rises from 4.38 mV at 1x to 5.69 mV at 2x. The model bench, which takes lockdet's
threshold from the same ladder, was not run again at 2x.

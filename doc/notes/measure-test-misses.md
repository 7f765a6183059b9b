# measure: two reader tests that caught nothing

**Failure.** Planted bugs, each applied to a copy of autssp/measure.py in a temporary folder
(never to the project), showed two tests that passed whatever the code did:
the tie rule of `phase_errors` (the earlier of two equally near crossings) and the refusal
of a negative current by `mismatch_pct`.

**Cause.** The tie case used 1 ns, 3 ns and 5 ns, whose differences are not equal in
binary floating point, so it was never a tie. The negative-current cases all had a zero or
negative mean, which the mean check refuses on its own.

**Fix.** The tie case uses 0.25, 0.5 and 0.75 (exact in binary); the mismatch cases add a
negative current with a positive mean, at one point of two. All 26 planted bugs are now
caught.

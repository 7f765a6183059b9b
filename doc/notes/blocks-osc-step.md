# Oscillator runs: half the model bench's time, in steps shorter than needed (fixed)

**Failure.** The model bench took 11.5 CPU-minutes at tt (schematic), over its budget of 8,
and the 64 oscillator runs of autssp/blocks.py took 5.2 of them. At slow the 37 bands
beyond the output range cost more than the 27 inside it.

**Cause.** The runs took the osc bench's first setting, gear with a 2.5 ps cap. For the slow
codes and the low control levels that is over 100 steps a cycle, where 40 are enough, and
gear reads the frequency low. Each control step also waited a whole cycle before its
window, and the bands beyond the range, which need their frequency within about 1%, had
the same fine steps as the others.

**Fix.** We compared the frequencies of the same runs under other steps, on the tt decks of
bands 13 and 42 and the slow decks of bands 40, 50 and 63:

| run | step | frequency against the reference |
|---|---|---|
| band 13, tt (7.3-8.2 GHz) | trap, 1.25 ps | reference |
| | trap, 2.5 ps | -0.09% |
| | trap, 3.2 ps (40 a cycle) | -0.15% |
| | gear, 2.5 ps (before) | -0.38% |
| band 42, tt (3.7-4.2 GHz) | trap, 2.5 ps | reference |
| | trap, 5 ps | -0.03 to -0.10% |
| | trap or gear, 10 ps | stopped (NaN iterate) |
| bands 40, 50, 63, slow | trap, 5 ps | reference |
| | trap, 10 ps | -0.03 to -0.19% |
| | trap, 15 ps | stopped in two of three |

The runs now use trap at 40 steps a cycle and at most 5 ps, and a band beyond the range
starts at 10 ps. The osc bench's settings follow when a run stops. At tt the slowest codes
(52-63) stopped at 10 ps about a third of the way in and ran at 5 ps, so a band beyond the
range now starts at the setting that ran the band before it in the same worker, and only
code 52 paid for the stop. At slow and fast no oscillator run stopped. The first code of
each worker's run of codes is sized on F_FLOOR, so its step is sized on a period 3.5 times
shorter (code 0 at fast stopped under 5 ps when it was sized on F_FLOOR itself).

Reading each level half a cycle after its step instead of one moved no frequency by more
than 0.04% (bands 0-28 at tt, the same waveforms read both ways). Each level's window is
1.55 expected periods. A whole period of rising or of falling crossings needs at most 1.5
periods, and the expected period is never the shorter one.

With these changes and those of blocks-fll-timestep.md and
blocks-sampler-divider-chain.md, the model bench took 7.2 and 7.1 CPU-minutes at tt, 5.7
and 7.5 at slow and 8.6 and 9.7 at fast (schematic, two runs each with the same runs
inside, the second with the machine loaded to 11 processes on 8 cores), the cold starts
included. Fast stays over the budget of 8, mostly through the sampler runs' repairs.

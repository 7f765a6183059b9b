# Loop bench: the transistor loop did not pull in the 20 ps step with the scaled pump (open)

**Failure.** With the sampler pump at 1/8 of the first pump's current and the filter at R1
1.3 kOhm, C1 70 pF, C2 1.5 pF (spice/sscp.sp, sscpcomp.sp and lpf.sp as they stood in the
working tree of the bandwidth redesign), the loop bench's closed loop settled at no corner
within its 64 reference cycles. The model, fitted to the same bench's block runs, took the
same steps out in 20 to 25 cycles. The runs are the loop bench on the schematic (`signoff
sim signoff/autssp.toml loop --corner X`, commit 6ba1433 with that working tree).

| corner | phase error at cycles 0, 20, 39 (ps) | locked_cycles | model at cycle 39 (ps) |
|---|---|---|---|
| tt | 20.2, 23.6, 21.9 | 5 | 1.97 |
| slow | 20.0, 26.8, 32.8 | 13 | 2.78 |
| fast | 19.9, 16.5, 11.5 | 11 | 1.15 |

The slow run's 13 cycles count as locked only because the error had flattened near 33 ps.

**What the runs show.** The sampler pump hardly moves VCTRL. Its level just before each
sampling edge fell by 5 uV a cycle at tt, 15 uV at slow and 1.1 uV at fast, which is -0.36,
-1.2 and -0.07 fC a cycle on C1 + C2. The same bench's block runs give -1.24, -2.24 and
-0.97 fC a pulse from the pump table at the held value of a 20 ps error (about 60 mV), with
the leakage a thousandth of that.

The ring's frequency also differs from what the open-loop passes predict at the same control
voltage. Over four-cycle windows we read the frequency on CLK_OUT and the time-averaged
VCTRL, and set them against the preset (which ran the open-loop ring at 7.75 GHz) with the
passes' own gain. The ring ran 0.8 to 1.4 MHz fast at tt, 0.9 MHz fast early at slow and 3.5
MHz fast once the error had grown to 27 ps, and 0 to 0.9 MHz slow at fast. A frequency error
of 1 MHz moves the phase by 0.5 ps a cycle, which is about what the model expects the scaled
pump to take back at a 20 ps error, so these offsets set the trajectories above.

**Cause.** Not found yet. The pump's net charge in the loop is about half (slow), a third
(tt) and a fourteenth (fast) of its block run's at the same held value. VSAM and the pump's
pulse were not probed in these runs, so we can't yet tell a held value that differs from the
block run's from a pump that behaves differently in the loop. The frequency offset that
grows with the phase error at slow points at the sampler's kick on the ring
(doc/notes/blocks-sampler-kick.md), which the open-loop passes take at whatever phase the
free-running ring has and the model leaves out.

**Fix.** None for the scaled pump. With the first pump and filter back, the same bench at tt
settled in about five cycles and kept 57 locked cycles (spe_ps 2.095 ps, step_error_pct
24.8%, commit 6ba1433 with the working tree of the block runs' cost change). The step errors of these runs (3040% at
tt, 234% at slow, 139% at fast) take the step against the mean of the last 32 cycles, which
were not locked, so they say only that the two responses part. The bench now also records
VSAM and PULSE and prints the held VSAM of the first 40 cycles, which is the next thing to
read against the block run's sampler curve.

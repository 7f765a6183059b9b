# Loop bench: the open-loop passes' frequency reads and the fast corrector

**Failure.** The first CI run after the corrector was made fast (`bash .ci/run` on a clean
clone of commit c633bd5) stopped the loop bench at slow with "the core's oscillator gain is
not positive: -2.82e+09 Hz/V", after its first two open-loop passes (open0 at 0.3388 V,
open1 1.6 mV above it). At tt and fast the bench ran, but step_error_pct read 11.0% and
27.6% where the run on commit 071358b had read 5.8% and 7.2%, and kvco_secant_ghz_per_v
moved from 5.36 to 5.33 at tt and from 5.77 to 5.88 at fast. Two circuit faults also failed
to apply in that run (see below).

**Cause, first part.** Each pass read the oscillator's frequency from CLK_OUT's rising
edges. The corrector now settles in 2 to 4 ns (doc/notes/dcc-loop-speed.md), where it took
about 300 ns before, so during a pass its trim of outbuf's second stage moves CLK_OUT's
rising edge by a few picoseconds, which reads as a frequency error of some tenths of a
percent. The passes now read OBI, the ring's own buffer output ahead of the trimmed buffer.
A hand rerun of that run's open0 deck at slow with DCCEN low gave OBI periods equal to the
DCCEN-high run's within 0.001 ps, so the corrector does not move the ring itself.

**Cause, second part.** With OBI read, the same two passes at slow still gave -0.21 GHz/V
(a second CI run on commit ee7591a, stopped once this was seen). The step between them is
1.6 mV, about 5 MHz at slow's 3.1 GHz/V, or 0.06% of the frequency. The ring's period dips
by about 0.35 ps for five cycles while the sampler tracks after the reference edge, and the
two passes differ in length (open0 ends at 10.5 ns, open1 at 12 ns) and in where their
fine breakpoints stop, so their reads differ by more than that step. The cause of the
difference was not traced further. The step error of 27.6% at fast came from the model's tuning
curve at the lock, not from the corrector (doc/notes/loop-bench-lock-grid.md).

**Fix.** Where the first two passes give no positive gain, the step to the lock value takes
the oscillator block run's gain, open2's secant sets the preset as before, and the log says
which gain was used (autssp/bench_loop.py, `_transistors`). Where the first secant is
positive nothing changes. A designer would rather make the passes alike (same length and
breakpoints) so that the secant's read errors cancel; that moves the preset at every
corner, and the step's agreement with the model follows the preset within tenths of a
millivolt (doc/notes/loop-preset-sensitivity.md), so it waits for the loop's redesign.

**The faults.** The comment pass over spice/ had reworded the lines around the devices that
two planted faults change (Ncm in sscpcomp.sp, Nsrc in dzpump.sp), so their patches no
longer applied and signoff reported both faults as errors. The patches were made again
against the cells as they stand, with the same device changes, and each passes
`git apply --check`.

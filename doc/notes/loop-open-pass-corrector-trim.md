# Loop bench: the open-loop passes read a frequency that the corrector moves

**Failure.** The first CI run after the corrector was made fast (`bash .ci/run` on a clean
clone of commit c633bd5) stopped the loop bench at slow with "the core's oscillator gain is
not positive: -2.82e+09 Hz/V", after its first two open-loop passes. At tt and fast the
bench ran, but step_error_pct read 11.0% and 27.6% where the run on commit 071358b had read
5.8% and 7.2%, and kvco_secant_ghz_per_v moved from 5.36 to 5.33 at tt and from 5.77 to
5.88 at fast. Two circuit faults also failed to apply in that run (see below).

**Cause.** Each open-loop pass read the oscillator's frequency from CLK_OUT's rising edges
over the pass, about 4.5 ns after the first reference edge. The corrector now settles in 2
to 4 ns (doc/notes/dcc-loop-speed.md), where it took about 300 ns before, so during a pass
its trim of outbuf's second stage moves CLK_OUT's rising edge by a few picoseconds. Over
35 cycles that reads as a frequency error of some tenths of a percent. The secant between
two passes a few millivolts apart is a change of about 0.1% in frequency at slow (3.1 GHz/V),
so the error reverses its sign there, and at tt and fast it moves the preset, which the
step's first cycles follow (doc/notes/loop-preset-sensitivity.md).

**Fix.** The passes read the frequency on OBI, the ring's own buffer output ahead of the
trimmed buffer (autssp/bench_loop.py, `_freq`; OBI is added to the probes). SMP stays out of
it because the sampler's kick can add crossings there.

**The faults.** The comment pass over spice/ had reworded the lines around the devices that
two planted faults change (Ncr in sscpcomp.sp, Nqp in dzpump.sp), so their patches no
longer applied and signoff reported both faults as errors. The patches were made again
against the cells as they stand, with the same device changes, and each now passes
`git apply --check`.

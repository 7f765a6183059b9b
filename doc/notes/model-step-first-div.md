# Model: the phase step slipped because the first period had no DIV edge (fixed)

**Failure.** The first `phase_step` from a 20 ps error on the plan's parameters
(tests/cases/plan_params.json, N = 31) never settled. The phase error ran 20, 43, -25, 48,
-2 ps and kept wrapping, and VCTRL climbed from 0.363 V to 0.45 V within six periods.

**Cause.** The divider was aligned so that DIV falls nearest REFD. The oscillator edge that
clocks that DIV edge came 109 ps before the model's time zero, so the model skipped to the
next one, 31 oscillator cycles later. The first period therefore saw REFD with no DIV edge,
UP stayed high for about 4 ns, and with 75 uA beyond the 1 ns dead zone the FLL pushed
about 0.2 pC into the filter. The oscillator ran up to 2% fast and the sampler loop could
not hold it.

**Fix.** When the aligned oscillator edge falls before time zero, `phase_step` still
schedules its DIV edge d_div later, or, if that too is before time zero, starts the PFD
with DN already high from it, as in a running loop. The first REFD then resets both after
pfd_min and the dead-zone pump stays off. The step now settles to the lock point with 16%
overshoot (the plan's 58 deg margin), and tests/test_loop.py covers both cases.

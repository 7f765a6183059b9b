# Model: its tail after the loop bench's phase step (open at tt and fast, attempt left out)

**Failure.** The loop bench's tail_error_pct, which compares the model's phase error with
the transistors' over cycles 6-39 after the 20 ps step, read 98.1% at tt, 27.2% at slow
and 454% at fast against a limit of 50% (CI on commit 5ea188d, schematic). At tt the model
rang with period 2 long after the transistors had settled, at fast it crept up by 0.4 ps
over 30 cycles where the transistors rang, and at slow it crept from 4.0 to 4.53 ps where
the transistors stayed flat (doc/notes/model-loop-gain.md).

The next four sections were read from that CI run's folders (the closed loop's waveforms in
loop_0.dat, the model's parameters in blocks/params.json, the block runs' waveforms), and
from one hand run of the oscillator that we name where it is used.

## The oscillator's gain at the lock point

The oscillator's block run stepped VCTRL through points 0.1 V apart, and the model's
monotone cubic took its slope at the point 0.35 V as a weighted harmonic mean of the two
secants beside it. The tuning bends between those points, so that slope was neither. We
reran the block run's own decks (bands 15, 2 and 37 of the CI run) with VCTRL stepped by
10 mV from 0.25 to 0.45 V, steps capped at 1.6 ps, and read the frequency from the falling
crossings of SMP over three cycles on each level. At the core's lock value:

| corner | band | core's open-loop passes | cubic through points 0.1 V apart | 10 mV run, the secant that holds the lock value | cubic through points 25 mV apart |
|---|---|---|---|---|---|
| tt | 15 | 5.36 GHz/V | 5.71 GHz/V | 5.52 GHz/V | 5.50 GHz/V |
| slow | 2 | 3.10 GHz/V | 3.15 GHz/V | 3.15 GHz/V | 3.24 GHz/V |
| fast | 37 | 5.77 GHz/V | 4.64 GHz/V | 5.60 GHz/V | 5.84 GHz/V |

At fast the slope peaks at 6.9 GHz/V near 0.32 V and falls to 2.3 GHz/V at 0.44 V, so
the two 0.1 V secants around 0.35 V (5.34 and 3.94 GHz/V) both lie below the slope at the
lock. This is the K_vco difference at fast that model-loop-gain.md left open. The block
run and the core agree, and the grid lost the bend.

## The phase error that the bench reads

The bench reads the transistors' phase error against SMP's falling crossing as it is after
the sampling edge has kicked it (`measure.phase_errors` in the closed loop), and the
kick pulls that crossing towards the sampling instant (doc/notes/blocks-sampler-kick.md).
The model's phase error is the ring's own, the offset from the crossing that no sample
touched, which is also what the block runs read. We read the closed loop's offsets the
block runs' way, against the crossing extrapolated from the three before it
(`blocks.undisturbed_crossing`):

| corner | transistors' locked mean, as read / undisturbed | model's | slope of the read offset against the undisturbed one, cycles 6-39 |
|---|---|---|---|
| tt | 2.10 / 3.19 ps | 2.72 ps | 0.50 |
| slow | 3.10 / 4.68 ps | 4.53 ps | 0.85 |
| fast | 1.62 / 2.48 ps | 2.38 ps | 0.32 |

Near the lock the reading shrinks the ring's excursions to a half (tt), 0.85 (slow) and a
third (fast). The model's static error agrees with the undisturbed one at slow and fast,
and its tail, read against the undisturbed offsets, gives 95.0%, 31.7% and 196% (step
errors 8.0%, 6.4% and 11.6%). So at fast more than half of the figure was the reading.

The model cannot yet give the read offset. The sampler's block runs hold both readings of
each sample, but the undisturbed one scatters by about a picosecond there, because each
sample tracks for only 0.5 ns before the next and the three crossings before it still run
at a changing period. At slow the CI points give a slope of about 0.4 for the read offset
against the undisturbed one, where the closed loop gives 0.85.

## The creep at slow and fast

We rebuilt VC1 from the closed loop's VCTRL through R1 and C1, and took the charge-weighted
mean of the two nodes at each sampling edge, which moves only with the net charge. The
transistors' mean and the model's agree within 0.1 mV over cycles 0-5 at every corner, so
the pump's charge during the large cycles is right. After that the model's mean returns to
its start through the R1 (C1 + C2) mode (17 cycles at tt), and the phase error creeps
while it does. The transistors' mean stays 0.33-0.39 mV below its start at slow and fast,
where their lock lies: their lock VCTRL is 0.38 mV (slow) and 0.39 mV (fast) below the
preset, against 0.09 mV at tt. A straight-line fit of the transistors' frequency (from the
undisturbed offsets) against their mean VCTRL over cycles 0-4 gives a frequency error at
the preset of +0.35 MHz (tt), +0.42 MHz (slow) and +3.0 MHz (fast, +1.8 MHz with the slope
held at 5.9 GHz/V). So the transistors start with a frequency error of a few MHz at fast
and less at the other corners, and their closed loop locks below the open-loop preset, the
offset that doc/notes/loop-step-pull-in.md reported.

Starting the model at its own lock plus the transistors' preset less their lock value
removes the creep at slow, but moves the early cycles (line below; the figures in the
table of the attempt). It is left out.

    pe_model = phase_step(params, band, N_DIV, lock_vctrl(params, band, N_DIV * params.f_ref) + figures["vctrl_preset_v"] - figures["vctrl_lock_v"], float(pe[0]), measure.STEP_CYCLES)

## The damping

The period-2 swing from one cycle to the next decays by these factors a cycle over cycles
6-20 (a fit to the logarithm of the swings):

| corner | transistors, undisturbed offsets | model, CI on 5ea188d | model, 25 mV points (loop bench, 7c325ca) |
|---|---|---|---|
| tt | 0.68 | 0.90 | 0.85 |
| slow | 0.71 | 0.77 | 0.70 |
| fast | 0.89 | 0.74 | 0.92 |

At fast the model was damped where the transistors ring, as the low K_vco explains, and
with the bend resolved its damping is theirs at slow and fast.

At tt the model rings at small signal too. After a 0.03 ps step from its lock point it
swings by -1.58, 1.59, -1.29 times the step and decays by 0.85 a cycle, where its
linearised loop (`linear.step_response` on `linear.gains`) has its oscillating poles at
0.58 and swings by -1.44, 1.22, -0.90. The edge-by-edge model's own gain at the lock point
is 6% above the linear gains. The pump's charge slope there is 46.5 fC/V, where
`linear.gains` takes 44.2 fC/V over 5 mV either side of the lock held value (0.383 V),
which reaches across the table's point at 0.38 V (35 fC/V below it), and the cubic's slope
is 5.76 GHz/V against the 10 mV secant's 5.72 GHz/V. At tt the sampled loop sits where its
complex pair turns into two real poles. With the linear gains scaled by 1.05 the poles lie
at -0.81 and -0.42, by 1.06 at -0.86 and -0.40, and by 1.1 one reaches -1.0. So a few
percent of gain decide between the transistors' quick settling (0.68) and the model's
ringing (0.85), and the model's gains would have to be right within a few percent there.

## Attempt: oscillator points 25 mV apart (left out)

The oscillator's block runs stepped VCTRL by 25 mV over 0.25-0.45 V and by 0.1 V beyond,
eleven levels in place of five (commit 7c325ca, reverted in the commit that adds this
section). It is rebuilt by one line of autssp/blocks.py:

    OSC_VCTRL = (0.15, 0.25, 0.275, 0.30, 0.325, 0.35, 0.375, 0.40, 0.425, 0.45, 0.55)

Before any run we put the 10 mV hand-run curve, taken at those points, into the CI run's
parameters:

| corner | figure against the reading, 0.1 V points | 25 mV points | 25 mV points and the preset offset | against the undisturbed offsets, 25 mV points |
|---|---|---|---|---|
| tt | tail 98.3%, step 5.6% | tail 104%, step 4.3% | tail 86%, step 4.7% | tail 97%, step 8.1% |
| slow | tail 27.2%, step 8.9% | tail 25.4%, step 8.6% | tail 26.6%, step 16.1% | tail 19.4%, step 3.6% |
| fast | tail 450%, step 6.2% | tail 347%, step 21.1% | tail 566%, step 11.8% | tail 49.7%, step 20.0% |

With the hand-run curve the model rang at fast as the transistors do, in phase with them
from cycle 7, and against the undisturbed offsets its tail came within the limit at slow
and fast. Its early cycles at fast ran ahead of the transistors' (7.8 ps against 10.7 ps
at cycle 3), by about what the transistors' frequency error at the preset explains.

## Runs

Loop bench on the schematic with the 25 mV points (`signoff sim signoff/autssp.toml loop
--corner X`, code of commit 7c325ca, the three corners at once on three cores, so that
their CPU times run above CI's). The transistor trajectories are
those of CI on 5ea188d to the last digit, since no circuit changed. In parentheses are the
figures of that CI run, and for the undisturbed column the same reader on its waveforms:

| corner | step_error_pct | tail_error_pct | tail against the undisturbed offsets | model's K_vco at the transistors' lock / core's | whole bench, of it block runs |
|---|---|---|---|---|---|
| tt | 5.27 (5.64) | 104.6 (98.1) | 99.7 (95.0) | 5.40 (5.71) / 5.36 GHz/V | 32.2 min, 4.4 min |
| slow | 8.60 (8.92) | 25.5 (27.2) | 24.6 (31.7) | 3.25 (3.15) / 3.10 GHz/V | 30.8 min, 4.5 min |
| fast | 18.55 (6.12) | 595 (454) | 154.9 (196) | 5.72 (4.64) / 5.77 GHz/V | 36.5 min, 6.2 min |

The model's trajectories (ps, cycles 5-13):

| corner | model | transistors, as read | transistors, undisturbed |
|---|---|---|---|
| tt | 3.59 2.15 2.48 2.62 2.37 2.66 2.42 2.64 2.48 | 4.54 2.07 1.81 2.73 2.01 1.93 2.23 1.97 2.08 | 4.97 3.16 2.27 4.06 2.99 2.76 3.46 2.89 3.15 |
| slow | 3.78 5.21 5.03 4.30 4.02 4.25 4.48 4.46 4.37 | 3.00 3.98 3.61 3.00 2.84 2.96 3.14 3.18 3.14 | 4.51 5.62 5.25 4.48 4.24 4.46 4.70 4.78 4.72 |
| fast | -0.47 0.07 1.54 2.69 1.66 2.36 1.90 2.43 1.90 | 1.54 1.39 1.96 1.48 1.79 1.51 1.69 1.51 1.70 | 2.16 1.48 3.16 1.96 2.91 2.09 2.70 2.10 2.73 |

With the 25 mV points the model's gain agrees with the core's at every corner, and its
damping with the transistors' at slow and fast. model_tail holds at slow (25.5%) and not
at tt or fast.
At fast the figure grew, because the model's early cycles run ahead as they did with the
hand-run curve, and with the bench's own block runs they overshoot further (-0.47 ps at
cycle 5, against 0.12 ps with the hand-run curve). Its largest difference in the tail lies
at cycles 6 and 7 (2.0 ps and 1.1 ps off the transistors' reading, each less its mean),
where the transistors' excursion is 0.35 ps, so every 0.18 ps there is 50 points. The step error
at fast rose from 6.1% to 18.6%, within model_agreement's 20%, on the same early cycles.
The model's own phase step (PHASE_STEP, 20 ps) moves its trajectory by less than 3e-5 ps
at any corner when it is halved twice.

Model bench on the schematic (`signoff sim signoff/autssp.toml model --corner X`, the same
code, one corner at a time on three cores), against CI on 5ea188d:

| corner | bw_mhz | pm_deg | jitter_ps | lock_us, worst | locked_n | whole bench, of it oscillator runs |
|---|---|---|---|---|---|---|
| tt | 46.9-67.9 (48.5-74.4) | -13.8 to 10.8 (-20.8 to 8.9) | 0.573 (0.573) | 3.132 (2.948) | 16 (16) | 12.7 min, 4.7 min (12.6, 3.7) |
| slow | 34.7-45.3 (36.3-50.9) | 4.5 to 19.1 (-2.4 to 16.8) | 0.931 (0.934) | 2.652 (2.688) | 16 (16) | 15.0 min, 5.4 min (11.2, 3.0) |
| fast | 12.1-57.3 (31.7-59.1) | 8.0 to 55.6 (5.9 to 37.9) | 0.374 (0.374) | none (3.204) | 15 (16) | 15.8 min, 5.3 min (15.7, 3.4) |

cold_lock holds at slow (2.652 us). At fast the cold start at N = 17 never locks, so
lock_every_n fails (15 ratios) and lock_us is not printed there. The search hands the FLL
band 63, whose tuning flattens near the top of the window (4.235 GHz at 0.45 V), and the
FLL drives VCTRL to 0.481 V, beyond vhi (0.473 V), where the calibration fails. With
0.1 V points the search took band 62 and locked at 0.349 V. Both curves read band 63 the
nearer at VMID (0.399 V at fast). With 0.1 V points it lies 1.75% below 4.25 GHz and band
62 2.14% above, with 25 mV points 1.50% below and 2.43% above. The search's pick between
two bands at similar distances depends on the count's start phases
(doc/notes/logic-search-pick-cubic.md), and the finer curve moved them. We reran that
cold start alone on the fast run's parameters with the rows cut back to the five 0.1 V
points (`cosim.cold_starts`, seed 1), and it took
band 62 and locked at 2.684 us, so the curve's points alone decide it. In the failing cold
start the logic flagged the calibration failure and did not try the other band. At N = 17
at fast the band nearer at VMID cannot lock inside the window, so a search that picks it
fails, whichever curve the model uses. Mending that is the logic's part, and the attempt
stays out because lock_every_n must hold.

With the grid back at 0.1 V points, the loop bench at tt (commit f09cfa7, alone on three
cores, 33.8 CPU-minutes) read step_error_pct 5.6351% and tail_error_pct 98.1359%, those of
CI on 5ea188d, and printed the transistors' undisturbed offsets above with the model's tail
against them at 95.1%.

## Open

- The band search at fast, N = 17 (above). With points 25 mV apart the model's K_vco is
  the core's at every corner, and the attempt can come back once the logic can recover from
  a band that its window cannot lock.
- The reading. A model of the kicked crossing needs a curve of the read offset against
  the undisturbed one near the lock, from sampler runs that track as long as the loop does
  (2 ns), so that the crossings before each sample run at a settled period.
- The transistors' frequency error at the preset (up to a few MHz at fast), which the model
  does not start with. The early cycles at fast, and with them both figures there, rest on
  it. Its cause lies in the open-loop passes' reading against the closed loop
  (doc/notes/loop-step-pull-in.md).
- The ringing at tt, where the loop sits a few percent of gain from a sampled pole at -1 and
  the model's gain is about 6% above its linearisation's.

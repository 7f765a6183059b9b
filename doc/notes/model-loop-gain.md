# Model: its small-signal loop gain was 2.6 to 3 times the transistors' (fixed in part)

**Failure.** After the loop bench's 20 ps step the transistor loop settles within ten
cycles at tt and rings at fast with period 2, decaying by about 0.93 a cycle. The model,
fitted to the same bench's block runs, held a period-2 cycle of about 3 ps peak to peak at
tt and 2.4 ps at fast (loop bench in CI on commit 5535839, schematic). Its linearised loop
had a closed-loop pole outside the unit circle at both corners, and step_error_pct passed
at tt (17.1%) only because the step is large.

## Where the gain parts

We read the closed loop's own waveforms from that CI run at each corner. For each sampling
edge we took the phase error against the undisturbed crossing of SMP (extrapolated from the
three crossings before it, as the block runs read it), the held VSAM as its mean while
PULSE is high, and the charge per pulse from VCTRL and the filter (VC1 rebuilt from VCTRL
through R1). Straight-line fits over cycles 10-39, where the loop is small-signal, against
what the model takes from the same bench's block runs at its lock point (`linear.gains`):

| corner | held value's slope, loop | model | pump's charge slope, loop | model | charge per ps of phase error, loop | model |
|---|---|---|---|---|---|---|
| tt | 76 mV/ps | 150 mV/ps | 46 fC/V | 60 fC/V | 3.5 fC/ps | 9.1 fC/ps |
| fast | 105 mV/ps | 163 mV/ps | 33 fC/V | 65 fC/V | 3.4 fC/ps | 10.6 fC/ps |
| slow | 45 mV/ps | 47 mV/ps | 52 fC/V | 58 fC/V | 2.4 fC/ps | 2.7 fC/ps |

Each of the three candidates was measured.

- *The held value that the pump sees.* VSAM is flat within 6 mV over the whole pulse in
  the loop (tt, cycles 5 and 7), and the block runs take the same quantity (the mean while
  PULSE is high), so the two curves compare directly. Against the undisturbed offset the
  loop's points lie on a smooth line of 76 mV/ps at tt from 0.9 to 5 ps. The block run's
  coarse points at 1.7 and 5.1 ps lie on it, but six of its seven fine points near the
  lock crossing lie 55 to 95 mV below it, one lies 35 mV above, and they fall out of order
  by up to 100 mV. Pooling them into a falling curve leaves steps, and the fit within 1 ps
  of the lock offset rests on four points across one step (125 mV/ps on the points, 150
  mV/ps on the pooled curve). Within 2.5 ps of the lock crossing the same points give
  82 mV/ps at tt, 100 mV/ps at fast and 53 mV/ps at slow.
- *The sampler's kick.* The bench reads the phase error against the kicked crossing, which
  the sampling edge pulls towards itself. Over cycles 10-39 at tt the held value falls
  76 mV/ps against the undisturbed offset, the quantity that the loop corrects and that the
  model integrates, so the kick changes how the bench reads the error (1.1 ps of static
  offset at tt) and not the loop's gain.
- *The pump's charge in the loop.* A run of the loop bench's tt deck with a 0 V source in
  series with sscp's output (12 cycles, otherwise unchanged) gave -7.44 fC at a held VSAM of
  30 mV and +5.85 fC at 587 mV, where the block run's table gives -9.67 and +8.37 fC. The
  bias, VREF and the compensator's servo sat where the block run has them. The summing
  nodes did not. 50 ps before PULSE rose UPX was at 440-470 mV and DNX at 325-365 mV,
  and at its rise at 498 and 287 mV (cycles 8 and 9), against 550 and 142 mV in the block
  run. While the sampler tracks, VSAM swings rail to rail with SMP for half a reference
  period, and the pump's dummy-side devices (Nupd and Ndnd, gates on VSAM) drag UPX down
  while VSAM is low and DNX up while it is high. Each pulse then
  spends part of its charge on bringing the summing node back, the failure of
  doc/notes/pump-pulsed-charge.md by another route.

Hand-written decks of the pump alone (bias, sscp, sscpcomp and refbuf, VCTRL held at 0.316 V,
tt, 1 ps breakpoints at the buffer's edges) separate the causes:

| VSAM before each pulse | period | charge at 0 V / 0.7 V | zero at | slope at 320-420 mV |
|---|---|---|---|---|
| steady, stepped 250 ps ahead (the block run) | 1.2 ns | -9.87 / +8.61 fC | 368 mV | 61 fC/V |
| the same | 4 ns | -9.80 / +8.78 fC | 361 mV | 64 fC/V |
| the same, with lockdet on VSAM and VREF | 4 ns | -9.82 / +8.80 fC | 360 mV | 64 fC/V |
| SMP's swing (22 ps edges), falling into the hold 61 ps after the edge | 4 ns | -7.31 / +5.39 fC | 385 mV | 40 fC/V |
| the same, falling into the hold 16 ps early | 4 ns | -8.15 / +6.18 fC | 379 mV | 45 fC/V |
| closed loop (above) | 4 ns | -7.44 / +5.85 fC (at 30 / 587 mV) | 380 mV | 46 fC/V (cycles 10-39) |

The period and lockdet change little. The swing before the hold accounts for nearly the
whole difference, and the last picoseconds before the hold matter, so the run must sample
where the loop does.

## Cause

Two of the model's inputs were wrong. The pump's table was measured with VSAM steady
before each pulse, which overstated the charge per pulse by a third, and its slope by a
third at tt and a factor of two at fast. The sampler curve's slope at the lock point came
from a step of the pooled curve and overstated K_sam by a factor of 1.5 to 2 at tt and
fast. Together
the model's K_pd was 2.6 (tt) and 3.1 (fast) times the loop's. At slow both errors were
within about a tenth.

## Fix

- The pump's block run (`blocks._pump_run`) runs at the reference period, and VSAM follows a
  ring-like swing for the half period before each sample, falls through the level at the
  sampling instant and holds it (`blocks.tracking_vsam`). The sampler's switch loads CKS and
  CKSB, and the run finds the sampling instant on its own CKS, repeating once when its
  first guess misses by more than 0.5 ps.
- The sampler curve is the least-squares line through the measured points within 2.5 ps of
  the lock crossing, stretched with the period (`blocks.straight_near_lock`), and the pooled
  values elsewhere.
- With K_pd brought down, the oscillator curve becomes the monotone cubic of
  doc/notes/model-kvco-curve.md. At tt's lock point the straight lines read 4.71 GHz/V and
  the cubic 5.72 GHz/V, where the core's open-loop passes measure 5.36 GHz/V.

Before any run, the fix was tried on the saved block runs at tt: the tt column of the new
pump table from the hand-written deck, the straight sampler curve from the CI run's own sampler
points and the cubic curve gave a model that settles (step_error_pct 6.8% against 17.1%),
with sampled-loop poles of magnitude 0.75, 0.46 and 0.94.

## Runs

Model bench on the schematic (`signoff sim signoff/autssp.toml model --corner X`, commit
35dd56b, whose code is that of dd32fbd; the three corners ran at once on three cores),
against CI on commit 5535839 before the fix:

| corner | bw_mhz | pm_deg | jitter_ps | lock_us | sampled-loop poles at N = 31, \|z\| | CPU time |
|---|---|---|---|---|---|---|
| tt | 48.5-74.4 (63.0-95.0) | -20.8 to 8.9 (-41.4 to -8.3) | 0.573 (1.417) | 3.088 (2.680) | 0.938, 0.562, 0.562 | 13.5 min (11.2) |
| slow | 36.3-50.9 (15.7-57.7) | -2.4 to 16.8 (-10.5 to 49.4) | 0.934 (0.930) | 2.392 (2.368) | 0.955, 0.662, 0.662 | 11.9 min (9.8) |
| fast | 31.7-59.1 (53.6-114.7) | 5.9 to 37.9 (-51.0 to 12.2) | 0.374 (none: a pole at 3.36) | 2.964 (2.948) | 0.910, 0.422, 0.422 | 16.2 min (12.3) |

At the loop bench's band and N = 31 the new block runs give (charge per ps of phase error,
from K_sam and the pump's slope at the lock point, against the closed loop's of the table
above):

| corner | held value's slope | pump's charge slope | charge per ps | K_vco, model / core's open-loop passes |
|---|---|---|---|---|
| tt | 82 mV/ps (76) | 44 fC/V (46) | 3.6 fC/ps (3.5) | 5.72 / 5.36 GHz/V |
| slow | 53 mV/ps (45) | 44 fC/V (52) | 2.4 fC/ps (2.4) | 3.14 / 3.10 GHz/V |
| fast | 100 mV/ps (105) | 30 fC/V (33) | 3.0 fC/ps (3.4) | 4.64 / 5.77 GHz/V |

The cold start at tt now takes 3.088 us, over cold_lock's 3 us. The oscillator curve sets
that, not the pump or the sampler: with the straight lines and the new block runs the same
cold start locks at 2.740 us, and with the cubic and the old block runs at 3.084 us. The
FLL phase (FLLEN high, DZW low) lasts 364 reference cycles with the cubic and 267 with the
straight lines, in band 16 from 0.32 to 0.42 V (hand cocotb runs of the cold start at
N = 31, tt).

Loop bench on the schematic (`signoff sim signoff/autssp.toml loop --corner X`, commit
dd32fbd, the three corners at once on three cores). The transistor trajectories are those
of the CI run on 5535839 to the last digit, since no circuit changed:

| corner | step_error_pct | tail_error_pct | model at cycles 6-13 (ps) | transistors at cycles 6-13 (ps) | block runs, CPU time |
|---|---|---|---|---|---|
| tt | 5.64 (17.14) | 98.1 (379) | 2.16 2.52 2.72 2.38 2.76 2.43 2.74 2.49 | 2.07 1.81 2.73 2.01 1.93 2.23 1.97 2.08 | 4.6 min (3.1) |
| slow | 8.92 (19.25) | 27.2 (136) | 5.13 5.10 4.39 4.01 4.18 4.43 4.47 4.38 | 3.98 3.61 3.00 2.84 2.96 3.14 3.18 3.14 | 4.8 min (3.4) |
| fast | 6.12 (20.71) | 454 (546) | 0.60 1.13 2.14 2.00 2.02 2.10 2.08 2.13 | 1.39 1.96 1.48 1.79 1.51 1.69 1.51 1.70 | 7.5 min (5.2) |

In parentheses are the figures of CI on 5535839, and for tail_error_pct the same reader on
that run's printed trajectories. The model now settles at every corner, and model_agreement
holds with room at all three. model_tail holds at slow only.

At tt the model's tail rings with period 2 and decays by about 0.85 a cycle, so it rings
on to cycle 25 where the transistors settle by cycle 13, and it does not show their largest
excursion (0.64 ps at cycle 8). Its loop gain there is about a tenth above the
transistors' (3.6 against 3.5 fC/ps, K_vco 5.72 against 5.36 GHz/V).

At fast the model overshoots to 0.60 ps at cycle 6 and then creeps up by 0.4 ps over 30
cycles without ringing, where the transistors ring at period 2 around 1.6 ps. Its loop gain
there is about 0.7 of the transistors': the charge per ps is 0.88 of theirs, and the
oscillator's block run reads 4.64 GHz/V at the lock point where the core's open-loop
passes read 5.77 GHz/V. That difference lies in the oscillator's block run against the
core and is open.

The step-halving study at fast (`AUTSSP_LOOP_STUDY=steps signoff sim signoff/autssp.toml
loop --corner fast`, commit 3832fcf, closed loops 25.1 and 29.4 CPU-minutes) moved spe_ps by
0.010 ps and locked_cycles by 0. The transistors' phase error moved by at most 0.056 ps in
any of cycles 0-39 (1.96 against 1.90 ps at cycle 7), and tail_error_pct, read on the
half-step run with the same model trajectory, came out 510% against 454%. At fast that shift
is a sixth of the transistors' excursion (0.35 ps), so near its limit the figure there would
move by up to about 25 points with the step. The tail's excursion is larger at tt (0.64 ps)
and slow (0.87 ps), where the study was not run.

Before the sampler curve was pooled into a monotone curve, the slope of a single segment
set K_sam. The tt block runs then gave K_sam from 0.8 to 2.5 V/rad over the ratios (model
bench on commit 6dc4656), and one slow run read a negative K_pd at N = 28. The fit
refuses a line that does not fall by 1 mV/ps.

The false-LOL rates moved with the correction. `make false-lol` on commit 072a4b9, with the
block runs of CI on commit 5535839 and the uncorrected gain (K_sam 2.503 V/rad), gave 2.1e-3
and 2.2e6 events a day at 2 and 3 ps rms, its loop spreading 2 ps of sampled noise into
2.2 ps rms of phase (doc/logic.md has the figures with the corrected gain).

# CI: 193 CPU-minutes against 150 (open)

**Failure.** `time bash .ci/run` with an empty HOME on a clean clone took 188.8 CPU-minutes
on commit 5535839 and 193.2 (user 192.1 + sys 1.1) on commit 32adef7, against the 150 that
CI may take. Both ran on 8 cores with nothing else running, in 43 and 41 minutes.

**Where the time goes.** Each command bench prints its own CPU time (user and sys, with its
simulations), and the loop and model benches print their split. On commit 32adef7:

| bench | tt | slow | fast | of which |
|---|---|---|---|---|
| loop | 32.4 | 31.7 | 35.5 | closed loop 20-24, open-loop passes about 6, block runs 3-5, band pick 1-1.5 |
| model | 14.0 | 13.0 | 14.7 | block runs 10-12 (oscillator 2.9, sampler curves 3.4, pump table 3.2 at slow), cold starts 0.7, jitter 1.2 |
| osc | 4.6 | 4.8 | 5.3 | |
| div | 2.7 | 2.8 | 2.4 | |
| pump | 1.2 | 1.0 | 1.5 | |
| det | 1.1 | 1.1 | 2.0 | |
| startup | 1.2 | 1.4 | 1.0 | |

The faults added 14.1: the model bench at slow (10.6) and the pump bench at every corner
(3.5). The same benches vary by a tenth or more from run to run with the machine's state.
A second CI on commit 5ea188d, whose benches compute the same figures, took 197.9
CPU-minutes in 42.5 minutes, and its osc bench, unchanged across the three runs, took 12.9,
14.7 and 16.4 CPU-minutes in all.

**Cause.** The closed loop on transistors costs about 22 ms a time point (four Newton
iterations of 480 instances, nearly all of it in BSIM-CMG's evaluation) and needs some
47,000 points for 41 reference cycles at 4 ps steps with sub-picosecond steps at the
buffer's edges. Three corners of it alone take 60-70 CPU-minutes, and the model's block runs
at each corner, in the model bench and again in the loop bench, take 40-50 more.

**Fix so far.** Partial. Between the two runs:
- cold_lock holds the worst cold-start lock time over the 16 ratios (a tighter row), and
  the FLL-pump fault is judged on it, at slow alone, in place of lock_every_n at every
  corner: one model bench run for the fault where three were due (about 22 CPU-minutes).
  With the fault four ratios never lock at slow and three lock after 3 us (the fault's model
  bench in CI on commit 32adef7), where the clean run's slowest ratio locks in 2.69 us.
- The pump bench's quasi-static sweeps take steps of up to 20 ns (half its time, and its
  fault's; every seed's mismatch within 0.0005 points of 5 ns steps at tt).
- The closed loop runs 41 cycles in place of 44, with the same figures at tt and fast
  (doc/notes/loop-bench-cost.md).
- The logic faults run only the case each one breaks (seconds in place of two minutes).
- The fll block run goes to gear after one repair at fast, and the loop bench's block runs
  leave out the det run that its phase step never reads.

The model's corrected pump table (doc/notes/model-loop-gain.md) runs at the loop's own
period and added about 2 CPU-minutes to each model bench and 1 to 2 to each loop bench,
which took back most of the saving.

Tried and left out: larger step caps in the closed loop (5 ps at tt, 6 ps at slow) and KLU,
for the reasons in doc/notes/loop-bench-cost.md.

**Later work.** Three more savings were measured:
- The pump table's first run now finds the sampling instant from a pilot of 0.3 ns after
  the first edge, so the full 44 ns run lands on it at once. At tt and slow one full run a
  table goes (about 0.5 CPU-minutes), and at fast the repairs that the new instant
  triggers stop early (59 ns simulated in place of 134 ns). There are seven tables in CI
  (the model bench at three corners and its fault, the loop bench at three), so about
  4 CPU-minutes. At fast the table's charges moved by up to 0.12 fC (2.4%), because the
  repairs' breakpoints moved. At tt and slow they moved by 0.03 fC (0.3%).
- Coarser breakpoints at the loop's edges without a phase figure saved 1.8 CPU-minutes a
  corner but moved the step's trajectory, and were left out
  (doc/notes/loop-bench-cost.md).
- Grouping the osc bench's runs by code saved about 0.3 CPU-minutes a corner, and was left
  out because the loop's preset follows the band pick's frequencies
  (doc/notes/osc-bench-cost.md, doc/notes/loop-preset-sensitivity.md).

**CI on commit 071358b**, with the pump's pilot, took 195.2 CPU-minutes (user 194.1 + sys
1.1) in 41 min 36 s. By bench, at tt / slow / fast: loop 31.4 / 29.7 / 35.0, model 14.1 /
12.1 / 13.2, osc 5.5 / 5.7 / 6.5, div 3.3 / 3.5 / 3.4, pump 1.5 / 1.3 / 2.0, det 0.8 / 0.6 /
1.9 and startup 1.4 / 1.3 / 1.3, and the faults 11.5 (model at slow) and 4.6 (pump). The osc
and div benches, whose code did not change, took a fifth more than on 32adef7, while the
loop and model benches took about the same, so the pilot's saving was spent on a slower host.

**The machine's own spread.** The same 2.5 ns piece of an open-loop pass (635 time points and
2693 Newton iterations in every run) was run every five minutes for an hour and a half
beside the work of this note. It took 17.9 to 23.3 CPU-seconds in most runs, 10.8 to 12.9
s in three runs one after another, and 30.3 s once. Eleven copies run at once took 18.4
to 18.9 s each on average, against 18.1 to 18.7 s for three, so the benches' own
concurrency does not inflate their CPU time. The spread comes from the host, and the
same bench can read a quarter more or less from one run to the next, as the osc bench did
(12.9 to 16.4 CPU-minutes in three CI runs of the same code, and 3.0 to 5.0 at tt in
back-to-back runs).

**Left.** A budget of 150 needs about 45 CPU-minutes less. The closed loop is the one large
item, and two ways remain, neither built: the specification's two-run form of the closed
loop (the settling run with behavioural oscillator and dividers fitted to their benches at
the corner, and ten reference cycles on transistors alone started in lock), which would cut
the transistor loop to a quarter, or fewer instances in the loop (review R10 budgets 400,
the loop holds 478). The first would compare the model against a loop whose oscillator is
behavioural, so the tail figure (model_tail) would need the ten-cycle run's own check.

# Oscillator bench: 13 to 19 CPU-minutes a corner, and the fast bands read up to 1.6% low (fixed)

**Failure.** In CI on commit 2a76628 the osc bench took 13 (tt), 18 (slow) and 19 (fast)
CPU-minutes. It ran each of its 136 points (64 bands at 0.20 and 0.50 V, every eighth band
also at 0.35 V) as its own transient from 0 V, skipped four cycles and averaged the next
five, under gear with a step of a 38th of the period and at most 2.5 ps. The same bench,
run again at tt in a copy, gave CI's figures to every digit (2.1835 GHz, 12.115 GHz,
0.61006). Its table agrees with settled, finely stepped runs within 0.03% at the slow
bands, but it reads the fast bands up to 1.6% low (band 0 at 0.20 V) and the top 1.1% low
(band 0 at 0.50 V).

**Cause.** Two errors, both growing towards the fast bands.

1. Gear at a 38th of the period reads the period long. The table gives band 0 at 0.50 V
   (tt, band bits at their static levels, read once settled). Under the trapezoidal rule
   the period falls as the square of the step towards 81.56 ps, so gear at CI's step read
   0.7% long, and halving its step moved the period by 0.54%.

   | method | step (ps) | period (ps) |
   |---|---|---|
   | gear | 2.17 (CI's) | 82.150 |
   | gear | 1.08 | 81.707 |
   | trap | 4.0 | 82.087 |
   | trap | 2.17 | 81.712 |
   | trap | 1.64 | 81.646 |
   | trap | 1.08 | 81.595 |

   At band 63 and 0.20 V the 2.5 ps cap gave 180 steps a period, where gear and trap agree
   (457.99 and 457.89 ps at 2.5 ps, 457.89 ps under gear at 1.25 ps). These small steps
   on long periods made most of the cost.
2. The runs started the inverted band bits from 0 V (doc/notes/blocks-osc-bank-start.md).
   Five cycles in, band 0 at 0.50 V still read 82.42 ps against 82.15 ps once settled.

Starting the bits at their static levels is not enough by itself. The ring's start moves
the footer rail's mean, which kicks the inverted bits off their levels through the gates of
the long footer legs (BB5 rose by 29 mV at band 0, 0.20 V). The bits' minimum inverters
restore them with a time constant of about 0.4 ns for bit 5, and about half that for bit 4,
so the period reads short at first. The kick grows as VCTRL falls. At band 8 (tt, trap at a
60th of the period) 0.20 V read 119.11 ps in the first whole cycle, 119.77 ps after 0.5 ns,
119.86 ps after 1 ns and 119.90 ps after 2 ns, while 0.50 V read 106.69, 107.18 and
107.18 ps in its first whole cycles and 107.21 ps after 1.5 ns. A VCTRL step inside one
run kicks the bits the same way.

**Fix.** Every point is still its own run, started with the bits at their static levels
(`.ic` in benches/osc.sp). The divider cell's outputs carry their 1 fF of route, as in the
block runs (doc/notes/blocks-osc-fast-singular.md).

| setting | value |
|---|---|
| method | trap with KLU, which takes the same time points as the default solver for 20% less CPU |
| largest step | a 54th of the period expected, at most 5 ps |
| settling at 0.50 V | 3 cycles, and at least 0.25 ns |
| settling below 0.50 V | 3 cycles, and at least 1 ns, halved for each bit above the highest low bit |
| reading | the first whole period of rises or of falls in a window of 1.7 cycles |

The slow bands settle in cycles. The ring's own start takes most of the first cycle, and
at band 63 (tt, 0.20 V) the second still read 0.05% short (457.76 ps against 457.99 ps).

The step follows the period that the code below gave at the same level, grown by the
bank's mean step of 2.8%. Every point then takes about 54 steps a period, so the step's
error scales all frequencies of a band alike and drops out of the overlaps. A single run
for each band, stepping VCTRL through its levels, was tried first. It took about as many
steps, but its step followed the band's shortest period, so the 0.20 V points took 12% more
steps a period than the 0.50 V points, and halving the step moved overlap_min by 0.16% at
tt. Four chains of neighbouring
codes run at once, and each chain starts with a short probe at each level of its first
code.

The new bench (`signoff sim signoff/autssp.toml osc --corner X`, schematic) gave these
figures, next to CI's on commit 2a76628.

| corner | fmin (GHz) | fmax (GHz) | overlap_min | CPU-minutes | CI's fmin, fmax, overlap_min |
|---|---|---|---|---|---|
| tt | 2.1835 | 12.253 | 0.5911 | 4.8 | 2.183, 12.12, 0.610 |
| slow | 1.3129 | 7.915 | 0.5049 | 4.9 | 1.313, 7.876, 0.519 |
| fast | 3.7646 | 18.622 | 0.6461 | 5.0 | 3.766, 18.37, 0.690 |

fmin stays within 0.05% of CI's, since the slow bands were right. fmax rises by 0.5% to
1.4% and overlap_min falls by 2.7% to 6.4%, because CI's values carried the errors above.
At tt the least overlap is between bands 7 and 8 in both benches. Long runs of those two bands
(trap at a 60th of the period, each level read 1.2 ns or more after it began) give 0.592.
The CPU-minutes are the user and system time of the signoff command on one core, while
other work kept the load average of the machine's 8 cores at 6 to 11.

**Step halving.** A hand-edited copy with a 108th of the period and a 2.5 ps cap moved every
figure by less than 0.1% at tt (schematic).

| figure | 54 steps, 5 ps cap | 108 steps, 2.5 ps cap | moved |
|---|---|---|---|
| fmin (GHz) | 2.18345 | 2.18396 | +0.023% |
| fmax (GHz) | 12.2528 | 12.2613 | +0.069% |
| overlap_min | 0.59111 | 0.59100 | -0.018% |

**Settling.** A hand-edited copy with every settling time and cycle count doubled, at tt
(schematic), moved fmin by -0.006% (2.18332 GHz), fmax by -0.023% (12.2499 GHz) and
overlap_min by +0.17% (0.59213), towards the long runs' 0.592.

## Runs grouped by code (CPU time)

**Cost.** On commit 92d30b2 the bench took 4.9 (tt), 5.0 (slow) and 5.4 (fast)
CPU-minutes with `AUTSSP_OSC_WORKERS=2`. Every run steps at its cap from start to end, so
the time points that its log counts ("No. of Data Rows") measure its cost, at 5 to 6 ms of
CPU a point. The table splits them by point.

| points | tt | slow | fast |
|---|---|---|---|
| 0.20 V, codes 0-31 | 32% | 21% | 41% |
| 0.20 V, codes 32-63 | 20% | 28% | 15% |
| 0.35 V | 7% | 6% | 8% |
| 0.50 V | 36% | 41% | 31% |
| probes | 4.5% | 4.0% | 3.9% |
| time points in all | 51933 | 58575 | 59524 |

Of the points' time points, two thirds to three quarters come before their windows.
The ring's own start (three cycles, at least 0.25 ns) takes most of them, and the bits'
settling below 0.50 V takes 19% (tt), 7% (slow) and 32% (fast) of all. Each ngspice start
costs about 0.12 s of CPU (three runs of a deck of 20 time points), so the 142 runs of a
corner spent about 17 s, or 6% of the bench, on starting.

**Change.** Three changes, none of which moves the steps or the settling of a point.

- The levels of a code run in one deck, as transients from 0 V (`uic`) one after another,
  with `alter vctrl` between them, so a corner takes 66 decks in place of 142. A second
  transient in the same deck gave its own deck's waveform to within 0.5 uV (code 8, tt,
  0.20 V after 0.50 V). A deck that stops falls back to one deck a level under the same
  method, and then to the next method of `RETRIES`, as each point did before.
- The window is 1.6 periods in place of 1.7. At every point of the three corners the first
  whole period ended within 1.51 periods of the window's start (1.48 periods of the longer
  period that sizes the window), so the same pair of crossings is read.
- A probe waits two of its periods and skips the bits' settling. It only sizes the step of
  the first run of its chain, and those runs moved by 0.0075% at most.

**Result.** `AUTSSP_OSC_WORKERS=2 signoff sim signoff/autssp.toml osc --corner X`
(schematic), on 92d30b2 before and on def9562 after.

| corner | CPU-minutes before, after | time points before, after | fmin (GHz) | fmax (GHz) | overlap_min |
|---|---|---|---|---|---|
| tt | 4.9, 5.0 | 51933, 50436 (-2.9%) | 2.21609, 2.21609 | 13.4250, 13.4248 | 0.565624, 0.565624 |
| slow | 5.0, 4.8 | 58575, 56809 (-3.0%) | 1.33373, 1.33373 | 8.68795, 8.68796 | 0.478769, 0.478769 |
| fast | 5.4, 4.9 | 59524, 58069 (-2.4%) | 3.81788, 3.81788 | 20.2995, 20.2993 | 0.622042, 0.622042 |

The band tables, compared point by point, moved by 0.0018% (tt), 0.0032% (slow) and
0.0075% (fast) at most at the first codes of the two chains (codes 0 and 32), whose steps
follow the probes, and by 0.002% at most elsewhere. No overlap moved by more than 0.0007.

The CPU-minutes are the signoff command's user and system time, and they scatter by more
than the saving, with the state of the shared machine (a load average of 0 to 20 from other
work). Three more pairs at tt, each run back to back on def9562 (pair 1) or 69d4e53 (pairs 2
and 3, which differs from it in comments only) and on an export of 92d30b2's tree, gave
these CPU-minutes for the same time points as above.

| pair | before | after |
|---|---|---|
| 1 (before first) | 4.9 | 4.6 |
| 2 (after first) | 3.0 | 3.0 |
| 3 (after first) | 4.6 | 4.8 |

The saving is therefore taken from the time points (2.4% to 3.0%) and the 76 starts that
are left out (about 9 s, 3%), about 6% of the bench or 0.3 CPU-minutes a corner, which
gives back about 1 of the 45 CPU-minutes by which CI is over its budget
(doc/notes/ci-cpu-budget.md). A level costs no more inside a shared deck: the deck of
code 8's 0.50 V and 0.20 V levels (tt) took 4.9 to 5.1 s of CPU, and its two levels in
decks of their own 4.8 to 5.5 s together (three runs of each).

**Settling not shortened.** The bits' settling is the part worth cutting, and three starts
were tried in hand-written decks at 0.20 V, tt, with the bench's steps (2.0 ps at code 8, 2.1 ps
at code 9). The table gives the error of single periods of SMP against the mean period
after 2 ns of the bench's own start. None of the three was taken.

| start | code | near 0.42 ns | near 0.76 ns | near 1.0 ns |
|---|---|---|---|---|
| bits at their levels (the bench) | 8 | -0.28% | -0.10% | -0.03% |
| footer and header rails also at their running means (80 mV, 0.665 V) | 8 | -0.27% | -0.10% | -0.04% |
| bits at their levels (the bench) | 9 | -0.28% | -0.09% | -0.04% |
| every node at code 8's values after 1.2 ns, bits at code 9's levels | 9 | -0.19% | -0.07% | -0.03% |
| BB5 and BB4 started 29 mV and 20 mV below the rail | 9 | -0.12% | -0.03% | -0.01% |

With the rails set, the footer rail fell from 80 mV to 45 mV at the first time point and
BB5 still rose by 21 mV, as it does from 0 V. ngspice refuses initial conditions on the
model's internal nodes (`#di`), which start at 0 V under `uic` although some of them sit at
a 0.7 V rail. The cause of the kick at the first time point was not traced further.
Offsets on the bits shorten the settling, but they would have to follow every code, level
and corner, and the figures would move with any error in them. One deck per band stepping
VCTRL was not tried again, because its single step cap still gives the levels different
steps a period (above).

**Kept out of the bench.** The three changes above (in autssp/bench_osc.py: `_point` made
`_points`, running a code's levels as transients in one deck with `alter vctrl` between
them and falling back to a deck a level; WINDOW 1.6; a probe waiting two of its periods
with no settling) were not merged. The loop bench's band pick calls `frequencies()`, and
the codes at the chains' starts moved by up to 0.0075%, about 0.1 mV of its first guess.
The loop's preset follows its open-loop passes to a tenth of a millivolt, and at fast the
step error follows the preset (doc/notes/loop-preset-sensitivity.md), so for about one
CPU-minute of CI the change would have put model_agreement at fast at risk.

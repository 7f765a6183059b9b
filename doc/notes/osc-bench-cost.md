# Oscillator bench: 13 to 19 CPU-minutes a corner, and the fast bands read up to 1.6% low (fixed)

**Failure.** In CI on commit 2a76628 the osc bench took 13 (tt), 18 (slow) and 19 (fast)
CPU-minutes. It ran each of its 136 points (64 bands at 0.20 and 0.50 V, every eighth band
also at 0.35 V) as its own transient from 0 V, skipped four cycles and averaged the next
five, under gear with a step of a 38th of the period and at most 2.5 ps. The same bench,
rerun at tt in a scratch copy, gave CI's figures to every digit (2.1835 GHz, 12.115 GHz,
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

**Step halving.** A scratch copy with a 108th of the period and a 2.5 ps cap moved every
figure by less than 0.1% at tt (schematic).

| figure | 54 steps, 5 ps cap | 108 steps, 2.5 ps cap | moved |
|---|---|---|---|
| fmin (GHz) | 2.18345 | 2.18396 | +0.023% |
| fmax (GHz) | 12.2528 | 12.2613 | +0.069% |
| overlap_min | 0.59111 | 0.59100 | -0.018% |

**Settling.** A scratch copy with every settling time and cycle count doubled, at tt
(schematic), moved fmin by -0.006% (2.18332 GHz), fmax by -0.023% (12.2499 GHz) and
overlap_min by +0.17% (0.59213), towards the long runs' 0.592.

# Loop bench: CPU time against the 20-minute budget (not met)

**Failure.** The loop bench must stay within 20 CPU-minutes a corner, side block runs
included, while it keeps 64 closed-loop reference cycles (32 locked after a settling that
may take five times the first loop's). It takes 28 to 35 minutes:

| corner | band pick | open-loop passes | closed loop (64 cycles) | block runs | whole bench |
|---|---|---|---|---|---|
| tt | 1.1 | 3.5 | 22.6 | 4.4 | 32.0 |
| slow | 1.1 | 4.5 | 25.4 | 4.7 | 35.0 |
| fast | 1.2 | 4.3 | 20.3 | 5.2 | 30.0 |
| tt, first pump | 1.1 | 3.6 | 21.1 | 2.2 | 27.6 |

The figures are CPU-minutes (user and sys) from the bench's own split and, for the passes,
from ngspice's `rusage time` in each pass's log, so the rows need not add up exactly. The
runs are `signoff sim signoff/autssp.toml loop --corner X` on the schematic, commit 6ba1433
with the working tree of the bandwidth redesign (sampler pump at 1/8 of the first pump's
current, C1 70 pF), on two cores. The tt run predates the per-pass print, so its passes are
taken from the study run of doc/notes/loop-step-halving.md, which ran the same decks to the
same time points. The last row is the same bench at tt on commit 6ba1433 with the first pump
and filter and the cheaper block runs of the working tree.

**Cause.** The time goes into device evaluation, and it follows the number of time points.
In a 3 ns piece of the tt run's last open-loop pass, ngspice spent 11.1 s of 12.4 s loading
the matrix (the BSIM-CMG devices) and 0.7 s factoring and solving it. Every pass takes about
four Newton iterations a time point, and neither reltol 2e-3 nor vntol 10 uV changed that
(14032 and 13968 iterations against 14266 for the same 12 ns pass). A time point costs about
16 ms.

The closed loop at tt has 86063 time points. Of them, 65411 lie outside the breakpoint
windows, nearly all at the 4 ps cap, and 20651 inside the windows, which span 9.3 ns of the
262 ns (2.2 points a picosecond with breakpoints 2 ps apart). The cap can't be raised: the
same 12 ns pass stopped at a NaN iterate ("timestep too small", step 1e-23 s) 82 ps into the
run with an 8 ps cap and 0.73 ns in with a 6 ps cap. A 5 ps cap ran it with 17% fewer points
at tt, but that is a picosecond short of a cap that stops, and the fast corner was not
tried.

**Fix.** Partial. The breakpoints went from 1 ps to 2 ps apart, which halves the points
inside the windows and takes 4 of 26.6 CPU-minutes off the closed loop at tt
(doc/notes/loop-step-halving.md has the study that shows the figures do not move). The first
open-loop pass takes breakpoints over 1 ns after each edge of its single pulse, in place of
the whole period after it. The block runs go in a child process beside the transistor
passes, so the bench's wall time grows little, and the bench prints the CPU split.

What is left does not fit. The 64-cycle closed loop alone takes 20 to 25 CPU-minutes. Within
20 minutes for the whole bench it would have to shed half its time points, and neither the
cap nor the windows can give that much. Smaller savings remain in the open-loop passes: they
start the reference at 6 ns, of which half may do for the ring and the bias (not tried), the
first one's windows could end 0.6 ns after each edge (the slowest group, DLB rising at slow,
comes 513 ps after its source edge), and the second pass could go if the oscillator bench's
gain is trusted for the first step. Together these are about 2.5 CPU-minutes a corner.

The slower loops of redesign attempts 2 and 3 were not landed
(doc/notes/loop-bandwidth-redesign.md), and the loop settles its step in about 6 cycles, so
the closed loop now runs 48 reference cycles. With 56 the bench took 28.5, 27.4 and 31.0
CPU-minutes at tt, slow and fast in CI (`bash .ci/run` on a clean clone of commit 2c4bbc4,
closed loops of 25.2, 24.4 and 26.6 minutes), and the whole CI run 157 CPU-minutes against
its 150. The locked windows held 49 to 52 of the 56 cycles, so 48 still leave at least 41.
The budget of 20 CPU-minutes a corner is still not met.

Two of the smaller savings were then tried, with the closed loop cut from 48 to 44 cycles, in
one run a corner (`signoff sim signoff/autssp.toml loop --corner X`, the three corners at
once on two cores each, working tree of commit 4505c43). The first pass's windows end 0.7 ns
after each edge, and the reference started at 3 ns in place of 6 ns:

| corner | open-loop passes | closed loop (44 cycles) | whole bench | locked_cycles | spe_ps | step_error_pct |
|---|---|---|---|---|---|---|
| tt | 2.7 | 15.9 | 22.0 | 41 | 2.09 | 24.2 |
| slow | 2.8 | 14.7 | 20.4 | 41 | 3.28 | 16.5 |
| fast | 2.9 | 17.7 | 24.5 | 40 | 1.65 | 13.7 |

The open-loop passes took half their time, but at tt the closed loop's first phase error
came out 15.4 ps where the placement asked for 20 ps, and the step error rose from 17.5% to
24.2%, over the specification's 20%: the model rings by about 1.5 ps from cycle to cycle
where the transistors settle, and a smaller step makes that a larger share. The reference
is back at 6 ns. The 0.7 ns windows and the 44 cycles stay; the locked windows held 40 to 41
of the 44 cycles.

Later, with CI at 189 CPU-minutes against 150 (commit 5535839), the closed loop went from 44
to 41 cycles, the least that holds the step error's 40 with a window of 32 locked cycles.
Each corner then ran once with the tree of commit 0ea3af4 and the closed loop at 4 ps, and
once with a step cap by process (`signoff sim signoff/autssp.toml loop --corner X`, four runs
at once beside other jobs, so the CPU times read about a fifth high):

| corner | cap | closed-loop points | spe_ps | locked_cycles | spur_dbc | step_error_pct | vctrl_lock_v |
|---|---|---|---|---|---|---|---|
| tt | 4 ps | (41 cycles) | 2.086 | 35 | -61.4 | 17.14 | 0.3196 |
| tt | 5 ps | 47618 | 2.107 | 35 | -55.1 | 16.77 | 0.3217 |
| slow | 4 ps, 44 cycles (CI) | 60040 | 3.089 | 41 | -59.3 | 19.25 | 0.3420 |
| slow | 6 ps | 42545 | 3.165 | 36 | -58.0 | 21.66 | 0.3502 |
| fast | 4 ps | (41 cycles) | 1.613 | 36 | -58.2 | 20.71 | 0.3608 |

At 4 ps the 41-cycle run repeats the 44-cycle figures (spe_ps 2.087 and 1.614 in CI). The
larger caps cut the closed loop's points by a fifth (tt) and 29% (slow), but the ring's
trapezoidal error grows with the step (about 2.8 / n^2 of the period at n steps a period),
so the simulated ring runs slower and the loop locks 2 mV (tt) and 8 mV (slow) higher. That
moved the step error at slow by 2.4 points and the spur at tt by 6 dB, more than a change of
numerics may move a figure. 5 ps stopped at a NaN iterate at fast (0.2 and 1.2 ns into two
passes), and 6 ps at tt 82 ps into a 12 ns pass. The cap stays at 4 ps. The lines that were
tried, in autssp/bench_loop.py:

    T_MAX = {"ff": 4e-12, "tt": 5e-12, "ss": 6e-12}
    T_MAX_SAFE = 4e-12
    SETTINGS = ((BREAK_STEP, 1.0, None), (BREAK_STEP / 2, 2.0, T_MAX_SAFE))
    # in _deck: cap = cap or T_MAX.get(c.process, T_MAX_SAFE), passed to the tran line

KLU in the loop decks took 3.4% off a 12 ns pass at fast, but the first pass's operating
point then stopped on a singular matrix at tt and fast, so the decks keep the default solver.

## Coarser windows at the edges that set no phase figure (tried, left out)

With CI at 193 CPU-minutes, the groups of edges that set no phase figure were given wider
breakpoints and narrower margins, in the closed loop alone (the open-loop passes kept theirs,
so the preset stayed CI's to the last digit). The lines tried, in autssp/bench_loop.py, with
`_windows` taking the table and returning a spacing with each span and `_breakpoints` using
it:

    LOOP_WINDOWS = {"rise": (2e-12, 15e-12, 20e-12),   # spacing, lead, trail (s)
                    "fall": (3e-12, 10e-12, 10e-12),
                    "end": (2e-12, 10e-12, 20e-12),
                    "back": (3e-12, 10e-12, 10e-12)}

The closed loop took 51.5k to 51.8k time points in place of 55.7k to 56.0k (8% fewer,
about 1.8 CPU-minutes a corner). Each corner ran once (`signoff sim signoff/autssp.toml loop
--corner X`, the three at once, commit dc0903f, schematic), against CI on commit 5ea188d:

| corner | spe_ps | locked_cycles | step_error_pct | tail_error_pct | transistors, cycles 1-8 (ps) |
|---|---|---|---|---|---|
| tt | 2.081 (2.086) | 35 (35) | 5.40 (5.64) | 97.2 (98.1) | 15.31 8.52 1.40 1.57 3.69 2.11 1.81 2.66 (15.41 8.73 1.47 1.66 4.54 2.07 1.81 2.73) |
| slow | 3.070 (3.088) | 38 (38) | 9.51 (8.92) | 24.9 (27.2) | 15.85 9.09 2.33 2.12 3.03 3.95 3.51 2.94 (15.97 9.33 2.38 2.11 3.00 3.98 3.61 3.00) |
| fast | 1.596 (1.613) | 36 (36) | 7.68 (6.12) | 2725 (454) | 17.53 14.23 10.39 6.45 1.45 1.57 1.55 1.59 (17.65 14.48 10.73 6.86 1.54 1.39 1.96 1.48) |

spe_ps moved by 0.02 ps at most, but the step's first cycles moved by up to 0.85 ps (tt,
cycle 5), and at fast the period-2 ringing of the tail, which 1 ps breakpoints keep within
0.06 ps (doc/notes/model-loop-gain.md), all but went. A change of numerics that moves the
transistors' trajectory by ten times what halving the step does is not taken, so the
windows stay as they are. A first run that coarsened the open-loop passes as well moved the
preset by up to 0.28 mV and the fast step error to 27.9% (doc/notes/loop-preset-sensitivity.md).

# Loop bench: phase figures against the time step at the buffer's edges

The loop bench places breakpoints every 2 ps over each group of the reference buffer's edges
(doc/notes/loop-fast-timestep.md), and ngspice then takes steps of 0.32 ps there (median;
95% of them under 1.02 ps). Elsewhere the cap is 4 ps. With 1 ps breakpoints the median step
at the edges is 0.17 ps (95% under 0.51 ps), so the step halves. To show that spe_ps and
locked_cycles do not depend on that step, the bench's study mode runs the closed loop twice
from the same open-loop passes: once as in CI and once with breakpoints every 1 ps over the
same windows. Both runs use the same preset, the same start phase and the same settings
otherwise. The tolerance is 0.2 ps on spe_ps and 2 cycles on locked_cycles.

    make loop-steps C=tt

which runs `AUTSSP_LOOP_STUDY=steps signoff sim signoff/autssp.toml loop --corner tt`. The
study prints the CI run's figures, then pe_first_ps, locked_cycles and spe_ps of the
half-step run (suffix _half_step), then spe_shift_ps and locked_cycles_shift.

## Results

Schematic, transistor closed loop at N = 31, 7.75 GHz, 64 cycles, on commit 6ba1433 with
the working tree of the bandwidth redesign (sampler pump at 1/8 of the first pump's
current, lpf R1 1.3 kOhm, C1 70 pF, C2 1.5 pF), tt, run on two cores:

| figure | 2 ps breakpoints | 1 ps breakpoints | shift | tolerance |
|---|---|---|---|---|
| spe_ps | 19.431 ps | 19.561 ps | 0.130 ps | 0.2 ps |
| locked_cycles | 5 | 5 | 0 | 2 |
| pe_first_ps | 20.152 ps | 20.144 ps | 0.008 ps | |
| largest per-cycle phase-error difference, first 40 cycles | | | 0.133 ps | |
| largest per-cycle phase-error difference, 64 cycles | | | 0.183 ps | |
| time points (inside the windows) | 86063 (20651) | 107329 (41731) | | |
| CPU time of the closed loop | 22.6 min | 26.6 min | | |

The loop did not settle with that pump (doc/notes/loop-step-pull-in.md), so spe_ps here is
the mean of the last 32 cycles of a drifting error and not a static phase error. The
difference between the two runs stays within 0.02 ps for the first 16 cycles and then grows
slowly to 0.18 ps, as a loop that hardly corrects lets a small frequency difference add
up. Both shifts are within the tolerance, but a locked loop would give a sharper test, and
this study should be repeated once the loop settles.

The study was repeated on the first pump and filter, whose loop settles, with 2 ps and 1 ps
breakpoints (`make loop-steps C=tt` on commit 2c4bbc4, 56 cycles, schematic):

| figure | 2 ps breakpoints | 1 ps breakpoints | shift | tolerance |
|---|---|---|---|---|
| spe_ps | 2.080 ps | 2.046 ps | 0.034 ps | 0.2 ps |
| locked_cycles | 49 | 49 | 0 | 2 |
| pe_first_ps | 19.874 ps | 19.869 ps | 0.005 ps | |

The same run gave step_error_pct 17.5 against the 2 ps run. The slow and fast corners were
not studied with 2 ps breakpoints.

An earlier study of the same kind compared 1 ps and 0.5 ps breakpoints with the first pump
and filter (56 cycles, commit 7afe279 with its working tree). It moved spe_ps by 0.0018 ps
at tt and 0.0091 ps at fast and left locked_cycles unchanged, with at most 0.057 ps between
the two runs in any cycle.

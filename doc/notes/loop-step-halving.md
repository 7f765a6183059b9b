# Loop bench: phase figures against the time step at the buffer's edges

The loop bench places breakpoints every 1 ps over each group of the reference buffer's edges
(doc/notes/loop-fast-timestep.md), and ngspice then takes steps of 0.16 ps (median; 95% of
them under 0.51 ps) there. Elsewhere the cap is 4 ps. With 0.5 ps breakpoints the median
step at the edges is 0.088 ps (95% under 0.26 ps), so the step halves. To show that spe_ps and locked_cycles do not depend on that
step, the bench's study mode runs the closed loop twice from the same open-loop passes: once
as in CI and once with breakpoints every 0.5 ps over the same windows. Both runs use the
same preset, the same start phase and the same settings otherwise. The tolerance is 0.2 ps
on spe_ps and 2 cycles on locked_cycles.

    AUTSSP_LOOP_STUDY=steps signoff sim signoff/autssp.toml loop --corner tt --out build/loop-steps-tt

The study prints the CI run's figures, then pe_first_ps, locked_cycles and spe_ps of the
half-step run (suffix _half_step), then spe_shift_ps and locked_cycles_shift.

## Results

Schematic, transistor closed loop at N = 31, 7.75 GHz, lpf R1 1.3 kOhm, C1 50 pF, C2 2.5 pF,
refbuf as drawn (commit 7afe279 with this change's working tree). The tt study ran an
earlier state of the bench (48 closed-loop cycles, the preset from two open-loop passes).
The fast study ran the bench as it stands (56 cycles, the preset from a third secant step).

| corner | figure | 1 ps breakpoints | 0.5 ps breakpoints | shift | tolerance |
|---|---|---|---|---|---|
| tt | spe_ps | 0.5616 ps | 0.5634 ps | 0.0018 ps | 0.2 ps |
| tt | locked_cycles | 22 | 22 | 0 | 2 |
| tt | largest per-cycle phase-error difference, 48 cycles | | | 0.018 ps | |
| fast | spe_ps | 1.5636 ps | 1.5545 ps | 0.0091 ps | 0.2 ps |
| fast | locked_cycles | 50 | 50 | 0 | 2 |
| fast | largest per-cycle phase-error difference, 56 cycles | | | 0.057 ps | |

The closed loops took 80953 and 112766 time points at tt, 94196 and 130832 at fast. The
whole tt study took 38.0 CPU minutes of ngspice (24 minutes of wall time, the two closed
loops side by side) and the fast one 55 CPU minutes (36 minutes), which include block runs
for a model comparison that came after the figures and is not part of the bench. The slow
corner was not studied.

In the tt study spe_ps averages the last 32 cycles because only 22 were locked, so it mixes
the end of the settling undershoot with the locked cycles. The mean phase error of the last
20 cycles reads 2.023 ps and 2.019 ps there. doc/notes/loop-preset-tail.md has the cause
and the fix of that undershoot.

# Model bench: the loop's two gain conditions read off the block runs (open)

**Failure.** The loop meets neither condition of its gain. The sampled loop crosses over at
33-71 MHz with 23-53 deg of margin against 8-20 MHz and 50 deg, and the hold range is
below twice the FLL's residual at hand-over at every corner and ratio. These figures come
from the model on the corner's block runs (schematic), not from a transistor run of the
closed loop.

**Runs.** `signoff sim signoff/autssp.toml model --corner X --out build/md-X` at tt, slow
and fast on commit 29fbd72, with the block runs' pool set to two ngspice processes instead
of three (which changes no figure). The model bench took 11.3, 10.6 and 13.1 CPU-minutes.

## Figures over N = 16..31

| figure | tt | slow | fast |
|---|---|---|---|
| bw_mhz, sampled | 52.7-69.7 | 38.0-55.3 | 33.2-71.3 |
| pm_deg, sampled | 22.9-32.8 | 24.3-36.2 | 28.0-52.9 |
| f_c, continuous with a half-period delay (MHz) | 48.2-60.3 | 36.4-51.0 | 31.5-59.8 |
| margin, continuous (deg) | -5.3 to +9.3 | -2.5 to +16.6 | 5.1-38.2 |
| pole_magnitude | 0.938-0.939 | 0.955-0.956 | 0.904-0.911 |
| \|z\| of the complex pair | 0.56-0.57 | 0.66-0.67 | 0.42-0.43 |
| Q' (fC/ps) | 2.84-3.81 | 2.36-3.03 | 2.36-2.89 |
| loop_gain_per_cycle | 1.66-2.33 | 1.28-2.17 | 0.85-1.91 |
| gain_spread | 1.41 | 1.70 | 2.25 |
| Q_sat, plateau / floor (fC) | +5.6 / -7.7 to -7.9 | +10.4 to +11.3 / -11.9 to -14.5 | +3.5 to +3.6 / -4.9 |
| df_hold_mhz | 3.51-6.77 | 5.85-15.5 | 1.66-4.17 |
| handover_mhz (worst N) | 4.95 (N = 30) | 9.03 (N = 29) | 3.03 (N = 31) |

The plateau's charge is the smaller sign at every corner and ratio, so df_hold comes from
the early side. The largest pole is the real one near exp(-T_ref / (R1 C1)), the integral
path's settling, and the ringing is the complex pair's, which the log lists.

## What the figures show

The sampled loop reads 20-30 deg more margin than the continuous form at these
crossovers, because the pump's 210-400 ps pulse lags far less than the half-period delay
stands for (doc/model.md). Even so the margin misses 45 deg at every ratio at tt and slow
and at 13 of 16 at fast, and the crossover is 1.7-3.6x the window's top.

The gain per cycle a sits at 0.85-2.33 where 8-20 MHz needs 0.2-0.5. One cut a corner would
have to lie within 4.7-8.3x at tt, 4.3-6.4x at slow and 3.8-4.3x at fast. The spread over N
alone is 1.4-2.2, mostly from K_vco, which the band search leaves between
1.45 and 4.5 GHz/V depending on where VCTRL falls in the band (at tt, N = 31 lands in
band 16 at 0.417 V with 2.75 GHz/V). Over corners and N together a spans 0.85-2.33, 2.7:1,
more than the 2.5:1 that the window allows.

The FLL hands over with 0.7-9 MHz of frequency error in the model (worst at slow, where the
cold start at N = 29 leaves CHECK still 9 MHz off and falling). Twice that is 9.9 / 18.1 /
6.1 MHz at tt / slow / fast, against a smallest hold range of 3.5 / 5.9 / 1.7 MHz, and the
sampler's kick on the ring comes on top. The sampler loop in the model still pulls in
(every ratio locks at every corner), because the integral path keeps adding the saturated
charge each cycle while the phase error stays within half a period (37 ps of the 64 ps
at slow, N = 29, in a rerun of that cold start that printed its records), but the
large-signal condition of the plan does not hold.

## Fix

Open. The redesign must cut a by 4-12x while Q_sat stays or grows, and the FLL's residual
must come down (or DZW widen only after the sampler loop has pulled in), before the two
conditions can hold together.

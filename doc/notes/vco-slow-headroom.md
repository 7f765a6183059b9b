# vco: 2% of headroom at the top of the slow corner (fixed)

**Failure.** At the slow corner the fastest band (code 0) reached 7.915 GHz at VCTRL
0.50 V (osc bench, CI on commit ba93a43, schematic), only 2% over the 7.75 GHz that
range_high needs, and the loop locked in code 0 at 0.39 V. Wire loads above the estimate
would take most of that margin. The row slow_headroom (8.14 GHz at slow, 5% over 7.75 GHz)
now holds the corner to a margin.

**Cause.** At code 0 every bank switch is off, but each bank capacitor still hangs on its
ring node in series with the drain capacitance of its off switch. With 2 fins a unit, the
126 off fins on each node and the 5.5 fF fixed capacitor add to code 0's load beside the
ring's own devices. We split the two in a hand-written copy of the osc bench's deck (code 0,
VCTRL 0.50 V, slow, the same time step for every row, schematic):

| bank switch | fixed capacitor | code 0 at slow |
|---|---|---|
| 2 fins a unit (before) | 5.5 fF | 7.918 GHz |
| 1 fin a unit | 5.5 fF | 8.294 GHz |
| 2 fins a unit | 5.0 fF | 8.276 GHz |
| 1 fin a unit (now) | 5.0 fF | 8.688 GHz |

**Fix.** The bank switches are 1 fin a unit and the fixed capacitor is 5.0 fF on each
node (spice/vco.sp, commit c10eb55). One fin still gives an R_on C of about 3 ps on its
unit capacitor, far below the period of any band whose switches are on. Less fixed
capacitance makes the bank's steps larger. At slow the first step is 3.3% (3.0% at tt) and
the largest, at the carry from code 7 to 8, grew from 5.3% to 5.8% (0.50 V, hand runs of
the same deck). The least overlap stays at 0.48 band or more, and every band tunes by 7.7%
(code 63, slow) to 15.2% (fast) over VCTRL 0.20-0.50 V (read from the osc bench's runs).
In the same hand-written deck with every wire load doubled (wireload 2), code 0 at slow reads
8.054 GHz, against 7.399 GHz with the old bank. The wire-load study at every corner is not
run.

## Results

Schematic figures from `signoff sim signoff/autssp.toml BENCH --corner X --out
build/ring-BENCH-X`, one bench at one corner at a time, against CI's figures on commit
ba93a43. Commits c10eb55 and 2747b15 differ only in comments and in the row slow_headroom.
Commit 3dd0f5d changes the block runs' sampler pilot (below). The model bench at fast ran on
2747b15, and both of its pilots began with settled cycles, so 3dd0f5d does not change its
figures (a second run on 0d8eaca printed the same figures). The same holds for the loop bench, whose block runs measure only the lock band's
curve.

| bench | figure | tt | slow | fast | CI on ba93a43 (tt / slow / fast) | commit |
|---|---|---|---|---|---|---|
| osc | fmin_ghz | 2.216 | 1.334 | 3.818 | 2.183 / 1.313 / 3.765 | c10eb55 |
| osc | fmax_ghz | 13.43 | 8.688 | 20.30 | 12.25 / 7.915 / 18.62 | c10eb55 (slow again on 3dd0f5d) |
| osc | overlap_min | 0.566 | 0.479 | 0.622 | 0.591 / 0.505 / 0.646 | c10eb55 |
| div | headroom | 1.3 | 1.3 | 1.3 | 1.3 / 1.3 / 1.3 | c10eb55 (slow on 2747b15) |
| loop | band code at lock | 15 | 2 | 37 | 13 / 0 / 35 | 2747b15 (slow on c10eb55) |
| loop | vctrl_lock_v | 0.320 | 0.342 | 0.361 | 0.349 / 0.393 / 0.359 | as above |
| loop | locked_cycles (of 44) | 40 | 41 | 39 | 40 / 40 / 40 | as above |
| loop | spe_ps | 2.100 | 3.074 | 1.617 | 2.064 / 3.263 / 1.618 | as above |
| loop | spur_dbc | -62.23 | -59.11 | -58.99 | -62.29 / -62.99 / -60.87 | as above |
| loop | power_mw | 0.505 | 0.417 | 0.654 | 0.509 / 0.420 / 0.655 | as above |
| loop | step_error_pct | 15.73 | 19.21 | 15.47 | 18.96 / 10.27 / 14.03 | as above |
| model | bw_mhz, N = 16..31 | 65.1-88.8 | 34.5-64.5 | 61.9-115.9 | 53.6-94.7 / 34.0-67.8 / 58.0-116.9 | 3dd0f5d (fast on 2747b15) |
| model | pm_deg, N = 16..31 | -35.4 to -10.7 | -18.0 to 19.4 | -52.1 to 2.8 | -41.1 to 2.7 / -21.5 to 20.2 / -53.1 to 7.2 | as above |
| model | lock_us (N = 31) | 2.556 | 2.208 | 2.840 | 2.37 / 2.42 / 2.92 | as above |
| model | locked_n | 16 | 16 | 16 | 16 / 16 / 16 | as above |
| model | jitter_ps | 0.750 | 0.920 | none, linear loop unstable | none / 0.904 / none | as above |

The slow corner gained 9.8% at its top end, tt 9.6% and fast 9.0%. The divider still
divides at 1.3 times fast's 20.3 GHz. The model's cold start at N = 31 picks band 16 at tt,
2 at slow and 38 at fast. At tt its linearised loop at N = 31 is now stable (closed-loop
poles at |z| 0.94 and 0.58), so the model bench prints a jitter estimate there. The jitter
figures use BSIM-CMG's default noise parameters, because the kit's cards have no noise
section. The static phase error is unchanged within 0.2 ps and stays open at tt and slow.

## Step error at slow

The model's step error at slow rose from 10.3% to 19.2%, under the 20% limit. Its largest
difference is at cycle 5 (model 6.23 ps, transistors 2.98 ps). The loop now locks at slow in
band 2 at 0.342 V, on the steep part of the ring's tuning curve. The model interpolates each
band linearly between its block runs at VCTRL 0.15, 0.25, 0.35, 0.45 and 0.55 V, and band
2's slope there falls from 3.57 GHz/V below 0.35 V to 2.16 GHz/V above it, 8 mV above the
lock value. The transistor core's own gain at lock is 3.12 GHz/V. Running the model again on
the same block runs of the loop bench at slow (a hand run, not a bench), with band 2 and its
neighbours taken through a monotone cubic through the same five points, gave 3.23 GHz/V at
0.34 V and a step error of 13.8%. The rise therefore comes from the model's coarse
oscillator table near the knot, not from the ring. The model is left as it is, since its
row holds.

## Sampler pilot at slow (fixed)

**Failure.** The first model bench at slow on this ring stopped with "sampler, band 22: the
held value never crosses 0.358 V". Its coarse pass landed the sampling edges 14 to 37 ps
ahead of the ring's crossing, each about 7 ps further ahead than the one before, so no
point fell near the crossing of the lock level.

**Cause.** The pilot run fits the ring's period from the undisturbed crossings after
0.4 ns. At band 22 and 0.365 V (4 GHz at slow) the ring's first cycle after its start from
0 V still ran 16% short (210.6 ps against 249.4 ps), and the fit read 246.9 ps. Every later
edge moved by that error times the number of periods between the edges. In the osc bench's
deck at the same point, the first cycle runs 12% short on this ring and ran 2.8% short on
the old one. The pilots of the lock band at every corner
start settled.

**Fix.** The fit begins at the first period within 1% of the median (autssp/blocks.py,
commit 3dd0f5d). On the failed pilot it reads 249.0 ps. Only the pilots with a short first
cycle change, which in these runs were the 4 GHz curves at tt (3.8% short) and slow.

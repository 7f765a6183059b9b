# Loop redesign on paper: a cut sampler pump, a gain code from the band, and the budgets

The redesign keeps the filter, the ring, the pulse and the first pump's full current, and
cuts only the sampler pump's charge slope near lock. The pump becomes two steering pairs on
the same summing nodes. A degenerated pair is linear over +-0.1 V of VSAM around the lock
level, with a slope k times lower than the first pump's. A second pair steers only beyond
that range and brings back the first pump's own slope and its saturated charge, so the hold
range Q_sat R1 K_vco f_ref stays where it is today while the gain per cycle falls by k. A
3-bit code sets k between 4.04 and 7.71, and the logic takes it from BAND[5:3] of the band
that the search found.

In the model this puts every ratio at every corner between 8.6 and 19.2 MHz with 59.0 to
64.1 deg of margin, and N = 31 at tt at 11.4 MHz. It leaves four things open, each with the
figure it needs below: the gain spread is 2.49:1 against 2:1, the hold range is below twice
the disturbances at most ratios, the pump's pulsed offset must fall four- to ninefold before
the cut can hold at all, and the sampler's own part of the static phase error must fall
below attempt 2's at slow.

Every figure here comes from the model (autssp/route.py, the loop model of autssp/loop.py
and the logic in Icarus) on the model bench's block runs in CI on commit ade1ad9
(schematic), unless a row names another note. No circuit was changed and no ngspice run was
made for this note. The runs are listed at the end.

## The route in the model

`route.compressed_pump(params, k)` reshapes the measured pump table (charge per pulse
against VSAM, one column per VCTRL level) column by column. Around each column's lock level
v0, the held value at which one pulse cancels a period of leakage, the charge is a straight
line through the lock charge with the measured slope at v0 divided by k, over +-0.1 V.
Beyond the knee the measured curve carries on, moved out by 0.1 V, which is how the second
pair behaves. The lock level and its VSAM do not move, so neither does the sampler's lock
offset. Everything else in the parameters is the block runs'. The small-signal figures come
from `linear.SampledLoop` and `linear.hold_range` exactly as the model bench computes them.
The cold starts run the logic around the edge-by-edge model on the reshaped table
(`route.cold_starts`, with benches/logic/cold_trace.py keeping each period after SSEN
rises). The model's pump has no code input, so the ratios that share a k run together on
their own parameter file. Every cold start ended in a band of the k it ran with.

Two other shapes were tried in the same function and are rejected:

- A pump degenerated over the whole swing (`--whole-swing`) reaches only a quarter to a
  half of the charge, because the held value swings only 0.23 V below the lock level (tt,
  N = 16) and at most 0.32 V above it within the pump table, and a line of a quarter to an
  eighth of the slope does not saturate inside that. The hold range falls to
  1.05-2.95 / 1.37-3.74 / 1.06-2.01 MHz at tt / slow / fast, which is the failure of
  attempts 2 and 3 over again.
- The measured curve stretched from the knee to the table's end kept Q_sat, but the first
  pump saturates about 0.12 V above the lock at tt, so the stretch made the section just
  past the knee 3.9 times steeper than the measured curve. The moved curve's slope never
  exceeds the first pump's.

The linear range of +-0.1 V is about the widest that the held value allows. At tt, N = 16 (4
GHz), the held value's floor lies 0.23 V below the lock level, and the second pair needs
about 0.12 V past the knee to reach its full charge. With +-0.2 V the floor-side charge at
that ratio fell from 5.3 to 2.4 fC and its hold range from 4.4 to 2.0 MHz. At N = 31 the
+-0.1 V span is +-1.2, +-1.9 and +-1.0 ps of phase at tt, slow and fast (82, 53 and 101
mV/ps of held slope), and the line holds 0.79, 0.90 and 0.42 fC at the knee. With +-0.05 V
and +-0.15 V the small-signal figures are the same and the slowest cold lock at slow is
2.700 and 2.704 us.

## Gain code

Each range's k puts the gains per cycle measured there (the first pump, cut 1) on 0.316, the
geometric middle of 0.2-0.5, in the geometric mean of their extremes (`route.size_code`).

| BAND[5:3] | bands | k | tt ratios | slow ratios | fast ratios |
|---|---|---|---|---|---|
| 0 | 0-7 | 5.01 | | 25-31 | |
| 1 | 8-15 | 5.51 | | 20-24 | |
| 2 | 16-23 | 5.86 | 26-31 | 16-19 | |
| 3 | 24-31 | 7.71 | 21-25 | | |
| 4 | 32-39 | 6.68 | 18-20 | | 30-31 |
| 5 | 40-47 | 6.63 | 16-17 | | 26-29 |
| 6 | 48-55 | 4.38 | | | 22-25 |
| 7 | 56-63 | 4.04 | | | 16-21 |

The logic latches GAIN[2:0] = BAND[5:3] of the band in use when SSEN rises and holds it
while SSEN is high, so that the search's trial bands never reach the pump. Every restart
(a band step after VLO or VHI, a write to NDIV or CTRL.EN, AUTO_RELOCK) latches it again,
and a forced band sets it the same way. The code reaches the pump through kit inverters.

| corner | a | f_c (MHz) | margin (deg) | largest pole | spread of a over N | first pump: a, f_c, margin |
|---|---|---|---|---|---|---|
| tt | 0.27-0.50 | 11.0-19.2 | 59.0-63.6 | 0.917-0.932 | 1.83 | 1.68-3.31, 53-99 MHz, 9.5-32.5 deg |
| slow | 0.22-0.40 | 8.6-15.1 | 59.0-64.1 | 0.942-0.951 | 1.85 | 1.28-2.17, 38-55 MHz, 24.3-36.2 deg |
| fast | 0.20-0.47 | 8.7-18.9 | 59.3-62.2 | 0.827-0.895 | 2.34 | 0.85-1.92, 33-71 MHz, 28.0-52.9 deg |
| every corner | 0.200-0.500 | 8.6-19.2 | 59.0-64.1 | | 2.49 | 0.85-3.31 (3.88:1) |

N = 31 at tt sits at 11.4 MHz, inside 10-12 MHz. The spread misses 2:1. Range 5 holds tt
at N = 16-17 and fast at N = 26-29 on the same bands, and it spans 2.49:1 alone, so the code
can only centre it, and it then fills the 8-20 MHz window exactly (0.200 and 0.500). A
lock point that moves within its band moves a with the local tuning slope (next section),
so this code has no margin left. A code from the band and N together does better: the band
that the ring would need at 16 f_ref, BAND + round(40 ln(N / 16)), reads the corner
(21-28 at slow, 41-43 at tt, 63-67 at fast here), and with it the spread falls to 2.24:1,
set by fast alone. Neither reaches 2:1 before the tuning is reworked.

The figures at every ratio, with the hold range and the cold starts of the later sections
(residual is the FLL's error at hand-over, lock the cold start's lock time, error the phase
error at the first sampling edge with SSEN high):

| N | tt: band, k | a | f_c | pm | df_hold | residual | lock (us) | error (ps) | cycles to 1 ps |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 43, 6.63 | 0.50 | 19.2 | 59.0 | 4.44 | -1.18 | 2.676 | -89.8 | 49 |
| 17 | 41, 6.63 | 0.36 | 14.1 | 62.5 | 3.57 | -1.17 | 2.776 | -72.4 | 53 |
| 18 | 38, 6.68 | 0.37 | 14.7 | 62.1 | 4.24 | -1.17 | 2.948 | -59.8 | 46 |
| 19 | 35, 6.68 | 0.44 | 17.0 | 60.7 | 5.33 | +3.06 | 2.536 | -15.1 | 38 |
| 20 | 33, 6.68 | 0.37 | 14.7 | 62.2 | 4.77 | +2.53 | 2.860 | -22.1 | 39 |
| 21 | 31, 7.71 | 0.37 | 14.5 | 62.3 | 5.70 | +3.46 | 2.388 | +0.4 | 35 |
| 22 | 29, 7.71 | 0.32 | 12.8 | 63.1 | 5.26 | -2.25 | 2.680 | -28.5 | 26 |
| 23 | 27, 7.71 | 0.34 | 13.4 | 62.8 | 5.81 | -4.06 | 2.536 | -60.6 | 53 |
| 24 | 25, 7.71 | 0.34 | 13.3 | 62.8 | 6.11 | -1.68 | 2.716 | -3.2 | 17 |
| 25 | 24, 7.71 | 0.27 | 11.0 | 63.6 | 5.13 | +3.14 | 2.764 | +16.7 | 25 |
| 26 | 22, 5.86 | 0.40 | 15.7 | 61.5 | 6.28 | -3.02 | 2.876 | -5.0 | 22 |
| 27 | 21, 5.86 | 0.38 | 14.8 | 62.1 | 6.12 | -2.80 | 2.380 | +0.5 | 25 |
| 28 | 19, 5.86 | 0.43 | 16.6 | 60.9 | 7.35 | +1.83 | 2.840 | +14.4 | 4 |
| 29 | 18, 5.86 | 0.37 | 14.6 | 62.2 | 6.61 | -2.32 | 2.920 | +20.1 | 33 |
| 30 | 17, 5.86 | 0.35 | 13.8 | 62.6 | 6.47 | +4.95 | 2.644 | -49.8 | 51 |
| 31 | 16, 5.86 | 0.28 | 11.4 | 63.5 | 5.47 | -2.27 | 2.932 | +31.2 | 42 |

| N | slow: band, k | a | f_c | pm | df_hold | residual | lock (us) | error (ps) | cycles to 1 ps |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 22, 5.86 | 0.24 | 9.6 | 63.7 | 5.51 | -2.79 | 2.552 | -73.7 | 58 |
| 17 | 19, 5.86 | 0.39 | 14.6 | 59.5 | 9.95 | -0.74 | 2.528 | -13.4 | 7 |
| 18 | 17, 5.86 | 0.36 | 13.7 | 60.4 | 9.83 | -4.01 | 2.204 | -63.8 | 16 |
| 19 | 16, 5.86 | 0.22 | 8.6 | 64.1 | 5.24 | -5.70 | 2.452 | +94.6 | 57 |
| 20 | 14, 5.51 | 0.36 | 13.8 | 60.3 | 10.38 | +1.26 | 2.544 | -36.3 | 48 |
| 21 | 12, 5.51 | 0.40 | 15.0 | 59.1 | 12.14 | -5.12 | 2.248 | -64.8 | 16 |
| 22 | 11, 5.51 | 0.38 | 14.3 | 59.8 | 12.09 | +5.65 | 2.116 | +51.7 | 32 |
| 23 | 10, 5.51 | 0.25 | 9.9 | 63.5 | 8.02 | -3.94 | 2.420 | +3.8 | 55 |
| 24 | 8, 5.51 | 0.38 | 14.4 | 59.7 | 13.47 | +1.22 | 2.600 | -5.8 | 28 |
| 25 | 7, 5.01 | 0.40 | 15.1 | 59.0 | 13.84 | +7.18 | 1.980 | -64.5 | 67 |
| 26 | 7, 5.01 | 0.26 | 10.3 | 63.3 | 8.63 | +2.70 | 2.700 | +29.4 | 9 |
| 27 | 6, 5.01 | 0.24 | 9.6 | 63.6 | 7.85 | -7.23 | 2.352 | -34.1 | 41 |
| 28 | 5, 5.01 | 0.24 | 9.7 | 63.6 | 8.36 | -8.50 | 2.512 | -13.4 | 62 |
| 29 | 4, 5.01 | 0.23 | 9.3 | 63.8 | 8.00 | -9.03 | 2.400 | -30.7 | 31 |
| 30 | 3, 5.01 | 0.30 | 11.6 | 62.3 | 12.24 | -2.03 | 2.376 | -53.5 | 48 |
| 31 | 2, 5.01 | 0.29 | 11.2 | 62.6 | 12.16 | +3.38 | 2.408 | +51.4 | 32 |

| N | fast: band, k | a | f_c | pm | df_hold | residual | lock (us) | error (ps) | cycles to 1 ps |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 63, 4.04 | 0.47 | 18.9 | 61.2 | 3.60 | +1.37 | 1.936 | -75.0 | 38 |
| 17 | 62, 4.04 | 0.31 | 12.8 | 62.0 | 2.45 | +1.90 | 2.664 | -61.5 | 34 |
| 18 | 61, 4.04 | 0.26 | 10.9 | 61.3 | 2.22 | +1.72 | 2.892 | -61.9 | 36 |
| 19 | 59, 4.04 | 0.30 | 12.5 | 62.0 | 2.62 | +1.98 | 2.712 | -44.7 | 36 |
| 20 | 58, 4.04 | 0.21 | 9.1 | 59.8 | 2.00 | +1.89 | 3.268 | -42.3 | 34 |
| 21 | 56, 4.04 | 0.27 | 11.3 | 61.5 | 2.59 | -1.24 | 3.204 | -53.3 | 47 |
| 22 | 54, 4.38 | 0.30 | 12.3 | 61.9 | 3.12 | +2.09 | 2.968 | -15.3 | 29 |
| 23 | 52, 4.38 | 0.31 | 12.9 | 62.1 | 3.38 | +1.51 | 2.992 | -23.7 | 30 |
| 24 | 50, 4.38 | 0.33 | 13.6 | 62.2 | 3.67 | -2.25 | 2.828 | -52.0 | 44 |
| 25 | 48, 4.38 | 0.34 | 13.9 | 62.2 | 3.85 | +2.47 | 3.076 | +16.4 | 9 |
| 26 | 47, 6.63 | 0.20 | 8.7 | 59.3 | 3.42 | +2.55 | 2.956 | +19.6 | 11 |
| 27 | 45, 6.63 | 0.21 | 9.2 | 59.9 | 3.72 | +2.45 | 3.132 | +18.9 | 9 |
| 28 | 43, 6.63 | 0.23 | 9.9 | 60.6 | 4.13 | +2.79 | 2.372 | +27.8 | 28 |
| 29 | 41, 6.63 | 0.24 | 10.3 | 60.9 | 4.37 | -2.12 | 3.180 | -8.5 | 6 |
| 30 | 39, 6.68 | 0.26 | 10.9 | 61.4 | 4.73 | +2.74 | 2.896 | +34.9 | 32 |
| 31 | 38, 6.68 | 0.23 | 9.7 | 60.5 | 4.35 | +3.03 | 2.960 | +29.0 | 30 |

f_c is in MHz, pm in deg, df_hold and residual in MHz.

## Disturbances after hand-over and the hold range

The sampler loop takes up two frequency errors once the FLL leaves:

- The FLL's residual, f - N f_ref over the period before SSEN rises, from the model's cold
  starts (one seed): 1.17-4.95 MHz at tt, 0.74-9.03 MHz at slow, 1.24-3.03 MHz at fast (per
  N in the tables). These are single draws. The sequencer's rule, 16 quiet cycles inside
  the narrow zone of +-D, bounds the residual at about 2 D f_out / (16 T_ref), which is
  12.4 / 19.7 / 8.1 MHz at 7.75 GHz with the measured D of 51 / 81 / 33 ps.
- The sampler's kick on the ring. Until its measurement against phase error lands we use
  the plan's two points from the loop bench: 0.9 MHz at the preset and 3.5 MHz at a 27 ps
  error (doc/notes/loop-step-pull-in.md). The model carries no kick.

The cut leaves the hold range where the first pump has it (3.51-6.77 / 5.85-15.48 /
1.66-4.17 MHz): the route gives 3.57-7.35 / 5.24-13.84 / 2.00-4.73 MHz, because the moved
curve adds the knee's charge at tt and fast and reads the slow plateau 0.1 V lower. Against
twice the disturbances it fails at most ratios:

| corner | df_hold >= 2 x (residual + kick), 0.9 / 3.5 MHz kick | Q_sat scale that would meet it | with no residual, kick alone |
|---|---|---|---|
| tt | 5 / 0 of 16 ratios | 1.81 / 2.62 | 0.50 / 1.96 |
| slow | 8 / 4 of 16 | 2.52 / 3.51 | 0.34 / 1.34 |
| fast | 0 / 0 of 16 | 2.79 / 5.39 | 0.90 / 3.50 |

The model still pulls in every ratio at every corner with no slip, from phase errors of up
to half a period at SSEN. The saturated pump takes df_hold at once through R1, and its
integral path then ramps the frequency at r = K_vco Q_sat f_ref / (C1 + C2), during which
the phase runs (e - df_hold)^2 / (2 r f_out). So the largest error that it takes before the
phase has run half a period is about df_hold + sqrt(r) (`route.pull_in`): 10.8-17.7 /
12.7-26.0 / 8.6-14.8 MHz, which clears residual plus 3.5 MHz by 6.1 / 3.5 / 3.2 MHz at the
worst ratio. The model has no kick, and attempt 3's pump pulled in in the model and lost the
step on the transistors at slow, so we keep the plan's factor of two as the design rule.

With today's residual, the rule needs 2.5 to 5.4 times the saturated charge, so the
hand-over must change first. The residual that the rule allows at the worst ratio is
df_hold / 2 - kick: 0.88 MHz at tt (N = 17), 1.72 MHz at slow (N = 19) and 0.10 MHz at
fast (N = 20) with the 0.9 MHz kick, and nothing with 3.5 MHz. Two ways to get there:

- A quieter hand-over, a quiet run of Q = 2 D f_out / (residual T_ref) cycles, needs up to
  124 (tt), 113 (slow) and 856 (fast) cycles. That is about 0.5 us at tt and slow, which
  the cold-lock budget (0.3 us for the FLL) does not have, and fast cannot be reached this
  way.
- DZW widened only once the sampler loop holds. SSEN rises with DZW low, the lock count
  (FLLACT quiet, the right count, VSOK in 60 of 64) runs with the narrow zone, and DZW
  widens when LOCK rises. The sampler loop then takes up the residual while the FLL still
  guards the frequency, and only the kick remains once the FLL leaves. VSOK alone cannot
  confirm the capture, because it is one-sided: in the route's traces a window of 16 cycles
  under 10 ps late is met within 0-30 cycles of SSEN even from -90 ps. The count restarts
  while the sampler loop pulls DIV through the narrow zone, so each ratio's lock comes later
  by up to its settling: adding the cycles to 1 ps to the lock times gives 2.78 us at slow
  (N = 16), 3.13 us at tt and 3.40 us at fast. It needs DIV's static skew against REFD at
  the sampler's lock inside the narrow zone at every corner and N, or the two loops fight.
  The skew is d_sample + d_div - d_refd - (lock offset), 157 / 185 / 139 ps, wrapped into
  one oscillator period:

| corner | narrow zone | skew over N = 16..31 | ratios inside |
|---|---|---|---|
| tt | +-51 ps | -93 to +28 ps | 20-31 |
| slow | +-81 ps | -63 to +56 ps | 16-31 |
| fast | +-33 ps | -112 to +10 ps | 24-31 |

  A replica of the DVI-to-DIV path (d_div is 141-191 ps over corners) in REFD's way to the
  PFD would bring the skew near zero at every N, and it must hold it within +-20 ps at every
  corner, which leaves 13 ps of the fast corner's zone.

With the second way, the rule reads df_hold >= 2 x kick. The 0.9 MHz kick is then met at tt
and slow, and at fast by 10% (2.00 MHz against 1.8 MHz at N = 20). The 3.5 MHz kick needs
1.96 / 1.34 / 3.50 times the route's smallest hold range. Part of that comes with the rework
of the next section: at fast, N = 20, the local tuning slope is 1.82 GHz/V against the
band's 2.69 GHz/V mean, and the first pump's shorter fast pulse saturates at 3.5-3.6 fC
against tt's 5.6 fC. The rest must come from the second pair's current. The kick's own
curve against phase error decides which of the two figures applies, since after the lock
count the phase error is within the VSOK window.

## The two spreads inside the gain (R35)

Today's gain spread at the cold starts' lock points (3.88:1) splits into three factors.
The gain at the band's mean tuning over 0.25-0.45 V (in place of the local slope) spreads
1.18-2.74, 2.3:1, mostly between corners. The local slope over that mean spreads 0.68-1.61,
2.4:1. Within one code range at one corner the mean-tuning gain spreads only 1.05-1.14, so
the code handles N. What it cannot handle is a corner that shares its bands with another
(1.57:1 for tt and slow at bands 16-23, 1.63-1.78:1 for tt and fast at bands 32-47) and the
local slope.

**Tuning slope within a band.** The model bench's oscillator curves have points 0.1 V
apart. The secants over 0.25-0.35 V and 0.35-0.45 V of the lock bands differ by 1.48-1.64
at tt, 1.64-1.76 at slow and 1.36-1.75 at fast. That grid loses the bend: on the loop
bench's 25 mV points the N = 31 lock band at tt falls from 5.5 to 2.75 GHz/V between 0.32
and 0.42 V (2.0:1), and at fast from 6.9 to 2.3 GHz/V between 0.32 and 0.44 V (3.0:1)
(doc/notes/model-tail.md, doc/notes/loop-bench-lock-grid.md). Of the 2.5:1 window (8-20
MHz) the 0.1 V secants take 54-62% in ratio, the 25 mV figures 76% at tt and 120% at fast.

**PULSE's width.** tau_p is 286 / 399 / 214 ps at tt / slow / fast, 1.86:1, which is 68% of
the window if the charge follows the width. It follows more than the width, because the
pump needs about 90 ps to turn on (doc/notes/loop-bandwidth-redesign.md), so the effective
width is 196 / 309 / 124 ps, 2.5:1. The measured charge slope at lock is 46 / 43-54 /
28-30 fC/V. Where tt and fast share bands (32-47), their gain at the mean tuning differs by
1.63-1.78:1. At band 38, for example, R1's spread gives 1.25 (rscale 1.0 against 0.8), the
pump's charge slope 1.63 (45.6 against 28 fC/V, the pulse), and the held slope and the
band's fractional tuning take 0.81 back. Where tt and slow share bands (16-23), the held
slope (82 against 56 mV/ps) and the band's fractional tuning (0.48 against 0.41 /V) give
most of the 1.57:1, which the ring's speed sets.

Targets, so that the code can reach 2:1:

| part | today | target | share of the 2.5:1 window |
|---|---|---|---|
| local tuning slope over 0.25-0.45 V, every band and corner | 2.0:1 (tt), 3.0:1 (fast) on 25 mV points | 1.3:1 | 29% |
| pump's charge (slope at VREF and Q_sat) against PULSE's width over 214-399 ps | follows tau_p - 90 ps, 2.5:1 | within 1.1:1 | 10% |
| pump's charge slope times R1 over rscale 0.8-1.2 | follows 1/rscale | within 1.1:1 | 10% |
| mean-tuning gain within one code range (corner and N) | 1.05-1.78:1 | 1.15:1 | 15% |
| product | 3.88:1 | 1.81:1 | |

The passives are crossed against the transistors at the crossings (slow transistors with
fast passives), so no code from the ring's speed can track R1: the pump's slope must follow
1/R1 by itself, for example from the constant-gm bias with R1's kind of resistor. With the
charge independent of the pulse and R1 tracked, the cross-corner part at shared bands is
the ring's own (held slope and fractional tuning), which the band-and-N code above reads.

## Static phase error at the route's Q'

At the route's gain the charge per picosecond of phase falls to 0.649 / 0.480 / 0.425 fC/ps
at N = 31 (0.511 / 0.429 / 0.398 fC/ps at the worst N), so 1 fC of pump offset is 1.5-2.0,
2.1-2.3 and 2.4-2.5 ps of the ring's own phase at tt, slow and fast. The loop bench reads
its phase error against SMP's kicked crossing, which shrinks offsets near lock to 0.50 /
0.85 / 0.32 of the ring's (doc/notes/model-tail.md, read at today's gain), and the row is
judged on that reading. The sampler's part below is read that way too.

| term (ps as the loop bench reads it, unless fC) | tt | slow | fast |
|---|---|---|---|
| sampler's own part, today's sampler (doc/notes/spe-split.md) | +2.29 | +3.44 | not split (loop bench 1.62 in all) |
| sampler's own part, attempt 2's sampler (doc/notes/spe-sampler-timing.md) | +1.4 | +1.9 | about +1.0 (loop bench, pump not split) |
| pump's pulsed charge at VSAM = VREF, systematic | -1.85 fC (split deck) | -1.61 fC (split deck) | -0.74 fC (pump bench, pulsed) |
| its worst seed, the DC bench's worst mismatch times a 9-10 fC pulse | +-0.16 fC | +-0.24 fC | +-0.17 fC |
| charge of the linear range at the knee | 0.79 fC | 0.90 fC | 0.42 fC |
| today's offset at the route, in the model | lock 1.68 ps earlier, a back to 1.20 (40.7 MHz, 41.4 deg) | 2.09 ps earlier, a 1.88 (50.0 MHz, 27.5 deg) | 1.13 ps earlier, a 1.78 (66.4 MHz, 31.0 deg) |
| +-0.2 fC at the route's Q', the ring's phase (model, N = 31 / worst N) | +-0.31 / +-0.39 | +-0.42 / +-0.47 | +-0.47 / +-0.50 |
| the same, as the loop bench reads it | +-0.15 / +-0.20 | +-0.36 / +-0.40 | +-0.15 / +-0.16 |
| every leaker on VCTRL at slow, at most 3 nA in all | | +0.03 | |
| sum, attempt 2's sampler and a pump within +-0.2 fC | +1.2 to +1.6 | +1.5 to +2.3 | +0.8 to +1.2 |

The leakers at slow are the lpf's precharge switches with HOLD low (1.91 nA at 0.20 V,
0.04-0.25 nA near the lock, 1.61 nA out at 0.50 V, startup bench on ade1ad9), the idle FLL
pump (+0.17 nA at 0.20 V, -0.66 nA at 0.50 V, doc/notes/dzpump-off-leakage.md), vwin with
WINEN low (97 pA, det bench on 47534f7) and the sampler pump's off devices, which with the
rest read 0.20 nA into VCTRL at the lock (the block runs' dc run). lockdet hangs only on
VSAM. Three nA is 12 aC a period, 0.03 ps even at the route's Q'.

The pump's offset must be cut first: from -1.85 / -1.61 / -0.74 fC to within +-0.2 fC at
every corner, the worst seed included, which is 2% of a pulse and a quarter to a half of the
knee's charge. The systematic part must fall four to nine times, and at slow the seed part
alone (+-0.24 fC) is already over it. Today's offset lies beyond the knee at every corner,
so the model's lock point moves onto the second pair's slope and the cut is lost (a back to
1.2-1.9), and no gain code works until the offset is inside the linear range. The plan's 3%
match is 0.3 fC here, too loose. Today the negative offset hides part of the sampler's
positive error, so once the pump matches, the sampler's part stands alone. It must then fall
to 1.55 ps or less at slow to keep 2 ps, and to about 1.1 ps for the plan's 1.5 ps budget:
attempt 2's 1.9 ps at slow is 1.2 to 1.7 times too high (for example a replica sampler
holding vdd/2 on the same clocks as the pump's reference, or a smaller, isolated hold node).
Voltage offsets on VSAM keep their cost of V / slope, since the cut leaves the held slope
alone.

## Cold lock at slow and jitter

| corner | slowest cold lock, route (first pump) | cycles from SSEN to within 1 ps, route (first pump) | slips | jitter at N = 31, 1-125 MHz, route (first pump) |
|---|---|---|---|---|
| tt | 2.948 us (2.948 us) | 4-53 (2-28) | 0 | 0.98 ps (0.57 ps) |
| slow | 2.700 us (2.700 us) | 7-67 (5-47) | 0 | 1.46 ps (0.93 ps) |
| fast | 3.268 us (3.204 us) | 6-47 (7-36) | 0 | 0.76 ps (0.37 ps) |

The cold lock at slow stays at 2.700 us (N = 26), within 3 us, because LOCK's 64-cycle count
already outlasts the slower settling. fast's 3.268 us is over 3 us as the first pump's is;
the row binds at slow only.

The jitter estimate takes the model bench's saved spectra (noise_*.json of the same CI
run) and re-shapes each source by the new loop with no new transistor run
(`route.reshaped_jitter`). A disturbance leaves P |1 - Q|^2 + F |Q|^2 with its open
spectrum P saved, so its folded part F is read back and both are weighted by the new
transfer Q. A sampled source scales with |Q_new / Q_old|^2. The pump's current noise is
kept as measured, so it reads k times more phase. With the old loop it returns the saved
0.573 / 0.933 / 0.374 ps. It is an estimate from simulated sensitivities and device noise
(.noise with BSIM-CMG's default noise parameters, since the kit's cards have no noise
section). At slow, the worst corner:

| source | first pump | route |
|---|---|---|
| ring, thermal | 0.923 | 1.433 |
| ring, flicker | 0.069 | 0.215 |
| SMP buffer | 0.083 | 0.036 |
| output buffer | 0.049 | 0.049 |
| sampler kT/C | 0.014 | 0.006 |
| pump and bias | 0.029 | 0.065 |
| R1 | 0.061 | 0.136 |
| total | 0.933 | 1.458 |

The lower bandwidth leaves more of the ring's own noise, and the total stays far inside
5 ps (and the 4 ps stretch row). Note that the route's linear range is only +-1.0 to
+-1.9 ps of phase, about the size of the loop's own sampled error, so part of the noise will
see the second pair's slope; a slower sampled slope would widen the range in phase.

## What the blocks must build

- sscp: a degenerated steering pair, linear over +-0.1 V of VSAM around VREF, with its
  charge slope set by GAIN[2:0] to the first pump's divided by 5.01, 5.51, 5.86, 7.71, 6.68,
  6.63, 4.38 and 4.04 (codes 0-7), and a second pair at the first pump's full current that
  steers only beyond +-0.1 V, so that the saturated charge per pulse (the smaller sign)
  stays at 5.3-6.1 / 9.3-10.2 / 4.0-4.4 fC (tt / slow / fast, as the route models it) or
  grows. These cuts are sized on today's blocks and must be sized again on the reworked
  ones.
- sscp: pulsed up and down charges matched within +-0.2 fC (2%) at VSAM = VREF at every
  corner and seed, from -1.85 / -1.61 / -0.74 fC today.
- sscp and refbuf: the charge (slope at VREF and Q_sat) independent of PULSE's width within
  1.1:1 over 214-399 ps, and the charge slope times R1 constant within 1.1:1 over rscale
  0.8-1.2.
- vco: local tuning slope within 1.3:1 over VCTRL 0.25-0.45 V in every band at every
  corner, printed by the osc bench on points 25 mV apart.
- sampler: its own part of the static phase error at most 1.1 ps at slow (1.55 ps at most
  to hold 2 ps), from 1.9 ps with attempt 2's sampler.
- refbuf or pfd: REFD into the PFD delayed by a replica of the DVI-to-DIV path, so that
  DIV's static skew at the sampler's lock stays within +-20 ps at every corner and N.
- Logic: GAIN[2:0] = BAND[5:3] latched as SSEN rises; SSEN before DZW, the lock count with
  the narrow zone, and DZW high only when LOCK rises.
- Hold range: at least 2 x kick at every corner and N, that is 1.8 MHz (met) or 7 MHz
  (1.96 / 1.34 / 3.50 times the route's smallest) depending on the kick's measured curve.
- Then the model bench's figures on the new block runs: bw_mhz 8-20 (10-12 at tt, N = 31),
  pm_deg >= 50, the spread of a within 2:1, df_hold_mhz against twice the kick.

## Runs

The model bench's block runs in CI on commit ade1ad9 (clean clone, schematic) gave the
parameters (params.json) and the saved noise spectra (noise.json) at each corner, here in
a folder P as tt.json, slow.json, fast.json and noise_tt.json and so on. The code is
commit 8889824. The cold starts of the first pump, whose bands and hand-over errors the
route starts from, are the model bench's own (about 0.5 CPU-minutes a corner):

    python3 -c "from autssp import cosim; cosim.cold_starts('P/slow.json', 'F/slow', range(16, 32))"

and the route's figures, cold starts and jitter in one command (2.7-2.9 CPU-minutes for the
three corners):

    python3 -m autssp.route --run tt P/tt.json F/tt/cold_starts.json \
        --run slow P/slow.json F/slow/cold_starts.json --run fast P/fast.json F/fast/cold_starts.json \
        --noise tt P/noise_tt.json --noise slow P/noise_slow.json --noise fast P/noise_fast.json \
        --cold tt R/tt --cold slow R/slow --cold fast R/fast

`--measured` gives the first pump's figures the same way, `--whole-swing` and
`--linear-range` the other shapes, and `--code` a given table in place of the sized one.

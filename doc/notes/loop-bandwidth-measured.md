# Loop bandwidth from the measured block gains

The sampler loop's gains come from block runs on the schematic made by autssp/blocks.py
(`python3 -m autssp.blocks --measure` under `signoff sim` at each corner, with a bench entry
added to a copy of signoff/autssp.toml), on commit 7afe279 with the working tree of
this landing. None of these figures comes from the loop model or from an extracted layout.

We linearise the loop at its lock point as autssp/linear.py does. The lock point is the
held value VSAM at which one pulse's charge cancels a period of leakage, and the sampling
offset at which the held value equals it. K_sam is the slope of the held value there, K_cp
the pump's charge slope against VSAM divided by T_ref, and K_vco the tuning slope of the band
whose control voltage for the output frequency lies nearest mid-range. The open loop is
G(s) = K_pd Z(s) 2 pi K_vco / s with no 1/N and with the half-period sampling delay.

The held value is not a smooth function of the offset within a few picoseconds of the
crossing. Points from different passes scatter by up to 0.1 V at one offset, because each
sampling edge kicks the ring as well as SMP (doc/notes/blocks-sampler-kick.md). We therefore
take K_sam from a straight-line fit over 1 ps either side of the lock offset. The slope that
linear.gains takes between neighbouring points of the interpolated curve agrees with the fit
at tt, is 1.5 times the fit at slow for 7.75 GHz and 0.4 times it at fast for 4 GHz, where
the curve was not resolved.

## Results

The filter is the first loop's (R1 1.3 kOhm, C1 50 pF, C2 2.5 pF, each times the corner's
scale). The lock offset is the sampling edge less the oscillator's crossing at the lock
point.

| corner | N | band | VCTRL (V) | K_vco (GHz/V) | lock offset (ps) | slope (mV/ps) | K_sam (V/rad) | K_cp (uA/V) | K_pd (uA/rad) | f_c (MHz) | margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 31 | 13 | 0.354 | 3.38 | 2.3 | 122 | 2.50 | 15.1 | 37.8 | 83 | -30 |
| tt | 16 | 42 | 0.367 | 1.55 | 4.3 | 59 | 2.34 | 15.1 | 35.4 | 49 | 8 |
| slow | 31 | 0 | 0.411 | 2.03 | 4.4 | 37 | 0.75 | 16.7 | 12.6 | 30 | 27 |
| slow | 16 | 19 | 0.316 | 2.07 | 2.3 | 48 | 1.90 | 14.6 | 27.7 | 51 | -2 |
| fast | 31 | 35 | 0.362 | 3.82 | 1.9 | 142 | 2.91 | 16.2 | 47.1 | 105 | -41 |
| fast | 16 | 63 | 0.336 | 2.43 | 3.4 | 102 | 4.05 | 16.2 | 65.6 | 97 | -34 |

| corner | run | CPU time |
|---|---|---|
| tt | measure() over all 64 bands, finished | 1126 s (510 s on the wall, three ngspice runs at a time) |
| slow | measure() over bands 0 and 19 (the bands that an earlier run over all 64 picked); it stopped at its own check that the 7.75 GHz curve resolves the crossing, and the figures above were read from that run's finished simulations with the same readers (autssp.blocks.held_values, pulse_charges, the oscillator's steps) | 907 s (488 s on the wall) |
| fast | measure() over all 64 bands, stopped by hand in its third pass at 7.75 GHz after 1208 s on the wall (many of its reference-buffer runs stopped at NaN iterates and were repeated); the figures above were read from its finished simulations with the same readers | 2252 s up to the stop |

Other figures of the tt run: tau_p 288 ps, leakage into VCTRL with every pump off
-0.14 nA at the lock voltage, dzpump 67 uA up and 74 uA down, dead zones 52 ps and 1.17 ns,
PFD minimum pulse 23 ps, FLLACT 41 ps after the switch, d_sample and d_refd 61 ps, d_div
160 ps from SMP's falling crossing. At slow tau_p is 398 ps and the leakage -0.57 nA, at fast 217 ps and -0.24 nA.

## Reading

The crossover is far above 25 MHz at tt and slow and the margin is negative at tt, so the
first loop's filter fails the specification's bandwidth and margin rows on these gains. The
linear model is rough this close to f_ref / 2, but no reading of it brings the loop near
10 MHz. Against the plan, K_vco is 1.7 times its 2 GHz/V at tt and the sampled slope is six
times its 20 mV/ps, so K_pd is nine to ten times the plan's 4 uA/rad. The review's figures
are close: K_vco 3.4 here against 4.46 GHz/V read in the whole core, and a pulse's charge
slope of 61 fC/V against g_cp tau_p = 41 fC/V from the DC transconductance.

The crossover falls to about half from N = 31 to N = 16 at tt, because K_vco follows the
output frequency while the sampled slope falls with it. At slow, 7.75 GHz sits high in band 0,
where the ring's edge is slow and K_sam is a third of tt's.

The lock offset is the static phase error that the sampler itself would give. The held
value equals vdd/2 only 2.4 to 2.8 ps after the crossing at 7.75 GHz (tt), so most of the
3.3 ps static phase error seen on the loop bench comes from the sampler's timing rather than
from the pump. The pump's own offset (-0.75 fC a pulse at VSAM = VREF, 12 mV of VSAM) moves
the lock point by a tenth of a picosecond.

The redesign is in doc/notes/loop-bandwidth-redesign.md.

# lockdet: a window of VREF +- W drops good cycles on the early side

**Failure.** The plan's lock detector reads VSOK high while the held VSAM lies within
VREF +- W. With W set from the measured held-value curve (10 ps late of the lock point at
7.75 GHz, tt, 0.074 V above ground, so W = 0.276 V), the window's upper edge sits at 0.626 V.
In the edge-by-edge model on benches/logic/model_tt.json (N = 31, closed sampler loop from
the lock value, 2 ps rms of sampled phase noise, seed 3, 1200 cycles after 300 to settle)
21% of cycles fell outside it, nearly all above the upper edge. LOCK needs 60 good cycles
of 64, so a good loop would not lock.

**Cause.** The held value is not a linear function of the phase error. It falls from a
plateau near 0.83 V (above vdd, from the sampler's hold step) to 0.35 V over the 6 ps
before the lock point, and from 0.35 V to 0.07 V over the 10 ps after it. An early error
of 10 ps reads the plateau, so no threshold below the plateau can mark it, and a threshold
on the plateau sits within the comparator's offset of the held value of every early
cycle. With 2.9 ps rms of phase error (what 2 ps of sampled noise becomes in the loop),
an upper edge at 0.70, 0.75 or 0.80 V still loses 16%, 9% and 2.7% of cycles.

**Fix.** lockdet compares the held VSAM against its late edge alone: VSOK is high while
VSAM lies above VREF - W, W taken from the curve as above. In the same model run no cycle
fell below 0.08 V. The cost is in slip detection. A loop that slips by 0.1% sweeps the
whole period, and a one-sided threshold reads low for 31% of the phase (the plan expected
69% for a two-sided window), so the rule "VSOK low in at least 16 of 32 cycles" does not
fire on a fast slip. The count rule still catches it. A rule of 8 low cycles in 32 would
(one run of about ten low cycles in each 32 at 0.1%, none in a locked loop with 2 ps rms).
The model's vsok_window keeps its meaning of VREF less the threshold, and the model must
read VSOK as `vsam > vdd/2 - vsok_window` to match the cell.

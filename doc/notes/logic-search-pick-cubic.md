# Logic bench: the band search picks the farther of two bands at N = 16 (open)

**Failure.** search_picks_nearest_band asks that at N = 16, 23 and 31 the band that the
search hands to the FLL lies within 1% of the best band's error at VMID. Since the model's
oscillator curve became a monotone cubic through the block run's five levels
(doc/notes/model-loop-gain.md), the search picks band 43 at N = 16, 1.76% off at VMID
(0.373 V), where the best band is 0.72% off. The logic bench in CI on commit 32adef7 and
`python3 -m autssp.bench_logic` on commit 4b7ef85 (with benches/logic/model_tt.json from
that CI's model bench at tt) both read it, beside the known miss div_late_1100ps.

**What was run.** The same case on the same parameters, with the model's curve drawn as
straight lines between the levels (autssp/loop.py, `Params.frequency` as
`np.interp(vctrl, self.osc_vctrl, row)`), passes. N = 23 and 31 pass under both curves.

**Cause.** Not found. Between 0.35 and 0.45 V the cubic reads each band's frequency at
VMID differently from the straight line, and the search's last fast and slow trials are
judged on how soon each count leaves its quantisation (two counts off), so at N = 16,
where a cycle holds the fewest DIV edges, the pick between two bands rests on few cycles.
Whether the pick or the case's 1% allowance is at fault has not been traced. The case
stays in as a listed miss.

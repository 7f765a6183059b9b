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

**Cause.** Not traced in a run. The search's trials end when the count is two off the
cycles elapsed, and the pick compares the last fast and slow trials by that distance over
the cycles each took (df/kf against ds/ks in autssp_seq). The count's start phase is worth
up to one count, so a trial's distance over its cycles is known only to about one count in
k. At N = 16 a band 0.72% off gains 0.115 counts a cycle and decides after 9 to 26 cycles,
and one 1.76% off gains 0.28 and decides after 4 to 11, so depending on the two start
phases either can read nearer. Between 0.35 and 0.45 V the cubic reads each band's
frequency at VMID differently from the straight line, which moves those phases. If that is
the cause, a pick on three or four counts, or on the count over a fixed window for the two
last trials, would narrow it at the cost of search time, which the cold starts at slow
(2.69 us at worst against 3 us) would have to absorb. The case stays in as a listed miss.

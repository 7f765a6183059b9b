# autssp review table

Every finding of the plan's reviews, with the test or row of the project that covers it and
its status in this landing. "Row" means a [[spec]] row of signoff/autssp.toml (its limits
file); "pending" means it stands in signoff/pending with its reason. Figures come from
`signoff run signoff/autssp.toml` (CI) unless said.

## First review (three readers, one kind of fault each)

| # | finding | covered by | status |
|---|---|---|---|
| R1 | pump matching by area was out by 3x to 10x (weak-inversion sources) | row pump_mismatch, every corner, 16 seeds, bench pump (sources ~40 uA in strong inversion, >= 8000 fin-lengths, long L as one instance; each path enabled alone, fully steered) | met at tt, slow and fast on 16 seeds (worst seed 1.7%, 2.5%, 1.8%; signoff's pump bench); the up branch of the compensator measures the loss on a replica (docs/notes/pump-slow-top-end.md) |
| R2 | band plan missed both ends of the range, with gaps | rows range_low, range_high, band_overlap at every corner, bench osc (every band at VCTRL 0.20 and 0.50 V) | met at tt, slow and fast (osc bench in CI: 2.18-12.18 GHz at tt, 1.31-7.91 GHz at slow, 3.77-18.5 GHz at fast; least overlap 0.51 band at slow) |
| R3 | band search coarser than a band; VCTRL not at VMID while it counts | rows lock_every_n, cold_lock (model) and the logic bench's cases; lpf precharges VCTRL and the R1-C1 node from VMID | not built: the logic and the model are pending |
| R4 | FLL and sampler loop fight at hand-over; the FLL rings | row lock_typical (locked_cycles counts only cycles with FLLACT low, the FLL on with its wide dead zone); lock_every_n, cold_lock for the hand-over | lock_typical: met at tt (66 locked cycles in CI, counted with FLLACT low and the FLL on with its 1 ns dead zone) and at slow (62); the fast corner's transient doesn't run (pending, docs/notes/loop-fast-timestep.md); hand-over: pending (logic, model) |
| R5 | lock detection raced its own inputs | logic bench: a case with DIV aligned to REFD, a case with FLL activity in lock; FLLACT is a set-dominant latch cleared by FLLCLR (dzpump) | latch built; logic bench pending |
| R6 | a dead or overdriven divider hung or ran the search away | row divider_headroom at every corner, bench div; logic bench case with a dead oscillator | met: the chain divides right at 1.5x the oscillator's fastest frequency (the bench's top point) at every corner; logic case pending |
| R7 | phase margin could not hold over the bandwidth spread | rows loop_bandwidth, phase_margin (model) | pending: the model is not built |
| R8 | static phase error budget left out the sampler | row static_phase_error at every corner, bench loop (C_h ~3 fF, R_on C_h <= 0.5 ps at slow, CKS edges <= 5 ps) | unmet: 3.29 ps at tt, 3.58 ps at slow (CI); pending row static_phase_error (pump's pulsed up/down difference, sampler pedestal) |
| R9 | precharge switch leaks into VCTRL | row static_phase_error at slow; the lpf's T-switch (block deck) | switch leakage 1.24 nA at slow, 0.5 V (block deck, docs/notes/lpf-precharge-settling.md); static_phase_error pending as above |
| R10 | the loop bench could not fit its sequence | one 300 ns transient from a preset 20 ps off; rows lock_typical, lock_every_corner, model_agreement; CI time | met at tt, slow and fast on 16 seeds (worst seed 1.7%, 2.5%, 1.8%; signoff's pump bench); the up branch of the compensator measures the loss on a replica (docs/notes/pump-slow-top-end.md)0 |

## Second review (by reading the plan; three cases)

| # | case | covered by | status |
|---|---|---|---|
| S1 | the sequencer steps the band on VCTRL outside 0.25-0.45 V, but no circuit compares VCTRL with those limits; a binary search can end a step short of the target (0.9 of a 5% step away gives 4.5%, which needs 0.17 V of control the loop doesn't have) | held for the plan. Rule for the parts to come: a transistor window comparator on VCTRL with stated thresholds, offset and leakage, benched at every corner, its outputs to the logic through kit inverters, its measured thresholds used by the model | not built: pending row vctrl_window |
| S2 | LOCK rests on the DIV count and FLLACT, which a ~1 ns dead zone lets pass while the sampler loop slips (0.1% off drifts 4 ps a cycle) | held for the plan. Rule: a transistor detector that checks the held VSAM within a window around VREF each reference cycle; LOCK needs it, repeated failures set LOL | not built: pending row lock_vsam_window |
| S3 | no bench ramps the supply: bias start-up and the filter precharge are assumed by the model (1 kOhm plus R1 into 57.5 pF is 147 ns at slow, 0.68 us to 1%) | held for the plan. The lpf precharges the R1-C1 node directly as well as VCTRL (precharge time reported in docs/notes); rule: a transistor run at every corner that ramps the supply from zero with the bias, HOLD switch and filter, its measured times fed to the model's cold start | not built: pending row startup_bench |

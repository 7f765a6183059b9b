# det bench: CPU time over its budget at fast

**Failure.** The bench was to stay within 1 CPU-minute a corner. Its first full version took
1.5 minutes for the lockdet offsets alone, and at the end it takes 1.00 minute at tt, 0.90
at slow and 1.80 at fast (signoff sim, one core).

**Cause.** Three things. The kit's latch (DHLx1, extracted with its parasitics) made each
lockdet copy several times dearer than its 47 transistors; 18 copies in one transient cost
92 s at tt. The operating point of 17 vwin copies on one VCTRL needs gmin stepping, and at
fast every point of the sweep is slow (about 0.5 s). And the held deck needs 1 ps steps
over each sampling edge.

**Fix.** lockdet and vwin latch with their own twelve transistors instead of DHLx1, the
seeds' copies drive an ideal capacitor of one kit input instead of a kit inverter, the
lockdet offset run is a single window of 1.2 ns, and vwin's seeds share one DC sweep
across both taps with the latches held shut (REFD low). Fast stays over budget: the vwin
sweep (about 38 s) and the held deck (about 19 s) set it. Tried and dropped: one deck for
each seed (40 s at fast), a servo that parks every copy at its trip point (no operating
point), a transient ramp from a supply ramp (66 s), and nodesets from the drawn copy
(107 s).

**Now.** The bench runs in CI at three corners under its rows (vwin_offset_low,
vwin_offset_high, lockdet_offset, vwin_leakage, vwin_leakage_disabled, lockdet_kick), and it
must stay within about 2 CPU-minutes a corner. On commit 47534f7, with vwin's settling deck
(doc/notes/vwin-enable-settling.md), `signoff sim signoff/autssp.toml det --corner X` took
1.10 CPU-minutes at tt, 0.99 at slow and 1.79 at fast, on a machine shared with other runs.
At fast the settling deck first ran with kit inverters on VLO and VHI and stopped at NaN
iterates under the 10 and 5 ps caps before it finished under 2 ps (32 s for that run alone,
2.51 CPU-minutes for the bench). Loaded by a kit input's capacitance it finishes under
10 ps in about 8 s.

**Bias.** With the bias cell as changed in an earlier landing, the drawn vwin alone needed
a 1e8 Ohm shunt at fast to find its operating point, and the seeds' deck found none under
either shunt: gmin and source stepping failed, and ngspice's transient operating point ran
for minutes until it was stopped (10 CPU-minutes in all). The bench failed at fast with
that bias. Two later bias cells were run at fast, each in a copy of the project with
only spice/bias.sp replaced: that of commit 516c2ad (its follower renamed VMR for the VMID
buffer) on commit 47534f7, and that of commit a19e7a6 (the start-up that releases the core
near its final point) on commit 6981273. Both found every operating point with the first
shunt of 1e9 Ohm and met every det row. With the first every figure was unchanged, and
with the second no voltage moved by more than 0.02 mV, no current by more than 0.01 pA and
vwin's settling time by 3 ps. They took 1.87 and 1.86 CPU-minutes. The decks needed no
change for either.

# Loop bench with the logic: the preset lost behind the reset synchronisers (fixed)

**Failure.** benches/loop_logic_top.sv resets the logic and presets it to LOCK_WAIT at the
bench's band in the same time step. With the reset synchronisers in the RTL, a hand
Icarus run of that testbench alone (REFD and DIV driven from Verilog, no ngspice) showed
the sequencer in BIAS with band 63 at the first REFD edges instead of LOCK_WAIT.

**Cause.** RST_N reaches the other flops through the synchronisers. Their outputs fall
with RST_N and stay low until the second edge of their clock, and that holds every flop of
the domain in reset, so the preset is undone before the first edge.

**Fix.** The testbench resets at time 0 and presets 1 ps later, setting both synchronisers
released with the rest, so that no clock edge is needed. The same hand run then kept
LOCK_WAIT and reached LOCKED. The closed loop with the logic then ran at tt
(`AUTSSP_LOOP_LOGIC=on signoff sim signoff/autssp.toml loop --corner tt`, commit d5ef42d,
schematic, 24.9 CPU-minutes for the closed loop): the logic held LOCK_WAIT with the preset
band, counted 39 cycles towards LOCK at 42 REFD edges, read VSOK high at 40 of them with no
difference from the waveform, and read no FLLACT, no count error and no LOL. The loop kept
35 locked cycles with spe_ps 2.090 ps, against 35 and 2.086 ps with bench levels in CI on
commit 071358b. Slow and fast were not run with the fix.

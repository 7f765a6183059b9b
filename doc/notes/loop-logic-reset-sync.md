# Loop bench with the logic: the preset lost behind the reset synchronisers (fixed)

**Failure.** benches/loop_logic_top.sv resets the logic and presets it to LOCK_WAIT at the
bench's band in the same time step. With the reset synchronisers in the RTL, a scratch
Icarus run of that testbench alone (REFD and DIV driven from Verilog, no ngspice) showed
the sequencer in BIAS with band 63 at the first REFD edges instead of LOCK_WAIT.

**Cause.** RST_N now reaches the other flops through the synchronisers. Their outputs fall
with RST_N and stay low until the second edge of their clock, and that holds every flop of
the domain in reset, so the preset is undone before the first edge.

**Fix.** The testbench resets at time 0 and presets 1 ps later, setting both synchronisers
released with the rest, so that no clock edge is needed. The same scratch run then kept
LOCK_WAIT and reached LOCKED. The closed loop with the logic (`make loop-logic`) was not
rerun.

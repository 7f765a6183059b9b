# vco: SMP slope under target on the real sampler (OPEN)

Failure: the SMP buffer (one inverter, 6 fins a side, L = 20 nm, equal on all three ring
nodes) was sized for a sampler of ~30 fins of gate. The sampler as written
(spice/sampler.sp) has 96-fin switches and 48-fin dummies a side. On it, at tt, code 13,
VCTRL 0.37 V (7.87 GHz), SMP rises at 10.7 mV/ps and falls at 12.3 mV/ps at vdd/2, swings
only 0.05-0.58 V, and its duty is 45% (hand-written deck of the osc bench with the real cells;
one transient, 1 ps steps).

Cause: about five times the gate and channel load that the buffer was sized for.

Fix (not done): a larger or two-stage buffer, equal on each node, then re-tune the ring
(the buffers load the ring nodes); or agree a smaller sampler with its owner. OPEN.

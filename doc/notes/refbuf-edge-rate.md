# refbuf: 5 ps clock edges at slow

**Failure.** With 40-fin drivers and 12-fin pre-drivers, CKS and CKSB edges at slow were 6.1
to 8.2 ps (10-90 %), against <= 5 ps. Going to 128-fin drivers left them at 4.6 to 5.5 ps.

**Cause.** The drivers were not the limit. Each pre-driver's own edge, at fan-out 5 to 6,
set the output edge.

**Fix.** Taper the whole chain instead: input 3 fins, then X 14, the split (pass gate and
inverter) 12, pre-drivers 64, drivers 96. Worst edge at slow is now 4.80 ps (CKSB rising),
and tt worst is 3.18 ps. Check deck: refbuf_tb.sp (hand-written, not committed), with the sampler as the load.

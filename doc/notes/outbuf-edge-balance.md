# outbuf: uneven output edges read as duty by the RC sensor

**Failure.** With the corrector settled and no mismatch, the duty at CLK_OUT read 50.87% (45%
source) and 51.25% (55% source) at slow, at a 2 ps cap, while the mean of CLK_OUT stood
within 0.5% of vdd/2.

**Cause.** An RC sensor servoes the mean of CLK_OUT, which equals the duty at vdd/2 only
while the two edges have the same shape. S4 (8 fins each side) rose in 26.2 ps and fell in
18.3 ps (10-90%) at slow, 15.9 and 12.3 ps at tt. For edges that settle like an RC, the mean
lies 0.31 (tau_rise - tau_fall) / T below the duty, about 0.9 points at slow, where
1.0 was measured.

**Fix.** S4's PMOS at 11 fins against 8 NMOS fins. The crossing duty then lies 0.22 points
above SEN's mean at slow, 0.0 at tt and -0.1 at fast (55% source, 2 ps cap).

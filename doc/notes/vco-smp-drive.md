# Oscillator: the sampled node swung 0.06-0.54 V while the sampler tracked (fixed)

**Failure.** In the first closed-loop run at tt the sampled node SMP swung only 0.06 to
0.54 V while the sampler tracked (CKS high), then the full rail during hold, with a 0.27 V
step in 8 ps at each sampling edge (the transmission gate's clock kick). The slope at
vdd/2 was about 10 mV/ps, half the plan's 20 mV/ps, and the kick added crossings of vdd/2
near the sampling edge.

**Cause.** One 6-fin inverter, equal to the other two ring buffers, drove the sampler: a
96-fin switch (R_on C_h <= 0.5 ps at slow needs it), its hold capacitor and the pump's
steering gates on VSAM.

**Fix.** SMP gets a second stage of 24 fins behind its 6-fin first stage. The ring still
sees three equal 6-fin buffers, so its tuning is unchanged; only SMP's drive grows.

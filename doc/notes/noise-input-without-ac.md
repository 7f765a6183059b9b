# Noise estimate: the sampler's .noise run refused its input source (fixed)

**Failure.** The first model bench with the jitter estimate (tt) stopped after the ring run
and the device copies, with "Noise input source vin has no AC value" and "noise
simulation(s) aborted" in the sampler's deck. The bench then failed as a whole.

**Cause.** ngspice's .noise needs an AC magnitude on the source that it refers the noise
to, even though only the output noise is read. The device-copy deck had one, while the
sampler's and the pump's decks did not.

**Fix.** The input sources of the sampler's and the pump's decks (VIN and VSAM) carry
`ac 1`. The output noise does not depend on it.

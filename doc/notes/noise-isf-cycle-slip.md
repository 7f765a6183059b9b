# Noise estimate: a cycle slip in the kick fit at fast (fixed)

**Failure.** The model bench at fast read the free-running ring at -31.0 dBc/Hz at 1 MHz,
50 dB above tt, and the ISF of VP at up to 63 rad/fC against 0.03 rad/fC at tt and slow.

**Cause.** The fit numbers each crossing by its elapsed time over the expected period,
1/7.75 GHz. At fast the ring at its lock VCTRL ran at 127.99 ps, 0.8% short of that, so
over the run's 88 cycles the count slipped by one, and the fit put the whole cycle
(2 pi) into the step of one VP kick. The fit's residual stayed at 0.7 fs and gave no sign.

**Fix.** The period is read first from the falling crossings of n1 in the cycles before the
first kick, and the crossings are counted on that. A test runs the fit with a guess 2% off
either way.

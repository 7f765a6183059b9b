# Logic bench: a good loop with 2 ps rms of phase noise never reached LOCK (open)

**Failure.** The logic bench run on block parameters measured at tt (autssp.blocks.measure
on the schematic, a development run outside CI, commit not recorded) missed
phase_noise_holds_lock: no LOCK within 1000 cycles. Every other cold start locked.

**Cause.** VSOK still takes the plan's window, |VSAM - vdd/2| < 0.25 V, which the plan sized
for a 20 mV/ps held slope so that it spans +-10 ps. The measured held value falls about
60 mV/ps near the lock point, and its curve is offset (0.53 V at zero phase error), so the
window spans about -0.3 to +8.5 ps while the loop locks near +2.6 ps. With 2 ps rms of
sampled phase noise about 6% of cycles fall outside, and 60 of 64 is then rarely met.

**Fix.** Not made here. The window belongs to lockdet (not built), which must set W from
the measured held curve at each corner as a +-10 ps span around the lock point, and the
model must take its measured threshold. The logic's counts (60 of 64, 16 of 32) stay.

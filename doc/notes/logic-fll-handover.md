# Logic: the sampler loop took over from an FLL that was still ringing (fixed)

**Failure.** First cold start of the logic around the model (logic bench harness, N = 31,
tests/cases/plan_params.json): the sequencer handed over to the sampler loop about 50
cycles into the FLL, with VCTRL at 0.41 V against a lock value of 0.36 V, and LOCK never
rose. The sampled phase slipped through every value, VSOK was high in only 30 of 64
cycles, and FLLACT fired behind the wide dead zone.

**Cause.** The FLL was judged settled when the DIV count was right in two 16-cycle windows.
A 16-cycle count is right for any error below about 6%, while the FLL at this parameter set
still swung by 1.3% and rang for several hundred nanoseconds after acquiring a random DIV
phase. The sampler loop can't pull in a frequency error of that size (a phase detector
that slips averages to nothing), and the wide dead zone left the FLL idle for hundreds of
cycles at a time.

**Fix.** The FLL is now settled when the last 32 REFD cycles each held exactly one DIV
edge and the last 16 had no valid FLLACT read of 1 behind the narrow dead zone, which
bounds the error near 0.25%. Requiring 32 quiet cycles was tried first and met the
250-cycle time-out in the same run, because this FLL drifts out of its narrow zone every
hundred cycles or so; 16 quiet cycles handed over cleanly on 8 of 8 seeds of the model
alone. FLL_TIMEOUT went to 500 cycles. The same cold start then locked at 2.90 us. The FLL
still takes about 1.2 us at this parameter set against the plan's 0.3 us, which is the
FLL's own settling (pump current and filter), not the logic's.

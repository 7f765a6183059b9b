# div: DIV from cell 0's MODOUT never reached full swing

**Symptom.** In the div bench (tt, 10 GHz in, N = 31) DIV peaked at 0.32 V and never
crossed vdd/2; cell 0 also stopped swallowing (FOUT of cell 0 at 2 input cycles always).

**Cause.** DIV was cell 0's MODOUT, the output of the dynamic p-stage MZ: two series
one-fin PMOS that charge it while A is high, one input cycle (100 ps). The bench loads DIV
as the core does, with 1 fF of route and the pfd's input, several times the chain's own
load of 0.15 fF and two gates. MODOUT also feeds cell 0's swallow flip-flop, so the slow
edge broke the swallow as well.

**Fix.** DIV is cell 3's FOUT, a static inverter whose period is also one whole division
cycle (N input cycles); cell 0's MODOUT now drives only its own flip-flop and 0.15 fF.
With that the chain divides right at 10 GHz and up to 32 GHz at tt (N = 31). DIV swings
rail to rail with 10-90% edges of 30 ps rising and 23 ps falling at tt (50 and 35 ps at
slow, 19 and 15 ps at fast), into 1 fF and the pfd. DIV's edge lags
the input edge by a few more gate delays than cell 0's MODOUT would (the ripple through
the four cells); the frequency-locked helper and the logic's counter, DIV's only users,
work on DIV's frequency and count, not on that phase.

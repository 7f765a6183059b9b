# dcc: ripple on the sensor moved the corrector's balance by 20 mV at fast

**Failure.** With a first sensor section of 20 kOhm and 4 fF (80 ps) the 45% source at
fast settled at 47.05% and the 55% source at 48.49%, where slow read 50.2%. In the settled
loop SEN's mean stood 20 mV below VMID (45% source), and a DC sweep of the same integrator
balanced within 0.1 mV of VMID with a gain of about 60.

**Cause.** The sensor barely filtered the clock: S1 swung 247 mV peak to peak and SEN, at the
pair's gate, 185 mV. The pair and its mirror are driven far past their linear range every
cycle, so the mean output current no longer follows the mean input, and the loop balances
the rectified current instead of SEN against VMID.

**Fix.** Cs1 10 fF and Rs2 20 kOhm: two sections of about 0.2 ns each. At fast S1 swings
138 mV and SEN 48 mV peak to peak (58 and 19 mV at slow), and the settled duty reads 49.38
and 49.80% at fast (4 ps cap, no mismatch). SEN's mean at fast stands 2.9 mV below VMID
with the 45% source and within 0.2 mV with the 55% source, so part of the ripple's offset
remains. A third section would take it further at the cost of the sensor's delay
(doc/notes/dcc-loop-speed.md).

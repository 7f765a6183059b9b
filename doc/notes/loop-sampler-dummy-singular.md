# Sampler: the dummy's shorted drain and source left the operating point singular (fixed)

**Failure.** The operating point of the loop bench's passes logged "singular matrix: check
node n.xcore.xsam.ndm_n#t" (in another variant "...ndm_n#di") during dynamic gmin stepping.
ngspice carried on and the runs ended normally, so the runner let them through.

**Cause.** The half-size dummy Ndm_n had its drain and source on one net (VSAM). At the
loop's operating point the sampler tracks a low SMP, so VSAM, the dummy's gate CKD and its
body all sit at 0 V, and the solver found no pivot for that device's internal nodes (the
thermal node t, the internal drain di). Operating-point runs of the loop deck
(fast corner, tstop 2 ps) isolated it:

| dummy in spice/sampler.sp | singular matrix |
|---|---|
| one device, drain and source on VSAM (as it was) | yes (ndm_n#t) |
| no dummy | no |
| two devices of 24 fins, each with drain and source on VSAM | yes (ndm_a#di) |
| drain on VSAM, source to VSAM through 0.1, 1 or 5 Ohm | no |

**Fix.** The dummy keeps its 48 fins and its gate on CKD. Its source goes to VSAM through
its own 5 Ohm strap (Rdm), so drain and source are two nets. The strap settles in
femtoseconds against the dummy's channel, and the dummy still takes back the switch's
charge. autssp/sim.py now refuses every run whose log shows a singular matrix, even where
gmin stepping carries on past it (tests/test_sim.py).

# Logic bench: DIV held 1.1 ns late set no LOL on measured parameters (open)

**Failure.** On block parameters measured at tt (autssp.blocks.measure on the schematic, a
development run outside CI, commit not recorded) the case div_late_1100ps missed: LOL
stayed low for 64 cycles with DIV held 1.1 ns after REFD.

**Cause.** The measured wide dead zone is 1.175 ns, so a PFD pulse of 1.1 ns never turns a
dzpump switch on and FLLACT never sets. The loop is not disturbed either, since no FLL
current flows, so the logic has nothing to flag. The case assumed the plan's 1 ns zone.

**Fix.** The case stays as it is. div_late_dead_zone_100ps and single_fll_event now place
DIV relative to the measured zone, and both pass on these parameters. Whether 1.175 ns is
the intended wide dead zone is the dzpump's question (the plan asks for about 1 ns).

**Later.** The case passed in CI on commit 5535839, but not because the logic saw the late
DIV. A hand trace on commit d4de486 (the same RTL and bench) showed that where the held
offset begins one count between two REFD falling edges read two DIV edges, the model's own
edge for that REFD edge having landed at the end of the period before the case's late
one, and the count rule set LOL at the end of its 64-cycle window, 62 cycles in. With the reset synchroniser the REFD domain starts two cycles
after the model's time zero, the offset begins at another point of the model's lock, and
no edge is counted twice, so the case misses again (logic bench on the commit that added
the synchroniser). It stays as it is and is listed as a miss. A held edge inside the wide
dead zone that leaves the loop undisturbed is not something the logic can flag.

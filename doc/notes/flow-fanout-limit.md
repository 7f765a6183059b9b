# flow: the SDC's fanout limit broke on the clock tree's leaves

**Symptom.** The first complete run of the flow (flow/) reported 15 max fanout violations
in its final report, all on REFD's leaf buffers (clkbuf_leaf_*_REFD, 18 to 24 sinks against
16). Routing, antenna, slew and capacitance were clean.

**Cause.** The SDC set `set_max_fanout 16` on the design. The ASAP7 Liberty has no fanout
limit of its own, so that line was the only one, and the clock tree builder does not obey
it: it clusters up to about two dozen sinks under a BUFx16f leaf, and adds dummy loads to
balance the tree.

**Fix.** The limit is 32. The largest leaf of REFD's tree then has 23 sinks, and
repair_design buffers the data nets down to the limit (the largest has exactly 32). The
fanout check still runs, so a net past 32 counts as a violation.

# Block runs: the reference buffer's edges stop the transient at tt too (fixed)

**Failure.** The pump and helper runs of autssp/blocks.py (bias, sscp, sscpcomp or pfd and
dzpump behind the reference buffer) stopped with "Timestep too small ... trouble with node
ref_in" at the typical corner, not only at fast. With a 4 ps step cap the pump run stopped
59.5 ps after its eighth reference edge; with no cap it stopped at eleven different delays
after the rising and falling edges (51.5 ps, 337 ps, 354 ps and others), one per run.

**Cause.** The kit's BSIM-CMG NaN iterate described in the tool notes: a driver edge of the
buffer (CKS, CKSB, the delay line's output) falls inside one step. The node named in the log
is only the first free node of the list.

**Fix.** Breakpoints 1 ps apart cure it, but ngspice cuts the step after every breakpoint
to a tenth of the spacing, so breakpoints over every edge of a run cost about four steps a
picosecond (a pump run went from 2400 to 10600 time points). The runs now start without
them, and a run that stops is repeated with breakpoints from 10 ps before to 4 ps after
the stop's delay, at that delay after every edge of the same kind (rising, falling or
divider edge), up to four times under one setting before the next setting is tried. The
helper run, whose edges are few, gets breakpoints over 72 ps after each edge from the start.

# Block runs: an oscillator run refused at fast stops the measurement (open)

**Failure.** At the fast corner, the oscillator run of autssp/blocks.py at band 57 logged
"singular matrix: check nodes xvco.bb1 and xvco.bb4" under the gear setting with a 2.5 ps
step cap, and the runner refused the log. The band loop passed on only "stopped under
every setting", so the refusal ended the whole measurement (model bench, fast, on the
schematic netlist). At fast the gear settings also stop with "timestep too small" within
the ring's first half nanosecond at most codes, and the band is measured under a later
setting.

**Cause.** The same ring start-up as in blocks-operating-point.md: with its bank switched
in, the ring has no solution that ngspice reaches at every step from all nodes at 0 V.
Which setting meets it depends on the exact step sequence, so a change of the run's length
can move it from one code to another.

**Fix, tried.** A refused log of an oscillator run is treated like a stop: the band is run afresh
under the next setting, and its figures come from that run alone. A band that no setting
runs still stops the measurement.

**Status.** Open. With the fix the oscillator table finished at fast (bands 22, 57 and 59
ran under a later setting), and the measurement stopped next in the sampler's operating
point for the 4 GHz curve (band 35, "timestep too small" in the transient operating
point). The change was not run at tt and is not in autssp/blocks.py.

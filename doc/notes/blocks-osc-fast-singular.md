# Block runs: oscillator runs stopped at fast by the divider cell's bare outputs (fixed)

**Failure.** At the fast corner, oscillator runs of autssp/blocks.py stopped with "timestep
too small ... trouble with node xvco.n2" under the gear setting with a 2.5 ps step cap, and
one retry under the next setting also logged "singular matrix: check nodes xvco.bb1 and
xvco.bb4" (band 57). Bands 22, 57 and 59 ran only under a later setting, and the runner
rightly refused the log with the singular matrix, which ended the whole measurement.

**Cause.** The ring's load in these runs is one divider cell on DVI, as in the osc bench,
and that cell's outputs FOUT and MODOUT were left with nothing on them. With no capacitance
beyond the cell's own drains, FOUT fell from 0.76 V to 0.18 V within one 2.5 ps step (fast,
band 57, 0.74 ns into the run, read from every node of the stopped run), and the kit's
BSIM-CMG returned a NaN iterate there. The node in the message is only the first one that
no source holds. The singular matrix came with the same NaN stop.

**Fix.** FOUT and MODOUT carry the 1 fF wire load of every top-level net. With it, the full
tables at tt, slow and fast (autssp.blocks.measure, 64 bands each) ran bands 22, 57 and 59
under the first setting and logged no singular matrix. A refused log is not retried under
the next setting, so a singular matrix still ends the measurement.

# Sampler runs: the operating point with the ring in it fails at some codes (fixed)

**Failure.** At the fast corner the sampler runs of autssp/blocks.py stopped in their
operating point for the 4 GHz curve (band 35, VCTRL 0.362 V): "Transient op failed,
timestep too small". The operating point was solved at band code 0 with the ring in the
deck, which had already failed at tt at codes 31, 47 and 63 (blocks-operating-point.md),
and whether it solved depended on the control voltage as well (0.30 V solved at fast).

**Cause.** A ring oscillator has only its unstable mid-rail point, and ngspice's gmin and
source stepping reach it or not by the corner, code and control voltage. Holding one ring
node at 0 V instead met a singular matrix in the gmin steps at tt.

**Fix.** The operating point is solved with the ring replaced by sources holding its three
buffer outputs (SMP, DVI, OBI) at 0 V. The bias, the pump, the reference buffer and the
divider then have an ordinary operating point, which solved at tt, slow and fast. Every
pass starts from it with `uic`, and the ring starts from 0 V with the kick on n1 and its
band's levels on BB0-BB5, as in the oscillator runs.

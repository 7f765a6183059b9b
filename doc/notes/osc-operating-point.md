# Oscillator bench: singular matrices in the operating point

**Failure.** Once the project refused every run whose log shows a singular matrix
(autssp/sim.py), the osc bench stopped at tt at code 2 and 0.5 V under every integration
setting, and the loop bench's band pick (which runs the same deck) stopped at slow at code 63
and 0.2 V. The logs named nodes of the band bank (xvco.bb3, xvco.bb0) during the operating
point's gmin steps. Dropping the gmin steps only moved the stop to another point (code 16,
0.2 V at tt).

**Cause.** The deck solved an operating point of a ring with its bank switches off, so the
bank's inner nodes hang between off devices and the 10 GOhm shunts alone. Some gmin steps
meet a singular matrix there before the solution converges. The transient that follows was
not in doubt, but such a log cannot be told apart from a run that went wrong.

**Fix.** The osc deck skips the operating point (`tran ... uic`): every node starts at 0 V
and the ring starts by itself, as the block runs of the model do. Each run reads the ring
once it has settled (doc/notes/osc-bench-cost.md). `signoff sim signoff/autssp.toml osc` on
the schematic with this change: tt 2.18-12.12 GHz, least overlap 0.61 band
(13.2 CPU-minutes); slow 1.31-7.88 GHz, least overlap 0.52 band (18.1 CPU-minutes). The
slow corner's top read 7.91 GHz with the operating point in the previous landing's CI.

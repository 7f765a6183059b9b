"""Pump bench: up/down current mismatch of the sub-sampling pump, with and without its
compensator branches, over control 0.20 to 0.50 V.

The deck is benches/pump.sp: bias + sscp + sscpcomp and, beside it, bias + sscp alone, both
at the same control voltage. Each path is enabled alone and fully steered to the output
(up: UPEN high, VSAM at vdd; down: DNEN high, VSAM at 0). One ngspice session a seed runs
both DC sweeps. For seeds 1..mmseeds the cells carry a delvtrand on every transistor
(measure.with_mismatch, written to a file of the seed in the corner's folder); a last
session runs the cells as they are.

Prints, for each seed, mismatch_pct and mismatch_nocomp_pct = 100 max |Iup - Idn| / mean,
then systematic_pct and systematic_nocomp_pct (no mismatch).
"""
from pathlib import Path

import numpy as np

from autssp.measure import mismatch_pct, with_mismatch
from autssp.sim import ROOT, SimError, emit, run, wrdata

DECK = ROOT / "benches" / "pump.sp"
V_LOW, V_HIGH = 0.20, 0.50


def _session(c, name, cells):
    """Run the deck once on `cells` (a file); returns (vctrl, iup, idn) for copy 1
    (compensated) and copy 2 (uncompensated): vctrl and two (iup, idn) pairs."""
    up = c.dir / f"{name}_up.txt"
    dn = c.dir / f"{name}_dn.txt"
    for f in (up, dn):
        if f.exists():
            f.unlink()
    body = (DECK.read_text().replace("@VDD@", f"{c.vdd:.6g}")
            .replace("@UP@", up.name).replace("@DN@", dn.name))
    deck = f"* {name}\n.include {c.header}\n.include {Path(cells).resolve()}\n" + body
    run(c.dir, name, deck)
    vu, (iup1, iup2) = wrdata(up, 2)
    vd, (idn1, idn2) = wrdata(dn, 2)
    if vu.size != vd.size or not np.allclose(vu, vd):
        raise SimError(f"{name}: the up and down sweeps differ in their points")
    if vu[0] > V_LOW + 1e-9 or vu[-1] < V_HIGH - 1e-9:
        raise SimError(f"{name}: the sweep does not span {V_LOW}-{V_HIGH} V")
    return (iup1, idn1), (iup2, idn2)


def main(c):
    deck_cells = c.netlist_text
    for seed in range(1, c.mmseeds + 1):
        cells = c.dir / f"pump_cells_s{seed}.sp"
        cells.write_text(with_mismatch(deck_cells, seed, c.sigvt))
        comp, nocomp = _session(c, f"pump_s{seed}", cells)
        emit("mismatch_pct", mismatch_pct(*comp))
        emit("mismatch_nocomp_pct", mismatch_pct(*nocomp))
    comp, nocomp = _session(c, "pump_nom", c.netlist)
    emit("systematic_pct", mismatch_pct(*comp))
    emit("systematic_nocomp_pct", mismatch_pct(*nocomp))

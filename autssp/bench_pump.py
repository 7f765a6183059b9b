"""Pump bench: up/down current mismatch of the sub-sampling pump, with and without its
compensator branches, over control 0.20 to 0.50 V.

The deck is benches/pump.sp: bias + sscp + sscpcomp and, beside it, bias + sscp alone, at
the same control voltage. One transient a seed: the supply ramps from 0 (the bias starts by
itself, no operating point is solved), then each path is enabled alone and fully steered
(up: UPEN high, VSAM at vdd; down: DNEN high, VSAM at 0) while the control voltage ramps
slowly over 0.20-0.50 V, up going up and down coming down. The currents are read at the
same control voltages on both ramps. For seeds 1..mmseeds the cells carry a delvtrand on
every transistor (measure.with_mismatch, written to a file of the seed in the corner's
folder); a last run takes the cells as they are.

Prints, for each seed, mismatch_pct and mismatch_nocomp_pct = 100 max |Iup - Idn| / mean,
then systematic_pct and systematic_nocomp_pct (no mismatch).
"""
from pathlib import Path

import numpy as np

from autssp.measure import mismatch_pct, with_mismatch
from autssp.sim import ROOT, SimError, emit, measures, need, run, wrdata

DECK = ROOT / "benches" / "pump.sp"
V_LOW, V_HIGH, V_STEP = 0.20, 0.50, 0.01
UP_WINDOW = (1.0e-6, 11.0e-6)        # up ramp, VCTRL rising (deck timing)
DN_WINDOW = (12.0e-6, 22.0e-6)        # down ramp, VCTRL falling
NB_RANGE = (0.25, 0.50)             # a running bias (NB, vdd - PB) at every corner


def _on_grid(t, vc, i, window, grid):
    """The current of one ramp at the grid's control voltages (linear interpolation)."""
    sel = (t >= window[0]) & (t <= window[1])
    v, y = vc[sel], i[sel]
    if v.size < 2 * grid.size:
        raise SimError(f"too few points on the ramp {window}: {v.size}")
    order = np.argsort(v)
    v, y = v[order], y[order]
    if v[0] > grid[0] + 1e-4 or v[-1] < grid[-1] - 1e-4:
        raise SimError(f"the ramp {window} spans {v[0]:.3f}-{v[-1]:.3f} V, not the range")
    return np.interp(grid, v, y)


def _session(c, name, cells):
    """Run the deck once on `cells`; returns ((iup, idn) compensated, (iup, idn) not)."""
    out = c.dir / f"{name}.txt"
    if out.exists():
        out.unlink()
    body = DECK.read_text().replace("@VDD@", f"{c.vdd:.6g}").replace("@OUT@", out.name)
    deck = f"* {name}\n.include {c.header}\n.include {Path(cells).resolve()}\n" + body
    log = run(c.dir, name, deck)
    nb, pb, vref = need(measures(log), "nb_run", "pb_run", "vref_run")
    if not (NB_RANGE[0] < nb < NB_RANGE[1] and NB_RANGE[0] < c.vdd - pb < NB_RANGE[1]
            and abs(vref - c.vdd / 2) < 0.02):
        raise SimError(f"{name}: the bias did not start (NB {nb:.3f}, PB {pb:.3f}, "
                       f"VREF {vref:.3f} V)")
    t, (vc, ip1, ip2) = wrdata(out, 3)
    grid = np.round(np.arange(V_LOW, V_HIGH + V_STEP / 2, V_STEP), 6)
    up = [_on_grid(t, vc, i, UP_WINDOW, grid) for i in (ip1, ip2)]
    dn = [-_on_grid(t, vc, i, DN_WINDOW, grid) for i in (ip1, ip2)]
    return (up[0], dn[0]), (up[1], dn[1])


def main(c):
    for seed in range(1, c.mmseeds + 1):
        cells = c.dir / f"pump_cells_s{seed}.sp"
        cells.write_text(with_mismatch(c.netlist_text, seed, c.sigvt))
        comp, nocomp = _session(c, f"pump_s{seed}", cells)
        emit("mismatch_pct", mismatch_pct(*comp))
        emit("mismatch_nocomp_pct", mismatch_pct(*nocomp))
    comp, nocomp = _session(c, "pump_nom", c.netlist)
    emit("systematic_pct", mismatch_pct(*comp))
    emit("systematic_nocomp_pct", mismatch_pct(*nocomp))

"""Pump bench: up/down current mismatch of the sub-sampling pump, with and without its
compensator branches, over control 0.20 to 0.50 V, and its charge per pulse.

Prints, for each seed, mismatch_pct and mismatch_nocomp_pct = 100 max |Iup - Idn| / mean,
then systematic_pct and systematic_nocomp_pct (no mismatch). From the pulsed run (no
mismatch, VSAM at VREF, VCTRL 0.35 V) it prints pulse_up_fc and pulse_dn_fc, the charge
that one pulse of each path pushes into VCTRL, and their difference over their mean,
pulse_mismatch_pct."""
from pathlib import Path

import numpy as np

from autssp.measure import crossings, mismatch_pct, pulse_charges, with_mismatch
from autssp.sim import ROOT, SimError, emit, measures, need, run, wrdata

DECK = ROOT / "benches" / "pump.sp"
PULSE_DECK = ROOT / "benches" / "pump_pulse.sp"
V_LOW, V_HIGH, V_STEP = 0.20, 0.50, 0.01
UP_WINDOW = (1.0e-6, 11.0e-6)        # up ramp, VCTRL rising (deck timing)
DN_WINDOW = (12.0e-6, 22.0e-6)        # down ramp, VCTRL falling
NB_RANGE = (0.25, 0.50)             # a running bias (NB, vdd - PB) at every corner

# Pulsed run: twenty enables every 4 ns from 1.0 us. The pulses kick the compensator's
# servo, which settles within about fifteen of them, so the charge is the mean of the last
# PULSE_READ. Each is read from the
# enable's rise to PULSE_AFTER past it, against the mean current over PULSE_BEFORE ahead.
PULSE_COUNT = 20
PULSE_READ = 5
PULSE_BEFORE = 1.0e-9
PULSE_AFTER = 1.5e-9
PULSE_T_MAX = 1e-9
PULSE_START, PULSE_PERIOD, PULSE_EDGE, PULSE_WIDTH = 1.0e-6, 4e-9, 20e-12, 300e-12
# Breakpoints every 2 ps over each edge of the enables, because with the source's own
# corners alone the kit's model meets a NaN iterate.
BREAK_STEP = 2e-12
BREAK_SPAN = (-4e-12, 40e-12)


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


def _run_biased(c, name, cells, body):
    """Run one deck body on `cells`; fails unless the bias started (NB, PB and VREF)."""
    deck = f"* {name}\n.include {c.header}\n.include {Path(cells).resolve()}\n" + body
    log = run(c.dir, name, deck)
    nb, pb, vref = need(measures(log), "nb_run", "pb_run", "vref_run")
    if not (NB_RANGE[0] < nb < NB_RANGE[1] and NB_RANGE[0] < c.vdd - pb < NB_RANGE[1]
            and abs(vref - c.vdd / 2) < 0.02):
        raise SimError(f"{name}: the bias did not start (NB {nb:.3f}, PB {pb:.3f}, "
                       f"VREF {vref:.3f} V)")


def _session(c, name, cells):
    """Run the deck once on `cells`; returns ((iup, idn) compensated, (iup, idn) not)."""
    out = c.dir / f"{name}.txt"
    if out.exists():
        out.unlink()
    body = DECK.read_text().replace("@VDD@", f"{c.vdd:.6g}").replace("@OUT@", out.name)
    _run_biased(c, name, cells, body)
    t, (vc, ip1, ip2) = wrdata(out, 3)
    grid = np.round(np.arange(V_LOW, V_HIGH + V_STEP / 2, V_STEP), 6)
    up = [_on_grid(t, vc, i, UP_WINDOW, grid) for i in (ip1, ip2)]
    dn = [-_on_grid(t, vc, i, DN_WINDOW, grid) for i in (ip1, ip2)]
    return (up[0], dn[0]), (up[1], dn[1])


def _breakpoints():
    """A dummy PWL source on its own node whose corners are ngspice breakpoints."""
    starts = PULSE_START + PULSE_PERIOD * np.arange(PULSE_COUNT)
    edges = np.concatenate((starts, starts + PULSE_EDGE + PULSE_WIDTH))
    offsets = np.arange(BREAK_SPAN[0], BREAK_SPAN[1] + BREAK_STEP / 2, BREAK_STEP)
    points = np.sort((edges[:, None] + offsets[None, :]).ravel())
    items = [f"{x:.7e} 0" for x in points]
    lines = ["Vbrk BRK 0 PWL("] + ["+ " + " ".join(items[k:k + 6])
                                   for k in range(0, len(items), 6)]
    return "\n".join(lines + ["+ )", "Rbrk BRK 0 1G"]) + "\n"


def _pulsed(c, name, cells, t_max=PULSE_T_MAX):
    """The pulsed run: the up and the down path's charge per pulse, magnitudes (C)."""
    out = c.dir / f"{name}.txt"
    if out.exists():
        out.unlink()
    body = (PULSE_DECK.read_text().replace("@VDD@", f"{c.vdd:.6g}")
            .replace("@OUT@", out.name).replace("@TMAX@", f"{t_max:.3g}")
            .replace("@BREAKPOINTS@", _breakpoints()))
    _run_biased(c, name, cells, body)
    t, (enable, i_up, i_down) = wrdata(out, 3)
    rises = crossings(t, enable, c.vdd / 2, "rise")
    if rises.size != PULSE_COUNT:
        raise SimError(f"{name}: {rises.size} enables for {PULSE_COUNT}")
    rises = rises[-PULSE_READ:]
    up = pulse_charges(t, i_up, rises, PULSE_BEFORE, PULSE_AFTER)
    down = -pulse_charges(t, i_down, rises, PULSE_BEFORE, PULSE_AFTER)
    return float(np.mean(up)), float(np.mean(down))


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

    up, down = _pulsed(c, "pump_pulse", c.netlist)
    emit("pulse_up_fc", up * 1e15)
    emit("pulse_dn_fc", down * 1e15)
    emit("pulse_mismatch_pct", mismatch_pct(up, down))

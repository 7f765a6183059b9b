"""Divider bench: the highest input frequency that the divider chain divides right, over the
oscillator's highest frequency at the corner.

Prints headroom, the highest input frequency passed at N = 31 and N = 16 with every lower
point passed, over f_osc (band code 0, VCTRL 0.50 V). A chain that passes the highest point
prints that point as a lower bound and says so."""
from pathlib import Path

import numpy as np

from autssp import bench_osc
from autssp.measure import crossings
from autssp.sim import ROOT, SimError, deck_head, emit, kit_cells, run, wrdata

DECK = ROOT / "benches" / "div.sp"
MMD = ROOT / "spice" / "mmd.sp"
BUFFER_CELLS = ("INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L")
RATIOS = (31, 16)                    # both ends of the range; 31 first (its run is longer)
GRID = (1.0, 1.15, 1.3)             # of f_osc, upward; 1.1 is the bar, 1.3 the aim
FINE_STEPS = 4                       # steps between the last pass and the first fail
SETTLE_CYCLES = 32                   # input cycles from 0 V before DIV is read (> one N = 31 cycle)
CHECK_PERIODS = 3                    # DIV periods checked after settling
PTS_PER_CYCLE = 30                   # largest time step: a 30th of the input period (25 and 80
                                     # steps a cycle gave the same limit at slow, 22.5-23 GHz)
TMAX_CAP = 3e-12                     # and never above 3 ps: 22 ps steps at 1.5 GHz stopped
                                     # ngspice (time step too small in the kit's inverter)
SLIP = 0.25                          # tolerance on each DIV period, in input periods


def bits(n):
    """P0..P3 for N = 16 + 8 P3 + 4 P2 + 2 P1 + P0."""
    if not 16 <= n <= 31:
        raise SimError(f"divide ratio {n} outside 16..31")
    return [((n - 16) >> k) & 1 for k in range(4)]


def divides_right(t, v, level, f, n):
    """True when DIV's rising edges after settling are n input periods apart for
    CHECK_PERIODS periods in a row, with no extra edge between them; False otherwise."""
    tin = 1.0 / f
    t_settle = SETTLE_CYCLES * tin
    try:
        rises = crossings(t, v, level, "rise")
    except ValueError:              # no rising edge at all: DIV is dead at this frequency
        return False
    rises = rises[rises >= t_settle]
    if rises.size < CHECK_PERIODS + 1:
        return False
    periods = np.diff(rises[:CHECK_PERIODS + 1]) / tin
    return bool(np.all(np.abs(periods - n) < SLIP))


def _run_point(c, folder, head, f, n, tag):
    """One transient at input frequency f and ratio n; True when it divides right."""
    tin = 1.0 / f
    if 0.5 * tin - 10e-12 <= 0:
        raise SimError(f"input frequency {f:.4g} Hz too high for a pulse with 10 ps edges")
    # settle, then the first edge comes within n cycles, then CHECK_PERIODS more periods
    tstop = (SETTLE_CYCLES + (CHECK_PERIODS + 1) * n + 2) * tin
    out = Path(folder) / f"div_{tag}.txt"
    if out.exists():
        out.unlink()
    body = DECK.read_text().replace("@FCLK@", f"{f:.6e}")
    for k, b in enumerate(bits(n)):
        body = body.replace(f"@P{k}@", str(b))
    tmax = min(tin / PTS_PER_CYCLE, TMAX_CAP)
    body = (body.replace("@TMAX@", f"{tmax:.4e}")
            .replace("@TSTOP@", f"{tstop:.4e}").replace("@OUT@", out.name))
    run(folder, f"div_{tag}", head + body)
    t, (v,) = wrdata(out, 1)
    if t[-1] < 0.99 * tstop:
        raise SimError(f"{folder}/div_{tag}.log: the run stopped at {t[-1]:.4g} s")
    return divides_right(t, v, c.vdd / 2, f, n)


def _passes(c, folder, head, f, log):
    for n in RATIOS:
        ok = _run_point(c, folder, head, f, n, f"{f / 1e9:.3f}g_n{n}")
        log.append((f, n, ok))
        if not ok:
            return False
    return True


def headroom(c, folder, f_osc):
    """(headroom, lower_bound, log): the sweep described in the module's text."""
    folder = Path(folder)
    kit = kit_cells(BUFFER_CELLS, c.pdk_root, folder / "kitcells_div.sp")
    head = deck_head(c, f"autssp div bench, corner {c.name}", [kit, MMD])
    log = []
    last_pass, first_fail = None, None
    for g in GRID:
        if _passes(c, folder, head, g * f_osc, log):
            last_pass = g
        else:
            first_fail = g
            break
    if last_pass is None:
        raise SimError(f"the divider fails at {GRID[0]} x f_osc, the sweep's lowest point: "
                       f"{log}")
    if first_fail is None:
        return last_pass, True, log
    for k in range(1, FINE_STEPS):
        g = last_pass + (first_fail - last_pass) * k / FINE_STEPS
        if not _passes(c, folder, head, g * f_osc, log):
            break
        last_pass = g
    return last_pass, False, log


def main(c):
    folder = Path(c.dir)
    f_osc = bench_osc.fmax(c, folder)
    # notes carry no "name = number", which signoff would read as a figure
    print(f"# f_osc {f_osc / 1e9:.4g} GHz (band code 0, VCTRL 0.50 V)", flush=True)
    h, lower_bound, log = headroom(c, folder, f_osc)
    for f, n, ok in log:
        print(f"# {f / 1e9:.4g} GHz in, ratio {n}: {'right' if ok else 'wrong'}", flush=True)
    if lower_bound:
        print(f"# the chain divides right at the sweep's top, {h} x f_osc: "
              "headroom is at least this", flush=True)
    emit("headroom", h)

"""Bench dcc: the duty cycle at CLK_OUT after the corrector has settled, outbuf and dcc on
the lane's load, driven at 7.75 GHz from a 45% and from a 55% clock.

The deck is benches/dcc.sp. Each point (source and seed) has two runs. With DCCEN low the
trim is neutral (VTN = VTP = VMID from the operating point), and the duty is read over the
last READ_CYCLES of OFF_CYCLES whole cycles. With DCCEN high the duty is read over the last
READ_CYCLES whole cycles before T_ON. The drawn cells' run starts from the neutral trim with
the sensor at the neutral duty, as the corrector starts when DCCEN rises. Each mismatch
seed (measure.with_mismatch over the bench's cells) starts from that run's settled state,
its trim moved by what its own duty with DCCEN low asks for, and settles from there in a
shorter run. A run is settled when its duty moves by at most DRIFT_MAX over the DRIFT_SPAN
before the read; a run that has moved more is repeated LONGER times as long, once, and
fails if it still moves. A run starts at the clock's phase of the state it starts from, so
the sensor's ripple carries on without a step.

The mismatch seeds run at the slow and fast processes, where the duty row binds
(MISMATCH_PROCESSES). At tt duty_pct is read on the cells as drawn.

Prints
   duty_pct              duty at CLK_OUT with the corrector settled, each seed and source
   duty_off_pct          the same cells' duty with DCCEN low (neutral trim)
   drift_pct             duty_pct less the duty DRIFT_SPAN before the read
   duty_nominal_pct      the drawn cells, each source, corrector settled and with DCCEN
   duty_off_nominal_pct  low
   settle_ns             DCCEN high to the last cycle more than SETTLE_BAND from the read
                         duty, the drawn cells from the neutral trim
   outbuf_power_uw       outbuf and its load from VDD over the read, the drawn cells (the
                         corrector's sensor current is drawn through CLK_OUT)
   dcc_power_uw          the corrector from its own supply over the same cycles
It writes duty.tsv (corner, source, seed, duty_pct, duty_off_pct, drift_pct) in the
corner's folder for doc/plots/duty.py.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from autssp.measure import crossings, integral, with_mismatch
from autssp.sim import ROOT, SimError, emit, kit_cells, measures, need, run, wrdata

DECK = ROOT / "benches" / "dcc.sp"
LOAD_CELLS = ("INVx3_ASAP7_75t_L", "INVx8_ASAP7_75t_L")
F_CLOCK = 7.75e9
SOURCES = (45.0, 55.0)              # the clock's duty (%) at vdd/2
RAMP = 12.5e-12                     # 0-100%: 10 ps 10-90%, OBI's edges at tt
MISMATCH_PROCESSES = ("ss", "ff")     # the slow and fast corners, and any study corner of them

# Times. From the neutral trim the corrector settles within 0.1 points in 5 ns or less; a
# seed starts near its own trim (seed_start) and is read after T_ON_SEED. At slow CLK_OUT
# is still falling at the start's phase, so a start cuts the first high time short and
# kicks the duty by 0.2-0.3 points, which takes 5-7 ns to die out at the 55% source.
T_ON_NOMINAL = 10e-9
T_ON_SEED = 8e-9
GAIN_SPAN = 5e-3                    # V: a smaller trim gives no gain to move a seed by
MOVE_MAX = 0.1                      # V
OFF_CYCLES = 12
READ_CYCLES = 8
DRIFT_SPAN = 2e-9
DRIFT_MAX = 0.05                    # points of duty
LONGER = 2.0
SETTLE_BAND = 0.1                   # points of duty

# Step caps tried in turn (the second after "timestep too small"). At 4 ps the fast corner's
# duty read 0.18 points low against 2 ps; 2 ps reads within 0.06 of 1 ps
# (doc/notes/dcc-bench-cost.md).
STEP_CAPS = (2e-12, 1e-12)
WORKERS = 3

VECTORS = ("v(clk_out)", "v(xdcc.s1)", "v(xdcc.sen)", "v(xdcc.vmid)", "v(vtn)", "v(vtp)",
           "i(vdd)", "i(vddc)")
STATE = ("xdcc.s1", "xdcc.sen", "xdcc.vmid", "vtn", "vtp")
TABLE = "duty.tsv"
COLUMNS = ("corner", "source_pct", "seed", "duty_pct", "duty_off_pct", "drift_pct")


# ---- readers -------------------------------------------------------------------------------

def cycles(t, v, level):
    """Every whole cycle of v (a rise to the next rise): (end times, high times, periods)."""
    rises = crossings(t, v, level, "rise")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rises: a whole cycle needs 2")
    falls = crossings(t, v, level, "fall")
    k = np.searchsorted(falls, rises[:-1])
    if np.any(k >= falls.size) or np.any(falls[np.minimum(k, falls.size - 1)] >= rises[1:]):
        raise ValueError("a cycle without a fall")
    return rises[1:], falls[k] - rises[:-1], np.diff(rises)


def window_duty(ends, highs, periods, end, count):
    """Duty (%) over the last `count` whole cycles that end by `end`, and the window's
    (start, end)."""
    ends, highs, periods = (np.asarray(x, dtype=float) for x in (ends, highs, periods))
    if not ends.size == highs.size == periods.size:
        raise ValueError("cycle arrays of different lengths")
    if count < 1:
        raise ValueError("a window needs a cycle")
    last = int(np.searchsorted(ends, end, side="right"))
    if last < count:
        raise ValueError(f"{last} whole cycles end by {end:.4g} s, {count} needed")
    sel = slice(last - count, last)
    return (float(100 * np.sum(highs[sel]) / np.sum(periods[sel])),
            (float(ends[last - count] - periods[last - count]), float(ends[last - 1])))


def settle_time(ends, duties, final, band, start=0.0):
    """From `start` to the end of the last cycle whose duty lies more than `band` from
    `final` (0 if none does). ValueError if the last cycle does: not settled."""
    ends = np.asarray(ends, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if ends.size == 0 or ends.size != duties.size or not np.all(np.isfinite(duties)):
        raise ValueError("no cycles, or cycles and duties that do not match")
    off = np.nonzero(np.abs(duties - final) > band)[0]
    if off.size and off[-1] == ends.size - 1:
        raise ValueError(f"the last cycle lies {duties[-1] - final:+.3f} points off")
    return float(ends[off[-1]] - start) if off.size else 0.0


def mean_power(t, i, vdd, a, b):
    """Mean power (W) that a supply of `vdd` delivers over [a, b], from its current as
    ngspice gives it (into the source's positive terminal: negative while it delivers)."""
    if not b > a or a < t[0] or b > t[-1]:
        raise ValueError(f"window [{a}, {b}] outside the run")
    return -vdd * integral(t, i, a, b) / (b - a)


def read_table(path):
    """The rows of a duty.tsv as dicts (corner as text, seed as int, the rest float)."""
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split("\t")) != COLUMNS:
        raise ValueError(f"{path}: not a duty table (header {lines[:1]})")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        cells = line.split("\t")
        if len(cells) != len(COLUMNS):
            raise ValueError(f"{path}:{n}: {len(cells)} fields, {len(COLUMNS)} expected")
        row = {"corner": cells[0], "seed": int(cells[2])}
        for name, cell in zip(COLUMNS[3:], cells[3:]):
            row[name] = float(cell)
            if not np.isfinite(row[name]):
                raise ValueError(f"{path}:{n}: {name} is not finite")
        row["source_pct"] = float(cells[1])
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


# ---- runs ----------------------------------------------------------------------------------

def bias_nb(c, folder):
    """NB of the drawn bias cell alone at this corner (DC)."""
    deck = (f"* autssp dcc bench, bias alone, corner {c.name}\n.include {c.header}\n"
            f".include {c.netlist}\nVdd VDD 0 {{vdd}}\nXb VDD 0 NB PB VREF VMR bias\n"
            ".control\nop\nlet nb_op = v(nb)\nprint nb_op\n"
            "echo autssp_run_complete\n.endc\n.end\n")
    (nb,) = need(measures(run(folder, "bias", deck)), "nb_op")
    if not 0.2 < nb < 0.6:
        raise SimError(f"bias alone: not running (NB {nb:.3f} V)")
    return nb


def _deck(c, cells, kit, name, nb, duty, t_stop, state, cap):
    enable = 1 if state else 0
    ic = f".ic {' '.join(f'v({n})={v:.6f}' for n, v in state.items())}\n" if state else ""
    return (f"* autssp dcc bench, corner {c.name}, {name}\n.include {c.header}\n"
            f".include {Path(cells).resolve()}\n.include {Path(kit).resolve()}\n"
            f".param nb={nb:.6f} duty={duty / 100:.6f} tper={1 / F_CLOCK:.6e} "
            f"ramp={RAMP:.4e} enable={enable}\n"
            + DECK.read_text()
            + ic + ".options method=trap chgtol=1e-14\n"
            + ".control\nsave " + " ".join(VECTORS) + "\n"
            + f"tran 1p {t_stop:.4e} 0 {cap:.1e}\n"
            + f"wrdata {name}.dat " + " ".join(VECTORS) + "\n"
            + "echo autssp_run_complete\n.endc\n.end\n")


def _simulate(c, folder, cells, kit, name, nb, duty, t_stop, state):
    """One transient: DCCEN high from `state` (node: volts), or low if `state` is None."""
    errors = []
    for k, cap in enumerate(STEP_CAPS):
        tag = f"{name}_{k}"
        try:
            run(folder, tag, _deck(c, cells, kit, tag, nb, duty, t_stop, state, cap))
        except SimError as e:
            if "timestep too small" not in str(e).lower():
                raise
            errors.append(f"{cap:.0e}: {e}")
            continue
        t, ys = wrdata(folder / f"{tag}.dat", len(VECTORS))
        return t, dict(zip(VECTORS, ys))
    raise SimError(f"{folder}/{name}: stopped at every step cap: " + " | ".join(errors))


def read_run(t, w, vdd, t_on):
    """Figures of a run with DCCEN high: duty at the read, drift, the settling time from
    t = 0, the powers over the read and the state (node voltages) at the last whole period
    by t_on, where the clock has the phase of t = 0."""
    ends, highs, periods = cycles(t, w["v(clk_out)"], vdd / 2)
    duty, (a, b) = window_duty(ends, highs, periods, t_on, READ_CYCLES)
    before, _ = window_duty(ends, highs, periods, t_on - DRIFT_SPAN, READ_CYCLES)
    settle = settle_time(ends, 100 * highs / periods, duty, SETTLE_BAND)
    at = np.floor(t_on * F_CLOCK + 1e-6) / F_CLOCK
    state = {n: float(np.interp(at, t, w[f"v({n})"])) for n in STATE}
    return {"duty": duty, "drift": duty - before, "settle": settle,
            "outbuf_w": mean_power(t, w["i(vdd)"], vdd, a, b),
            "dcc_w": mean_power(t, w["i(vddc)"], vdd, a, b), "state": state}


def off_point(c, folder, cells, kit, nb, duty, seed):
    """Duty (%) with DCCEN low over the last READ_CYCLES of OFF_CYCLES."""
    t_stop = (OFF_CYCLES + 0.5) / F_CLOCK
    t, w = _simulate(c, folder, cells, kit, f"dcc_d{duty:g}_s{seed}off", nb, duty, t_stop,
                     None)
    try:
        ends, highs, periods = cycles(t, w["v(clk_out)"], c.vdd / 2)
        return window_duty(ends, highs, periods, t_stop, READ_CYCLES)[0]
    except ValueError as e:
        raise SimError(f"{folder}: DCCEN low, source {duty:g}%, seed {seed}: {e}") from e


def on_point(c, folder, cells, kit, nb, duty, seed, state):
    """One run with DCCEN high from `state`, repeated LONGER times as long, once, if it
    still drifts."""
    t_on = T_ON_SEED if seed else T_ON_NOMINAL
    name = f"dcc_d{duty:g}_s{seed}"
    for attempt in range(2):
        t, w = _simulate(c, folder, cells, kit, f"{name}{'ab'[attempt]}", nb, duty,
                         t_on + 0.5 / F_CLOCK, state)
        try:
            out = read_run(t, w, c.vdd, t_on)
        except ValueError as e:
            raise SimError(f"{folder}/{name}: {e}") from e
        if abs(out["drift"]) <= DRIFT_MAX:
            return out
        t_on *= LONGER
    raise SimError(f"{folder}/{name}: the duty still moves {out['drift']:+.3f} points over "
                   f"{DRIFT_SPAN * 1e9:g} ns after {t_on / LONGER * 1e9:g} ns "
                   f"(at most {DRIFT_MAX})")


def seed_start(nominal, off):
    """A seed's start: the drawn cells' settled state, with VTN and VTP moved by the trim
    that the seed's own neutral duty `off` asks for at the drawn cells' trim gain (duty on
    less duty off over VTN less VMID). No move where the drawn cells settled within
    GAIN_SPAN of the neutral trim; at most MOVE_MAX."""
    state = dict(nominal["state"])
    trim = state["vtn"] - state["xdcc.vmid"]
    if abs(trim) < GAIN_SPAN:
        return state
    gain = (nominal["duty"] - nominal["off"]) / trim
    if not gain < 0:
        raise ValueError(f"the trim raises the duty ({gain:.1f} points a volt)")
    move = float(np.clip((nominal["off"] - off) / gain, -MOVE_MAX, MOVE_MAX))
    state["vtn"] += move
    state["vtp"] += move
    return state


def run_point(c, folder, cells, kit, nb, duty, seed, nominal=None):
    """Both runs of one point: a seed from `nominal` (seed_start), the drawn cells (None)
    from the neutral trim with the sensor at the neutral duty."""
    off = off_point(c, folder, cells, kit, nb, duty, seed)
    if nominal is None:
        state = {"xdcc.s1": off / 100 * c.vdd, "xdcc.sen": off / 100 * c.vdd,
                 "xdcc.vmid": c.vdd / 2, "vtn": c.vdd / 2, "vtp": c.vdd / 2}
    else:
        try:
            state = seed_start(nominal, off)
        except ValueError as e:
            raise SimError(f"{folder}: source {duty:g}%: {e}") from e
    return {**on_point(c, folder, cells, kit, nb, duty, seed, state), "off": off}


def main(c):
    folder = Path(c.dir)
    kit = kit_cells(LOAD_CELLS, c.pdk_root, folder / "kitcells_dcc.sp")
    nb = bias_nb(c, folder)
    seeds = list(range(1, c.mmseeds + 1)) if c.process in MISMATCH_PROCESSES else []
    cells = {0: c.netlist}
    for seed in seeds:
        cells[seed] = folder / f"cells_s{seed}.sp"
        cells[seed].write_text(with_mismatch(c.netlist_text, seed, c.sigvt))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        nominal = dict(zip(SOURCES, pool.map(
            lambda d: run_point(c, folder, cells[0], kit, nb, d, 0), SOURCES)))
        jobs = {(d, s): pool.submit(run_point, c, folder, cells[s], kit, nb, d, s,
                                    nominal[d])
                for d in SOURCES for s in seeds}
        judged = {k: j.result() for k, j in jobs.items()} if seeds else \
            {(d, 0): nominal[d] for d in SOURCES}

    for (d, s), r in judged.items():
        emit("duty_pct", r["duty"])
    for (d, s), r in judged.items():
        emit("duty_off_pct", r["off"])
    for (d, s), r in judged.items():
        emit("drift_pct", r["drift"])
    for d in SOURCES:
        emit("duty_nominal_pct", nominal[d]["duty"])
        emit("duty_off_nominal_pct", nominal[d]["off"])
        emit("settle_ns", 1e9 * nominal[d]["settle"])
        emit("outbuf_power_uw", 1e6 * nominal[d]["outbuf_w"])
        emit("dcc_power_uw", 1e6 * nominal[d]["dcc_w"])

    rows = ["\t".join(COLUMNS)]
    for (d, s), r in sorted({**{(d, 0): nominal[d] for d in SOURCES}, **judged}.items()):
        rows.append(f"{c.name}\t{d:g}\t{s}\t{r['duty']:.4f}\t{r['off']:.4f}\t{r['drift']:.4f}")
    (folder / TABLE).write_text("\n".join(rows) + "\n")

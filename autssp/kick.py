"""The sampler's kick on the ring against the phase error at N = 31, at one corner
(`make kick C=CORNER`; AUTSSP_KICK_STUDY=control holds the reference low)."""
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from autssp import blocks
from autssp.bench import cpu_minutes
from autssp import measure as readers
from autssp.bench_osc import LOAD_CELLS
from autssp.sim import ROOT, Corner, SimError, emit, kit_cells, write_spiceinit

PS = 1e-12
F_REF = blocks.F_REF

# The loop bench's lock at 7.75 GHz, N = 31: band code and VCTRL at each corner
LOCK = {"tt": (15, 0.3196), "slow": (2, 0.3420), "fast": (37, 0.3607)}
# The locked loop's phase error against the undisturbed crossing, from the closed loop's
# waveforms (doc/notes/model-tail.md)
LOCK_ERROR = {"tt": 3.19 * PS, "slow": 4.68 * PS, "fast": 2.48 * PS}

# Planned offsets of the sampling edge from the undisturbed falling crossing of SMP
OFFSETS = tuple(x * PS for x in (-40, -33, -27, -21, -15, -10, -7, -5, -3.5, -2.5, -1.5, -1,
                                 -0.5, 0, 0.5, 1, 1.5, 2, 2.5, 3, 4, 5, 7, 10, 15, 21, 27,
                                 33, 40))

# Timing of the passes. The reference runs at 500 MHz to halve the run; the hold ends at the
# ring phase where it ends in the loop (2 ns after the rise), so the track-start edge meets
# the ring where it does there.
FIRST = 2.5e-9                      # first sampling edge: the ring has settled by 1.5 ns
PERIOD = 2e-9
LOOP_HIGH = 2e-9
SETTLED_FROM = 1.5e-9               # the pilot fits the ring's crossings from here on
SETTLED_PS = 0.01                   # the two halves of that fit agree on the period this well
PILOT_HIGH = 0.3e-9

# Steps: trap, the largest step CAP, and STEP between breakpoints over EDGE_WINDOW around
# every edge of CKS. The study pass halves both.
CAP = 2 * PS
STEP = 0.5 * PS
EDGE_WINDOW = (-10 * PS, 40 * PS)

# Crossings of n1 read against each sample: BEFORE crossings before the edge, and those
# AFTER[0]..AFTER[1] after it (the first crossing after the edge is 1). The track-start edge
# comes 8 cycles before the sample and the hold lasts 7.5 cycles.
BEFORE = 5
AFTER = (2, 6)
# A crossing of n1 this close ahead of the sampling instant already feels the sampler's
# clocks (CKSB moves a few ps before CKS), so it counts as after the edge.
GUARD = 15 * PS
PAIRED = 0.25                       # share of a period within which twin crossings pair up
POOL = 2

VECTORS = ["v(smp)", "v(cks)", "v(xvco.n1)", "v(xvcou.n1)", "v(obi)", "v(obiu)"]
PILOT_VECTORS = ["v(smp)", "v(cks)"]

# The undisturbed twin: a second ring on the same band bits and VCTRL, with the same loads and
# its own sampler held in track (as in the oscillator runs). Both rings share every time
# step, so the integration error of the fine steps at the edges, which moves a lone ring's
# phase by as much as the kick, cancels in their difference.
TWIN_NODES = ("SMP", "DVI", "OBI", "VTRIM", "CLK", "LD1", "LD2", "F1", "M0", "VSAM")
RING = "Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco\n"
DIVIDER = ("Xd0 VDD 0 DVI P0 VDD F1 M0 div23\n"
           "Cw_f1 F1 0 {1f*wireload*cscale}\nCw_m0 M0 0 {0.15f*wireload*cscale}\n")
TRACKING = "Xsam VDD 0 SMP VDD 0 VSAM sampler\nCw_vsam VSAM 0 {1f*wireload*cscale}\n"


# ---- deck ---------------------------------------------------------------------------------

def twin(text, suffix="u"):
    """Netlist lines with every instance and every node of TWIN_NODES renamed (suffix)."""
    nodes = {n.lower() for n in TWIN_NODES}
    out = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        words[0] += suffix
        words[1:] = [w + suffix.upper() if w.lower() in nodes else w for w in words[1:]]
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def twin_initial(ic, suffix="u"):
    """The twin's .ic items from the main deck's .ic line: each item on a ring node, a load
    node or an instance of the twin, renamed."""
    instances = {"xvco", "xob", "xld1", "xld2", "xd0", "xsam"}
    nodes = {n.lower() for n in TWIN_NODES}
    items = []
    for word in ic.replace("\n+", " ").split()[1:]:
        if not (word.startswith("v(") and ")=" in word):
            raise ValueError(f"not an .ic item: {word!r}")
        name, value = word[2:].split(")=")
        head, dot, rest = name.partition(".")
        if dot and head in instances:
            items.append(f"v({head}{suffix}.{rest})={value}")
        elif not dot and head in nodes:
            items.append(f"v({head}{suffix})={value}")
    if not any(i.startswith(f"v(xvco{suffix}.n1)") for i in items):
        raise ValueError("the .ic line does not start the ring")
    return ".ic " + "\n+ ".join(" ".join(items[k:k + 6]) for k in range(0, len(items), 6)) + "\n"


def copies(body):
    """Whether every line of the twin's original stands in the sampler deck `body`."""
    lines = set(body.splitlines())
    return all(ln in lines for ln in (RING + blocks.RING_LOADS + DIVIDER).splitlines())


def edge_windows(edges, high, d_sample, d_track, step):
    """Breakpoint windows over every edge of CKS: the sampling edges and the track starts."""
    lo, hi = EDGE_WINDOW
    out = []
    for e in edges:
        for x in (e + d_sample, e + high + d_track):
            out.append((x + lo, x + hi, step))
    return out


def kick_pass(c, folder, kit, band, vctrl, name, edges, high, nodes, windows, cap,
              reference=True, hint=None):
    """One transient of the sampler deck with the reference rising at `edges` (held low with
    `reference` False), and the twin ring. Returns (t, {vector: values})."""
    body = blocks._sampler_body(c, band, vctrl, edges if reference else [], high)
    if not copies(body):
        raise SimError("sampler deck: the ring, its loads or its divider cell are not the twin's")
    ic = blocks._initial(nodes, band, c.vdd)
    extra = twin(RING + blocks.RING_LOADS + DIVIDER + TRACKING) + twin_initial(ic)
    body = body.replace(".ic v(xvco.n1)=0\n", ic + extra)
    settings = tuple((method, chgtol, cap) for method, chgtol, _ in blocks.EDGE_SETTINGS)
    return blocks._simulate(c, folder, name, f"autssp kick, band {band}",
                            [kit, ROOT / "spice/mmd.sp"], body, edges[-1] + PERIOD, cap,
                            VECTORS, settings, windows,
                            [edges, [e + high for e in edges]], uic=True, hint=hint)


# ---- readers ------------------------------------------------------------------------------

def paired_differences(main, twin_crossings, period):
    """Crossings of the main ring and, for each, its time less the twin's crossing nearest
    it: (times, differences). Every crossing of the main ring must have a twin crossing within
    PAIRED of a period."""
    a = np.asarray(main, float)
    b = np.asarray(twin_crossings, float)
    for x, what in ((a, "main"), (b, "twin")):
        if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
            raise ValueError(f"{what} crossings: need two or more finite times")
        if np.any(np.diff(x) <= 0):
            raise ValueError(f"{what} crossings are not increasing")
    if not period > 0:
        raise ValueError("the period must be positive")
    k = np.clip(np.searchsorted(b, a), 1, b.size - 1)
    nearest = np.where(np.abs(a - b[k - 1]) <= np.abs(b[k] - a), b[k - 1], b[k])
    d = a - nearest
    if np.any(np.abs(d) > PAIRED * period):
        raise ValueError(f"the rings are {np.abs(d).max() / period:.2f} of a period apart")
    return a, d


def line(times, differences, instant, first, last):
    """The straight line through the differences at crossings `first`..`last` counted from
    `instant` (1 is the first crossing after it, -1 the last one before): (slope, a function
    giving the line's value at a time, largest residual)."""
    x = np.asarray(times, float)
    d = np.asarray(differences, float)
    if x.shape != d.shape or x.ndim != 1:
        raise ValueError("crossings and differences do not pair up")
    j = int(np.searchsorted(x, instant))
    lo = j + first - (1 if first > 0 else 0)
    hi = j + last - (1 if last > 0 else 0)
    if not (first < last and 0 <= lo and hi < x.size) or first * last < 0:
        raise ValueError(f"crossings {first}..{last} around {instant:.4g} s are not there")
    xs, ds = x[lo:hi + 1], d[lo:hi + 1]
    slope, offset = np.polyfit(xs - instant, ds, 1)
    residual = float(np.abs(ds - (offset + slope * (xs - instant))).max())
    return float(slope), (lambda at: float(offset + slope * (at - instant))), residual


def edge_step(times, differences, instant, before=BEFORE, after=AFTER, guard=GUARD):
    """The ring's phase step at `instant`: the line through the differences from its twin at
    the crossings after[0]..after[1] after it less the line through the `before` crossings
    before it, both taken at the instant (crossings within `guard` ahead of it count as
    after it). Returns (step, slope before, slope after, largest residual after).
    Positive: the ring crosses later than it did."""
    slope_b, at_b, _ = line(times, differences, instant - guard, -before, -1)
    slope_a, at_a, residual = line(times, differences, instant - guard, *after)
    return at_a(instant) - at_b(instant), slope_b, slope_a, residual


def frequency_offset(shift, f_out, f_ref=F_REF):
    """The in-loop frequency offset of one shift a reference period: positive when the
    ring runs fast (its crossings early, a negative shift)."""
    return -np.asarray(shift, float) * f_ref * f_out


def extrapolated_shift(times, instant, before=BEFORE, after=AFTER, guard=GUARD):
    """The lone ring's reading: its crossings after[0]..after[1] after `instant` less the
    straight line through the `before` crossings before it, on average (crossings within
    `guard` ahead of it count as after it)."""
    x = np.asarray(times, float)
    if x.ndim != 1 or np.any(np.diff(x) <= 0):
        raise ValueError("crossings must be increasing")
    j = int(np.searchsorted(x, instant - guard))
    if j < max(before, 2) or j + after[1] > x.size or not 1 <= after[0] <= after[1]:
        raise ValueError(f"too few crossings around {instant:.4g} s")
    slope, offset = np.polyfit(np.arange(-before, 0), x[j - before:j], 1)
    k = np.arange(after[0] - 1, after[1])
    return float(np.mean(x[j + k] - (offset + slope * k)))


def readings(t, w, vdd, edges, period, instants=None, track_delay=None):
    """For each reference edge, a dict (seconds, slopes in s/s): the sampling instant (CKS
    falling, or `instants` where no edge samples) and the track start (CKS rising, or
    `track_delay` after the instant); dt, the instant's offset from the undisturbed falling
    crossing of SMP; n1's step against its twin at the sampling edge (kick) and at the
    track start (track_kick, NaN at the last edge); the slope of that difference in the hold
    and in the track before the edge; the hold line's largest residual; OBI's kick; and the
    lone ring's reading at the edge (lone_kick) and from this edge to the next
    (lone_period, NaN at the last)."""
    half = vdd / 2
    smp = readers.crossings(t, w["v(smp)"], half, "fall")
    ring = readers.crossings(t, w["v(xvco.n1)"], half, "fall")
    x, d = paired_differences(ring, readers.crossings(t, w["v(xvcou.n1)"], half, "fall"),
                              period)
    obi = paired_differences(readers.crossings(t, w["v(obi)"], half, "fall"),
                             readers.crossings(t, w["v(obiu)"], half, "fall"), period)
    if instants is None:
        fall = readers.crossings(t, w["v(cks)"], half, "fall")
        rise = readers.crossings(t, w["v(cks)"], half, "rise")
        instants, starts = [], []
        for e in edges:
            s = fall[(fall > e) & (fall < e + 0.2e-9)]
            if s.size != 1:
                raise ValueError(f"edge at {e:.4g} s: {s.size} sampling edges")
            r = rise[rise > s[0]][:1]
            if r.size == 0:
                raise ValueError(f"edge at {e:.4g} s: CKS does not rise again")
            instants.append(float(s[0]))
            starts.append(float(r[0]))
    else:
        if track_delay is None:
            raise ValueError("instants given without the track start's delay")
        starts = [s + track_delay for s in instants]
    rows = []
    for k, (s, r) in enumerate(zip(instants, starts)):
        kick, slope_track, slope_hold, residual = edge_step(x, d, s)
        if x[int(np.searchsorted(x, s - GUARD)) + AFTER[1] - 1] >= r:
            raise ValueError(f"the hold after {s:.4g} s ends before crossing {AFTER[1]}")
        track_kick = lone_period = float("nan")
        if k + 1 < len(instants):
            if not s < r < instants[k + 1]:
                raise ValueError(f"the track start at {r:.4g} s is not between its edges")
            _, hold_at, _ = line(x, d, s - GUARD, *AFTER)
            _, track_at, _ = line(x, d, instants[k + 1] - GUARD, -BEFORE, -1)
            track_kick = track_at(r) - hold_at(r)
            j = int(np.searchsorted(ring, s - GUARD))
            n = int(np.searchsorted(ring, instants[k + 1] - GUARD))
            lone_period = extrapolated_shift(ring, s, after=(n - j - BEFORE + 1, n - j))
        rows.append({"instant": s, "track_start": r,
                     "dt": float(s - blocks.undisturbed_crossing(smp, s)),
                     "kick": kick, "track_kick": track_kick, "hold_slope": slope_hold,
                     "track_slope": slope_track, "residual": residual,
                     "obi_kick": edge_step(*obi, s)[0],
                     "lone_kick": extrapolated_shift(ring, s), "lone_period": lone_period})
    return rows


def curve_at(dt, values, at):
    """The curve's value at offset `at`, linear between the measured points either side;
    ValueError outside them."""
    x = np.asarray(dt, float)
    y = np.asarray(values, float)
    if x.shape != y.shape or x.size < 2 or not np.all(np.isfinite(x) & np.isfinite(y)):
        raise ValueError("curve: need two or more finite points that pair up")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("curve: two points at one offset")
    if not x[0] <= at <= x[-1]:
        raise ValueError(f"curve: {at * 1e12:.2f} ps outside {x[0] * 1e12:.2f} to "
                         f"{x[-1] * 1e12:.2f} ps")
    return float(np.interp(at, x, y))


# ---- the curve file -----------------------------------------------------------------------

# Each row: the phase error; the step at the sampling edge and its in-loop offset; OBI's
# step; the step at the track start; the ring's offset against its twin while it holds and
# while it tracks (MHz, positive fast); the whole reference period in the loop (2 ns of hold
# and 2 ns of track at 250 MHz, from the pass's median slopes) and its offset; the hold
# line's residual; the lone ring's readings.
ROW_KEYS = ("dt_ps", "kick_ps", "kick_mhz", "obi_kick_ps", "track_kick_ps", "hold_mhz",
            "track_mhz", "loop_shift_ps", "loop_mhz", "residual_ps", "lone_kick_ps",
            "lone_period_ps")


def _ps(x):
    return None if np.isnan(x) else float(x) / PS


def loop_shift(row, hold_slope, track_slope, f_ref=F_REF):
    """The ring's shift over one of the loop's reference periods (s): both steps, LOOP_HIGH
    at `hold_slope` and the rest of the period at `track_slope`; NaN without a track step."""
    return (row["kick"] + row["track_kick"] + hold_slope * LOOP_HIGH
            + track_slope * (1 / f_ref - LOOP_HIGH))


def curve_rows(rows, f_out):
    """Rows of readings() as the curve file's dicts, in ps and MHz, in order of offset. The
    loop's period takes the median slopes of all the rows."""
    hold = float(np.median([r["hold_slope"] for r in rows]))
    track = float(np.median([r["track_slope"] for r in rows]))
    out = []
    for r in sorted(rows, key=lambda r: r["dt"]):
        total = loop_shift(r, hold, track)
        out.append({"dt_ps": r["dt"] / PS, "kick_ps": r["kick"] / PS,
                    "kick_mhz": float(frequency_offset(r["kick"], f_out)) / 1e6,
                    "obi_kick_ps": r["obi_kick"] / PS, "track_kick_ps": _ps(r["track_kick"]),
                    "hold_mhz": -r["hold_slope"] * f_out / 1e6,
                    "track_mhz": -r["track_slope"] * f_out / 1e6,
                    "loop_shift_ps": _ps(total),
                    "loop_mhz": None if np.isnan(total)
                    else float(frequency_offset(total, f_out)) / 1e6,
                    "residual_ps": r["residual"] / PS, "lone_kick_ps": r["lone_kick"] / PS,
                    "lone_period_ps": _ps(r["lone_period"])})
    return out


def write_curve(path, data):
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read_curve(path):
    """A kick curve file: {corner, band, vctrl, f_out, f_ref, source, rows, ...}, each row
    with ROW_KEYS. Raises ValueError on a file that lacks them or whose offsets repeat."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ValueError(f"{path}: {e}") from e
    for key in ("corner", "band", "vctrl", "f_out", "f_ref", "source", "rows"):
        if key not in data:
            raise ValueError(f"{path}: no {key}")
    rows = data["rows"]
    if not isinstance(rows, list) or len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    for r in rows:
        if not isinstance(r, dict) or set(ROW_KEYS) - set(r):
            raise ValueError(f"{path}: a row lacks {sorted(set(ROW_KEYS) - set(r or {}))}")
        for key in ("dt_ps", "kick_ps", "kick_mhz"):
            if not isinstance(r[key], (int, float)) or not np.isfinite(r[key]):
                raise ValueError(f"{path}: {key} is not a number")
    dt = [r["dt_ps"] for r in rows]
    if np.any(np.diff(dt) <= 0):
        raise ValueError(f"{path}: offsets not increasing")
    if not data["f_out"] > 0 or not data["f_ref"] > 0:
        raise ValueError(f"{path}: frequencies must be positive")
    return data


def offset_mhz_at(data, dt, key="loop_mhz"):
    """An in-loop frequency offset (MHz, positive fast) at phase error `dt` (s) from a curve
    file's rows: the whole loop period's (loop_mhz) or the sampling edge's (kick_mhz)."""
    pairs = [(r["dt_ps"] * PS, r[key]) for r in data["rows"] if r[key] is not None]
    return curve_at([p[0] for p in pairs], [p[1] for p in pairs], dt)


# ---- runs ---------------------------------------------------------------------------------

def pilot(c, folder, kit, band, vctrl, nodes, hint, cap=CAP, step=STEP, name="kick_pilot"):
    """The buffer's delays to the sampling edge and to the track start, and the ring's
    period and phase: (d_sample, d_track, t_osc, origin)."""
    edges = [FIRST]
    windows = [(e + 10 * PS, e + 80 * PS, step) for e in (FIRST, FIRST + PILOT_HIGH)]
    t, w = blocks._simulate(
        c, folder, name, f"autssp kick pilot, band {band}",
        [kit, ROOT / "spice/mmd.sp"],
        blocks._sampler_body(c, band, vctrl, edges, PILOT_HIGH).replace(
            ".ic v(xvco.n1)=0\n", blocks._initial(nodes, band, c.vdd)),
        FIRST + PILOT_HIGH + 0.3e-9, cap, PILOT_VECTORS,
        tuple((m, tol, cap) for m, tol, _ in blocks.EDGE_SETTINGS), windows,
        [edges, [FIRST + PILOT_HIGH]], uic=True, hint=hint)
    half = c.vdd / 2
    fall = readers.crossings(t, w["v(cks)"], half, "fall")
    rise = readers.crossings(t, w["v(cks)"], half, "rise")
    fall, rise = fall[fall > FIRST], rise[rise > FIRST + PILOT_HIGH]
    if fall.size != 1 or rise.size != 1:
        raise SimError("kick pilot: CKS does not fall and rise once")
    ring = readers.crossings(t, w["v(smp)"], half, "fall")
    ring = ring[(ring > SETTLED_FROM) & (ring < fall[0] - 40 * PS)]
    if ring.size < 6:
        raise SimError("kick pilot: too few crossings of the settled ring")
    periods = np.diff(ring)
    early, late = periods[:periods.size // 2].mean(), periods[periods.size // 2:].mean()
    if abs(early - late) > SETTLED_PS * PS:
        raise SimError(f"kick pilot: the ring's period still moves ({early / PS:.3f} ps, "
                       f"then {late / PS:.3f} ps)")
    t_osc = float(np.polyfit(np.arange(ring.size), ring, 1)[0])
    return float(fall[0] - FIRST), float(rise[0] - FIRST - PILOT_HIGH), t_osc, float(ring[-1])


def planned_edges(targets, shifts, d_sample, t_osc, origin):
    """Reference edges that put each sampling instant `targets` (plus `shifts`) after the
    ring's falling crossing of SMP, PERIOD apart from FIRST."""
    edges = []
    for k, (dt, shift) in enumerate(zip(targets, shifts)):
        m = np.round((FIRST + k * PERIOD + d_sample - origin) / t_osc)
        edges.append(origin + m * t_osc + dt + shift - d_sample)
    return edges


def hold_time(t_osc):
    """The pass's high time: the loop's, less whole periods, near half of PERIOD."""
    return float(LOOP_HIGH - np.round((LOOP_HIGH - PERIOD / 2) / t_osc) * t_osc)


# The control study's settings (name, largest step, breakpoint spacing): this module's two,
# and the loop bench's (4 ps, breakpoints 2 ps apart over its edges).
CONTROL_STEPS = (("normal", CAP, STEP), ("half", CAP / 2, STEP / 2), ("loop", 4 * PS, 2 * PS))


def kick_curve(c, folder, band, vctrl, targets=OFFSETS, control=False):
    """The kick at `band` and `vctrl`. Returns a dict: f_out, d_sample, d_track, high, and
    runs, {name: rows of readings()}. The curve: p0 as planned from the pilot, p1 with each
    edge moved by its miss in p0, and p1_half, p1's targets and moves at half the step from
    a pilot at half the step. With `control`, the reference held low and the windows kept,
    one pass at each of CONTROL_STEPS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, c.pdk_root)
    kit = kit_cells(LOAD_CELLS, c.pdk_root, folder / "kitcells_kick.sp")
    nodes = blocks.operating_point(c, folder, kit, vctrl)
    hint = {}
    with ThreadPoolExecutor(max_workers=POOL) as pool:
        normal = pool.submit(pilot, c, folder, kit, band, vctrl, nodes, hint)
        halved = None if control else pool.submit(pilot, c, folder, kit, band, vctrl, nodes,
                                                   hint, CAP / 2, STEP / 2, "kick_pilot_half")
        timing = {1.0: normal.result(), 0.5: None if control else halved.result()}
    d_sample, d_track, t_osc, origin = timing[1.0]
    high = hold_time(t_osc)
    out = {"f_out": 1 / t_osc, "d_sample": d_sample, "d_track": d_track, "high": high,
           "runs": {}}

    def one(name, edges, cap, step, period):
        windows = edge_windows(edges, high, d_sample, d_track, step)
        t, w = kick_pass(c, folder, kit, band, vctrl, name, edges, high, nodes, windows,
                         cap, reference=not control, hint=hint)
        # with the reference held low, the instants where the edges would have sampled
        instants = [e + d_sample for e in edges] if control else None
        try:
            return readings(t, w, c.vdd, edges, period, instants,
                            high + d_track - d_sample)
        except ValueError as e:
            raise SimError(f"{folder}/{name}: {e}") from e

    shifts = np.zeros(len(targets))
    edges = planned_edges(targets, shifts, d_sample, t_osc, origin)
    if control:
        with ThreadPoolExecutor(max_workers=POOL) as pool:
            runs = {name: pool.submit(one, f"kick_control_{name}", edges, cap, step, t_osc)
                    for name, cap, step in CONTROL_STEPS}
            out["runs"] = {name: r.result() for name, r in runs.items()}
        return out
    out["runs"]["p0"] = one("kick_p0", edges, CAP, STEP, t_osc)
    shifts = np.array(targets) - np.array([r["dt"] for r in out["runs"]["p0"]])
    edges = planned_edges(targets, shifts, d_sample, t_osc, origin)
    d_half, _, t_half, origin_half = timing[0.5]
    edges_half = planned_edges(targets, shifts, d_half, t_half, origin_half)
    with ThreadPoolExecutor(max_workers=POOL) as pool:
        full = pool.submit(one, "kick_p1", edges, CAP, STEP, t_osc)
        half = pool.submit(one, "kick_p1_half", edges_half, CAP / 2, STEP / 2, t_half)
        out["runs"]["p1"] = full.result()
        out["runs"]["p1_half"] = half.result()
    return out


# ---- the command --------------------------------------------------------------------------

def lock_point(corner):
    """Band code and VCTRL: AUTSSP_KICK_BAND and AUTSSP_KICK_VCTRL, else LOCK."""
    band, vctrl = os.environ.get("AUTSSP_KICK_BAND"), os.environ.get("AUTSSP_KICK_VCTRL")
    if (band is None) != (vctrl is None):
        raise SimError("give AUTSSP_KICK_BAND and AUTSSP_KICK_VCTRL together")
    if band is not None:
        return int(band), float(vctrl)
    if corner not in LOCK:
        raise SimError(f"no lock point for corner {corner}: give AUTSSP_KICK_BAND and "
                       "AUTSSP_KICK_VCTRL")
    return LOCK[corner]


def main(argv=()):
    study = os.environ.get("AUTSSP_KICK_STUDY", "curve")
    if study not in ("curve", "control"):
        print(f"AUTSSP_KICK_STUDY must be curve or control, not {study!r}", file=sys.stderr)
        return 2
    wall = time.time()
    try:
        c = Corner()
        print(c.describe(), flush=True)
        band, vctrl = lock_point(c.name)
        result = kick_curve(c, c.dir / "kick", band, vctrl, control=study == "control")
        report(c, band, vctrl, result, study, time.time() - wall)
    except (SimError, ValueError) as e:
        print(f"kick failed: {e}", file=sys.stderr)
        return 1
    finally:
        print(f"kick: {cpu_minutes():.1f} CPU-minutes (user + sys, with its simulations)",
              flush=True)
    return 0


def report(c, band, vctrl, result, study, wall):
    """Print the table and the figures, and write kick_curve.json (kick_control.json)."""
    f_out = result["f_out"]
    runs = {name: curve_rows(rows, f_out) for name, rows in result["runs"].items()}
    print(f"band {band}, VCTRL {vctrl:.4f} V: ring at {f_out / 1e9:.4f} GHz, "
          f"d_sample {result['d_sample'] / PS:.2f} ps, hold {result['high'] * 1e9:.4f} ns")
    for name, rows in runs.items():
        print(f"run {name}: " + " ".join(ROW_KEYS))
        for r in rows:
            print("  " + " ".join(_fmt(r[k]) for k in ROW_KEYS))
    source = (f"autssp.kick ({study}) at corner {c.name}, commit {blocks._commit()}, trap, "
              f"{CAP / PS:g} ps largest step, breakpoints {STEP / PS:g} ps apart over every "
              f"CKS edge; half: both halved")
    plan = {name: [r["instant"] for r in rows] for name, rows in result["runs"].items()}
    common = {"corner": c.name, "band": band, "vctrl": vctrl, "f_out": f_out, "f_ref": F_REF,
              "study": study, "d_sample": result["d_sample"], "d_track": result["d_track"],
              "high": result["high"], "source": source, "instants": plan}
    emit("f_out_ghz", f_out / 1e9)
    if study == "control":
        write_curve(c.dir / "kick_control.json", {**common, "rows": runs["normal"],
                                                  "runs": runs})
        read_curve(c.dir / "kick_control.json")
        for name, rows in runs.items():
            for key in ("kick_ps", "track_kick_ps", "lone_kick_ps", "lone_period_ps"):
                values = [r[key] for r in rows if r[key] is not None]
                emit(f"{name}_{key[:-3]}_peak_ps", max(values, key=abs))
            lone = float(np.mean([r["lone_period_ps"] for r in rows
                                  if r["lone_period_ps"] is not None]))
            emit(f"{name}_lone_period_mean_ps", lone)
            emit(f"{name}_lone_period_mean_mhz",
                 float(frequency_offset(lone * PS, f_out)) / 1e6)
        emit("kick_wall_s", wall)
        return

    # the curve: every point at the normal step, in order of offset
    curve = sorted(runs["p0"] + runs["p1"], key=lambda r: r["dt_ps"])
    keep = [r for k, r in enumerate(curve) if k == 0 or r["dt_ps"] > curve[k - 1]["dt_ps"]]
    write_curve(c.dir / "kick_curve.json", {**common, "rows": keep,
                                            "half_step_rows": runs["p1_half"]})
    read_curve(c.dir / "kick_curve.json")
    lock = [("lock", LOCK_ERROR[c.name])] if c.name in LOCK_ERROR else []
    for name, value in curve_figures(keep, runs["p1_half"], READ_NAMES + lock):
        emit(name, value)
    emit("kick_wall_s", wall)


READ_NAMES = [("m27", -27 * PS), ("zero", 0.0), ("p27", 27 * PS)]
CURVES = (("kick", "kick_ps", "kick_mhz"), ("loop", "loop_shift_ps", "loop_mhz"))


def curve_figures(rows, half, points=READ_NAMES):
    """The figures of a curve (rows of curve_rows at the normal step, in order of offset)
    and of its half-step pass `half`: [(name, value)]. The peaks keep their sign; the
    halving figures are the largest distance of a half-step point from the normal curve at
    its own offset; the shifts and offsets are read at each of `points` ((name, offset in
    s)), and the hold and track offsets are medians."""
    out = [("points", len(rows)), ("span_low_ps", rows[0]["dt_ps"]),
           ("span_high_ps", rows[-1]["dt_ps"])]
    for label, key, mhz in CURVES:
        pairs = [(r["dt_ps"] * PS, r[key], r[mhz]) for r in rows if r[key] is not None]
        if len(pairs) < 2:
            raise ValueError(f"fewer than two points of {key}")
        x = [p[0] for p in pairs]
        out.append((f"{label}_peak_ps", max((p[1] for p in pairs), key=abs)))
        out.append((f"{label}_spread_mhz", max(p[2] for p in pairs) - min(p[2] for p in pairs)))
        moved = [abs(h[key] - curve_at(x, [p[1] for p in pairs], h["dt_ps"] * PS))
                 for h in half if h[key] is not None and x[0] <= h["dt_ps"] * PS <= x[-1]]
        if not moved:
            raise ValueError(f"no half-step point of {key} inside the curve")
        out.append((f"halving_{label}_ps", max(moved)))
        for name, at in points:
            out.append((f"{label}_{name}_ps", curve_at(x, [p[1] for p in pairs], at)))
            out.append((f"{label}_{name}_mhz", curve_at(x, [p[2] for p in pairs], at)))
    for name, key in (("hold_median_mhz", "hold_mhz"), ("track_median_mhz", "track_mhz"),
                      ("residual_median_ps", "residual_ps")):
        out.append((name, float(np.median([r[key] for r in rows]))))
    return out


def _fmt(value):
    return "     nan" if value is None else f"{value:9.4f}"


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

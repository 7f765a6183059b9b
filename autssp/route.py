"""The loop's redesign in the model: a sampler pump cut near lock, its gain code, and the
jitter that the new loop leaves."""
import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from autssp import cosim, linear, noise
from autssp.loop import Params

LINEAR_RANGE = 0.10         # V of VSAM either side of the lock level
A_CENTRE = math.sqrt(0.2 * 0.5)     # gain per cycle in the middle of 8-20 MHz
MERGE = 1e-4                # V: table points closer than this are one point
RATIOS = tuple(range(16, 32))
N_JITTER = 31

# Sources of the jitter estimate by the way the loop shapes them
DISTURBANCES = ("ring, thermal", "ring, flicker", "R1")
SAMPLED = ("SMP buffer", "sampler kT/C")
PUMP = ("pump and bias",)
OUTSIDE = ("output buffer",)


# ---- the compressed pump ------------------------------------------------------------------

def column_lock(vsam, q, leak_charge):
    """VSAM at which a pump column's charge cancels `leak_charge` (C a period), on the
    table's straight segments."""
    net = np.asarray(q, dtype=float) + leak_charge
    if not net[0] < 0 < net[-1]:
        raise ValueError(f"the pump cannot cancel {leak_charge * 1e15:.3g} fC a period "
                         f"({net[0] * 1e15:.3g} to {net[-1] * 1e15:.3g} fC)")
    above = net > 0
    if np.count_nonzero(above[1:] != above[:-1]) != 1:
        raise ValueError("the pump's charge crosses the lock level more than once")
    k = int(np.argmax(above))
    return float(brentq(lambda v: np.interp(v, vsam, net), vsam[k - 1], vsam[k], xtol=1e-9))


def compressed_pump(params, cut, linear_range=LINEAR_RANGE, q_scale=1.0, offset=0.0):
    """params with the sampler pump's charge table reshaped column by column around each
    column's lock level v0.

    Within +-linear_range of v0 the charge is a straight line through the lock charge with
    the measured slope at v0 divided by `cut`. Beyond it the measured curve carries on,
    moved out by linear_range and times q_scale, so the pump's own slope and its saturated
    charge come back past the knee: a degenerated pair and a second pair that steers only
    beyond +-linear_range. linear_range None makes the line run to the table's ends,
    clipped at q_scale times the measured charges there: a pump degenerated over the whole
    swing. `offset` (C) is added to every pulse, a pump whose up and down charges differ."""
    if isinstance(cut, bool) or not isinstance(cut, (int, float)) or not cut >= 1:
        raise ValueError(f"the cut must be a number of 1 or more, got {cut!r}")
    if not q_scale >= 1:
        raise ValueError(f"the saturated charge may only stay or grow, got x{q_scale!r}")
    if linear_range is not None and not linear_range > 0:
        raise ValueError(f"the linear range must be positive, got {linear_range!r}")
    if not math.isfinite(offset):
        raise ValueError(f"the offset charge must be finite, got {offset!r}")

    vsam = np.asarray(params.cp_vsam, dtype=float)
    table = np.asarray(params.cp_q, dtype=float)
    leak_charge = params.i_leak / params.f_ref
    h = float(min(np.diff(vsam))) / 2
    locks = [column_lock(vsam, table[:, j], leak_charge) for j in range(table.shape[1])]

    # Every knee, lock level and moved table point is a table point, so each column is exact
    points = [vsam]
    for v0 in locks:
        points.append([v0])
        if linear_range is not None:
            points.append([v0 - linear_range, v0 + linear_range])
    if linear_range is not None:
        points += [vsam - linear_range, vsam + linear_range]
    grid = np.unique(np.clip(np.concatenate(points), vsam[0], vsam[-1]))
    grid = grid[np.concatenate(([True], np.diff(grid) > MERGE))]

    columns = []
    for j, v0 in enumerate(locks):
        measured = table[:, j]
        q0 = float(np.interp(v0, vsam, measured))
        slope = (np.interp(v0 + h, vsam, measured) - np.interp(v0 - h, vsam, measured)) / (2 * h)
        d = grid - v0
        if linear_range is None:
            out = np.clip(slope / cut * d, q_scale * (measured[0] - q0),
                          q_scale * (measured[-1] - q0))
        else:
            out = slope / cut * np.clip(d, -linear_range, linear_range)
            for side in (1, -1):
                beyond = side * d > linear_range
                moved = np.interp(grid[beyond] - side * linear_range, vsam, measured) - q0
                out[beyond] += q_scale * moved
        columns.append(q0 + out + offset)

    shape = (f"; sampler pump cut {cut:g}x within "
             + ("the whole swing" if linear_range is None
                else f"+-{linear_range * 1e3:.0f} mV")
             + f" of its lock level, saturated charge x{q_scale:g}"
             + (f", offset {offset * 1e15:+.3g} fC" if offset else ""))
    return replace(params, cp_vsam=grid.tolist(), cp_q=np.array(columns).T.tolist(),
                   source=params.source + shape)


# ---- gain code ----------------------------------------------------------------------------

@dataclass(frozen=True)
class CodeRange:
    first: int            # band codes first..last, both included
    last: int
    cut: float


def check_code(table):
    """The code table must cover bands 0..63 once, in order, with cuts of 1 or more."""
    if not table:
        raise ValueError("the gain code has no range")
    expected = 0
    for r in table:
        if r.first != expected or r.last < r.first or not r.cut >= 1:
            raise ValueError(f"gain code range {r} does not follow band {expected - 1} "
                             "or has a cut below 1")
        expected = r.last + 1
    if expected != 64:
        raise ValueError(f"the gain code ends at band {expected - 1}, not 63")


def cut_for(table, band):
    check_code(table)
    for r in table:
        if r.first <= band <= r.last:
            return r.cut
    raise ValueError(f"band {band} outside 0..63")


def size_code(points, edges, centre=A_CENTRE):
    """A code table over the band ranges that `edges` start (bands 0..63), each cut set so
    that the range's gains per cycle at cut 1, points [(band, a)], sit on `centre` in the
    geometric mean of their extremes. A range with no point takes the cut of the nearest
    range that has one."""
    starts = [0] + [int(e) for e in edges]
    if any(b <= a for a, b in zip(starts, starts[1:])) or starts[-1] > 63:
        raise ValueError(f"range edges must rise within 1..63, got {list(edges)}")
    ends = [s - 1 for s in starts[1:]] + [63]
    groups = [[a for band, a in points if first <= band <= last]
              for first, last in zip(starts, ends)]
    if not any(groups):
        raise ValueError("no gain to size the code from")
    if any(not a > 0 for g in groups for a in g):
        raise ValueError("gains per cycle must be positive")
    cuts = [math.sqrt(min(g) * max(g)) / centre if g else None for g in groups]
    filled = [k for k, c in enumerate(cuts) if c is not None]
    table = []
    for k, (first, last) in enumerate(zip(starts, ends)):
        cut = cuts[k] if cuts[k] is not None else cuts[min(filled, key=lambda j: abs(j - k))]
        table.append(CodeRange(first, last, round(max(cut, 1.0), 2)))
    return table


# ---- the loop at each ratio ---------------------------------------------------------------

@dataclass
class Figures:
    n_div: int
    band: int
    cut: float
    vctrl: float
    k_vco: float          # Hz/V
    q_slope: float        # C/s, Q'
    a: float
    f_c: float            # Hz, sampled loop
    margin: float         # deg, sampled loop
    pole: float           # |z|, largest
    q_plateau: float      # C
    q_floor: float        # C
    df_hold: float        # Hz


def ratio_figures(params, n_div, band, cut):
    """The sampled loop, gain per cycle and hold range at N on `band`, with params' pump
    (already compressed by `cut`, which is recorded)."""
    g, f_c, margin = linear.bandwidth(params, band, n_div * params.f_ref)
    hold = linear.hold_range(params, g)
    return Figures(n_div=n_div, band=band, cut=cut, vctrl=g.vctrl, k_vco=g.k_vco,
                   q_slope=linear.charge_slope(params, g), a=linear.cycle_gain(params, g),
                   f_c=f_c, margin=margin,
                   pole=float(abs(linear.sampled_loop(params, g).poles()[0])),
                   q_plateau=hold.q_plateau, q_floor=hold.q_floor, df_hold=hold.df_hold)


def evaluate(params, bands, table, **pump):
    """Figures for each ratio of `bands` ({N: band the search found}) with the cut that
    the code table gives that band; `pump` goes to compressed_pump. table None keeps the
    measured pump."""
    if table is None:
        return [ratio_figures(params, n, bands[n], 1.0) for n in sorted(bands)]
    made = {}
    out = []
    for n in sorted(bands):
        cut = cut_for(table, bands[n])
        if cut not in made:
            made[cut] = compressed_pump(params, cut, **pump)
        out.append(ratio_figures(made[cut], n, bands[n], cut))
    return out


def traced_starts(params_json, folder, ratios, seed=1):
    """cosim.cold_starts with the sampler loop's periods kept (benches/logic/cold_trace.py):
    ({N: ColdStart}, {N: [period, ...]}), each period a dict of t, phase_error, vctrl, f_out,
    dzw and lock from SSEN's first rise on."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    Params.from_json(params_json)
    env = {"AUTSSP_PARAMS": str(Path(params_json).resolve()),
           "AUTSSP_RATIOS": ",".join(map(str, ratios)), "AUTSSP_SEED": str(int(seed))}
    cases = cosim.run_module(folder, cosim.build(folder), "cold_trace", env)
    failed = [c for c in cases if not c.passed]
    if failed:
        raise cosim.CosimError(f"cold starts did not finish: {failed[0].message}")
    starts = cosim.read_cold_starts(folder / "cold_starts.json", ratios)
    try:
        data = json.loads((folder / "traces.json").read_text())
        traces = {n: list(data[str(n)]) for n in ratios}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
        raise cosim.CosimError(f"no readable traces in {folder}: {e}") from e
    return starts, traces


def cold_starts(params, bands, table, folder, seed=1, **pump):
    """The model's cold starts with the logic for each ratio of `bands` ({N: band the
    search found on the measured pump}), on the pump compressed by the cut of that band.
    The pump has no code input in the model, so the ratios that share a cut run together on
    their own params.json. Returns ({N: ColdStart}, {N: trace}, {N: cut}); a start that ends
    in a band of another cut is the caller's to report. table None keeps the measured
    pump."""
    folder = Path(folder).resolve()
    groups = {}
    for n in sorted(bands):
        groups.setdefault(1.0 if table is None else cut_for(table, bands[n]), []).append(n)
    starts, traces, cuts = {}, {}, {}
    for cut, ratios in groups.items():
        sub = folder / ("measured" if table is None else f"cut_{cut:g}")
        sub.mkdir(parents=True, exist_ok=True)
        (params if table is None else compressed_pump(params, cut, **pump)).to_json(
            sub / "params.json")
        got, paths = traced_starts(sub / "params.json", sub / "cosim", ratios, seed)
        starts.update(got)
        traces.update(paths)
        cuts.update({n: cut for n in ratios})
    return starts, traces, cuts


@dataclass
class Settling:
    first: float          # s, phase error at the first sampling edge with SSEN high
    largest: float        # s, of largest magnitude from there on
    slips: int            # steps of more than half an oscillator period from one edge to the next
    cycles: int           # edges until the error stays within the tolerance of its end value
    final: float          # s, mean over the last `tail` edges


def settling(trace, f_out, tolerance=1e-12, tail=32):
    """How the sampler loop took over in one traced cold start."""
    errors = np.array([p["phase_error"] for p in trace], dtype=float)
    if errors.size < tail or not np.all(np.isfinite(errors)):
        raise ValueError(f"a trace of {errors.size} edges, or one without a phase error, "
                         f"cannot show settling over {tail}")
    final = float(errors[-tail:].mean())
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    return Settling(first=float(errors[0]), largest=float(errors[np.argmax(np.abs(errors))]),
                    slips=int(np.count_nonzero(np.abs(np.diff(errors)) > 0.5 / f_out)),
                    cycles=int(outside[-1] + 1) if outside.size else 0, final=final)


def required_hold(residual, kick):
    """The hold range the sampler loop needs: twice the frequency errors it takes up."""
    return 2 * (abs(residual) + abs(kick))


def pull_in(params, fig):
    """The largest frequency error (Hz) that the saturated pump takes up before the phase
    error runs half an oscillator period: df_hold at once through R1, and the rest as the
    integral path ramps the frequency at r = K_vco Q_sat f_ref / (C1 + C2), over which
    the phase runs (e - df_hold)^2 / (2 r f_out)."""
    q_sat = min(fig.q_plateau, -fig.q_floor)
    if not q_sat > 0 or not fig.k_vco > 0:
        raise ValueError("the pull-in needs a positive saturated charge and tuning gain")
    ramp = fig.k_vco * q_sat * params.f_ref / (params.c1 + params.c2)
    return fig.df_hold + math.sqrt(ramp)


def quiet_cycles(dead_zone, f_out, f_ref, residual):
    """Quiet reference cycles inside a dead zone of +-dead_zone that bound the FLL's
    residual frequency error to `residual`: a run of Q cycles bounds it to about
    2 D f_out / (Q T_ref)."""
    if not residual > 0:
        raise ValueError(f"no quiet run bounds the residual to {residual!r} Hz")
    return math.ceil(2 * dead_zone * f_out * f_ref / residual)


# ---- jitter by source for a new loop ------------------------------------------------------

def saved_loop(params, band):
    """The sampled loop of a model bench's jitter estimate at N = 31 on `band`."""
    g = linear.gains(params, band, noise.F_OUT)
    return noise.SampledLoop(g.k_pd, g.k_vco, params.r1, params.c1, params.c2,
                             params.f_ref, params.tau_p)


def reshaped_jitter(estimate, old, new, pump_noise=1.0):
    """rms jitter (s) of each source of a saved estimate (noise.json's content) and the
    total, with the loop `old` that made it replaced by `new`.

    Each output spectrum is split into what the loop shapes: a disturbance leaves
    P |1 - Q|^2 + F |Q|^2 with its open spectrum P saved, so its folded part F is read
    back; a sampled source leaves X |Q|^2; the pump's charge reads as phase over K_pd T_ref,
    and its current noise is scaled by `pump_noise` (power)."""
    f = np.asarray(estimate["f"], dtype=float)
    q_old = old.sampled_gain(f)
    q_new = new.sampled_gain(f)
    if np.any(np.abs(q_old) == 0):
        raise ValueError("the saved loop's transfer vanishes on the grid")
    known = set(DISTURBANCES + SAMPLED + PUMP + OUTSIDE)
    names = [s["name"] for s in estimate["sources"]]
    if set(names) != known or len(names) != len(known):
        raise ValueError(f"the estimate's sources {names} are not the model bench's")
    band = (f >= noise.BAND[0] * (1 - 1e-9)) & (f <= noise.BAND[1] * (1 + 1e-9))

    out = {}
    total = np.zeros(f.size)
    for s in estimate["sources"]:
        psd = np.asarray(s["psd"], dtype=float)
        if psd.shape != f.shape or not np.all(np.isfinite(psd)):
            raise ValueError(f"source {s['name']}: no finite spectrum on the grid")
        if s["name"] in DISTURBANCES:
            if s["open_psd"] is None:
                raise ValueError(f"source {s['name']}: no open spectrum saved")
            open_psd = np.asarray(s["open_psd"], dtype=float)
            folded = (psd - open_psd * np.abs(1 - q_old) ** 2) / np.abs(q_old) ** 2
            if np.any(folded < -1e-6 * open_psd):
                raise ValueError(f"source {s['name']}: the spectrum lies below what the "
                                 "loop passes of its open part, so it was not made by "
                                 "this loop")
            shaped = open_psd * np.abs(1 - q_new) ** 2 + np.maximum(folded, 0) * np.abs(q_new) ** 2
        elif s["name"] in SAMPLED:
            shaped = psd * np.abs(q_new / q_old) ** 2
        elif s["name"] in PUMP:
            shaped = psd * np.abs(q_new / q_old) ** 2 * (old.k_pd / new.k_pd) ** 2 * pump_noise
        else:
            shaped = psd
        out[s["name"]] = noise.rms_jitter(f[band], shaped[band], noise.F_OUT)
        total += shaped
    out["total"] = noise.rms_jitter(f[band], total[band], noise.F_OUT)
    return out


# ---- figures of the corners --------------------------------------------------------------

def read_starts(path):
    """{N: (band, hand-over error in Hz)} from the cold starts that cosim.cold_starts left
    in a folder (its cold_starts.json), for every ratio; the error is the larger of the two
    readings."""
    try:
        starts = cosim.read_cold_starts(path, RATIOS)
    except cosim.CosimError as e:
        raise ValueError(str(e)) from e
    out = {}
    for n, start in starts.items():
        errors = [start.handover_ssen, start.handover_dzw]
        if any(e is None for e in errors):
            raise ValueError(f"{path}: the cold start at N = {n} never handed over")
        out[n] = (start.band, float(max(errors, key=abs)))
    return out


def parse_code(text):
    """'0-15:4,16-63:6' into the code table."""
    table = []
    try:
        for part in text.split(","):
            bands, cut = part.split(":")
            first, last = bands.split("-")
            table.append(CodeRange(int(first), int(last), float(cut)))
    except ValueError as e:
        raise ValueError(f"gain code {text!r}: expected first-last:cut,... ({e})") from e
    check_code(table)
    return table


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m autssp.route")
    ap.add_argument("--run", nargs=3, action="append", required=True,
                    metavar=("CORNER", "PARAMS", "STARTS"),
                    help="a corner's params.json and its cold starts' result")
    ap.add_argument("--edges", default="8,16,24,32,40,48,56",
                    help="first band of each range after the first")
    ap.add_argument("--code", help="the code table (first-last:cut,...); sized when left out")
    ap.add_argument("--measured", action="store_true",
                    help="the figures of the measured pump, with no cut")
    ap.add_argument("--linear-range", type=float, default=LINEAR_RANGE)
    ap.add_argument("--whole-swing", action="store_true",
                    help="the pump degenerated over the whole swing, no second pair")
    ap.add_argument("--q-scale", type=float, default=1.0)
    ap.add_argument("--kick", type=float, nargs="+", default=[0.9e6, 3.5e6],
                    help="the sampler's kick on the ring (Hz)")
    ap.add_argument("--noise", nargs=2, action="append", default=[],
                    metavar=("CORNER", "NOISE"), help="a corner's noise.json")
    ap.add_argument("--cold", nargs=2, action="append", default=[],
                    metavar=("CORNER", "FOLDER"),
                    help="run the cold starts on the route's pump in FOLDER")
    a = ap.parse_args(argv)
    try:
        pump = dict(linear_range=None if a.whole_swing else a.linear_range,
                    q_scale=a.q_scale)
        runs = {corner: (Params.from_json(params), read_starts(starts))
                for corner, params, starts in a.run}
        if a.measured:
            table = None
        elif a.code:
            table = parse_code(a.code)
        else:
            points = []
            for params, starts in runs.values():
                bands = {n: band for n, (band, _) in starts.items()}
                points += [(r.band, r.a) for r in evaluate(params, bands, None)]
            table = size_code(points, [int(e) for e in a.edges.split(",")])
        print("code: " + ("none, the measured pump" if table is None else
                          ",".join(f"{r.first}-{r.last}:{r.cut:g}" for r in table)))

        every = []
        for corner, (params, starts) in runs.items():
            bands = {n: band for n, (band, _) in starts.items()}
            rows = evaluate(params, bands, table, **pump)
            every += [r.a for r in rows]
            print(f"{corner}: {params.source}")
            print("  N band cut VCTRL K_vco Q' a f_c pm |z| Q_sat+ Q_sat- df_hold residual "
                  "needed(" + "/".join(f"{k / 1e6:g}" for k in a.kick) + " MHz kick) pull-in")
            for r in rows:
                residual = starts[r.n_div][1]
                needed = "/".join(f"{required_hold(residual, k) / 1e6:.2f}" for k in a.kick)
                print(f"  {r.n_div} {r.band} {r.cut:g} {r.vctrl:.3f} {r.k_vco / 1e9:.2f} "
                      f"{r.q_slope * 1e3:.3f} {r.a:.3f} {r.f_c / 1e6:.2f} {r.margin:.1f} "
                      f"{r.pole:.3f} {r.q_plateau * 1e15:.2f} {r.q_floor * 1e15:.2f} "
                      f"{r.df_hold / 1e6:.2f} {residual / 1e6:+.2f} {needed} "
                      f"{pull_in(params, r) / 1e6:.1f}")
            values = [r.a for r in rows]
            print(f"  a {min(values):.3f}-{max(values):.3f} (spread {linear.spread(values):.2f}), "
                  f"f_c {min(r.f_c for r in rows) / 1e6:.2f}-{max(r.f_c for r in rows) / 1e6:.2f}"
                  f" MHz, pm {min(r.margin for r in rows):.1f}-"
                  f"{max(r.margin for r in rows):.1f} deg, df_hold "
                  f"{min(r.df_hold for r in rows) / 1e6:.2f}-"
                  f"{max(r.df_hold for r in rows) / 1e6:.2f} MHz")
        print(f"a over every corner and N: {min(every):.3f}-{max(every):.3f}, spread "
              f"{linear.spread(every):.2f}")

        for corner, path in a.noise:
            params, starts = runs[corner]
            band = starts[N_JITTER][0]
            estimate = json.loads(Path(path).read_text())
            new_params = params if table is None else \
                compressed_pump(params, cut_for(table, band), **pump)
            jitter = reshaped_jitter(estimate, saved_loop(params, band),
                                     saved_loop(new_params, band))
            print(f"{corner}: jitter at N 31 (ps rms, 1-125 MHz, the saved estimate "
                  "re-shaped by the new loop): "
                  + ", ".join(f"{k} {v * 1e12:.3f}" for k, v in jitter.items()))
        for corner, folder in a.cold:
            params, starts = runs[corner]
            bands = {n: band for n, (band, _) in starts.items()}
            route_starts, traces, cuts = cold_starts(params, bands, table, folder, **pump)
            print(f"{corner}: cold starts on the route's pump (logic in Icarus, seed 1)")
            for n in RATIOS:
                s = route_starts[n]
                moved = "" if table is None or cut_for(table, s.band) == cuts[n] else \
                    f", ends in band {s.band} of cut {cut_for(table, s.band):g}"
                lock = "never" if s.lock_time is None else f"{s.lock_time * 1e6:.3f} us"
                took = settling(traces[n], n * params.f_ref)
                print(f"  N {n}: cut {cuts[n]:g}, band {s.band}, VCTRL {s.vctrl:.3f} V, "
                      f"lock {lock}, CAL_FAIL {s.cal_fail}, hand-over "
                      f"{s.handover_dzw / 1e6:+.2f} MHz; phase error {took.first * 1e12:+.1f} "
                      f"ps at SSEN, largest {took.largest * 1e12:+.1f} ps, {took.slips} slips, "
                      f"within 1 ps of {took.final * 1e12:.2f} ps after {took.cycles} "
                      f"cycles{moved}")
            never = [n for n in RATIOS if route_starts[n].lock_time is None]
            if never:
                print(f"  N {', '.join(map(str, never))} never locked, so there is no "
                      "slowest lock")
            else:
                print(f"  slowest lock "
                      f"{max(route_starts[n].lock_time for n in RATIOS) * 1e6:.3f} us")
    except (OSError, ValueError, cosim.CosimError) as e:
        print(f"route failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

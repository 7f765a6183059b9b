"""The datasheet's plots, each read from the output files of one named bench run.

    python3 -m autssp.plots tuning OSC_RUN... --run "WHAT RAN" [--out doc/plots/tuning.png]
    python3 -m autssp.plots lock LOOP_RUN --run "WHAT RAN" [--out doc/plots/lock.png]

Each RUN is a bench's run folder at one corner (spec/BENCH/CORNER of a `signoff sim` out
folder). Every plot checks what it reads against the figures that its bench printed, so a
plot never shows points that the bench did not measure.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from autssp import measure
from autssp.bench_loop import LOCK_EDGE, N_DIV, PROBES
from autssp.bench_osc import (START_CYCLES, START_TIME, V_HIGH, WINDOW, level_period,
                              step_time, window)
from autssp.linear import lock_vctrl
from autssp.loop import Controls, Params, preset_loop
from autssp.sim import SimError, wrdata

PLOTS = Path(__file__).resolve().parent.parent / "doc/plots"
SIZE = (6.4, 4.2)
DPI = 100
MAX_BYTES = 100_000
COLORS = 128
PRINT_TOL = 2e-5         # a figure against its printed value (6 significant digits)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def printed(folder, name):
    """A figure as the bench printed it in its command.log: exactly one line."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise SimError(f"{log} is missing")
    found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$",
                       log.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise SimError(f"{log}: {len(found)} lines of {name}, not one")
    return float(found[0])


def corner_of(folder):
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise SimError(f"{header} is missing")
    text = header.read_text()
    m = re.search(r"^\.param vdd=([0-9.eE+-]+)", text, re.MULTILINE)
    if not m:
        raise SimError(f"{header}: no .param vdd")
    return text.splitlines()[0].lstrip("* ").strip(), float(m.group(1))


# ---- tuning curves (bench osc) ----

_TAG = re.compile(r"^osc_b(\d+)_v(\d+)_(\d)([a-h])\.sp$")


def _deck_stop(text):
    m = re.search(r"^tran \S+ (\S+) ", text, re.MULTILINE)
    if not m:
        raise SimError("an osc deck without its tran line")
    return float(m.group(1))


def osc_window(stop, vc, code):
    """The measuring window of an osc run, from its stop time: the bench sizes both from
    the period that it expects (autssp.bench_osc.window)."""
    settle = step_time(code) if vc < V_HIGH else 0.0
    expected = stop / (START_CYCLES + WINDOW)
    if START_CYCLES * expected >= max(START_TIME, settle):
        lo, hi = window(vc, expected, step_time(code))
    else:
        wait = max(START_TIME, settle)
        lo, hi = window(vc, (stop - wait) / WINDOW, step_time(code))
    if not abs(hi - stop) <= 1e-6 * stop:
        raise SimError(f"the osc window does not end at the run's stop ({hi:.4e}, {stop:.4e})")
    return lo, hi


def osc_points(folder):
    """{code: [(vctrl, Hz)]} from an osc bench folder: each point's last run (the one that
    the bench kept), read by the bench's own period reader over the bench's window."""
    folder = Path(folder)
    _, vdd = corner_of(folder)
    last = {}
    for deck in folder.glob("osc_b*_v*_*.sp"):
        m = _TAG.match(deck.name)
        if not m:
            continue
        code, mv, k, attempt = int(m.group(1)), int(m.group(2)), int(m.group(3)), m.group(4)
        key = (code, mv)
        if key not in last or (k, attempt) > last[key][0]:
            last[key] = ((k, attempt), deck)
    if not last:
        raise SimError(f"{folder}: no osc runs")
    points = {}
    for (code, mv), (_, deck) in sorted(last.items()):
        vc = mv / 1000
        lo, hi = osc_window(_deck_stop(deck.read_text()), vc, code)
        t, (v,) = wrdata(deck.with_suffix(".dat"), 1)
        period = level_period(t, v, vdd / 2, lo, hi)
        if period is None:
            raise SimError(f"{deck}: no whole period in its window")
        points.setdefault(code, []).append((vc, 1 / period))
    if sorted(points) != list(range(64)):
        raise SimError(f"{folder}: codes missing: {sorted(set(range(64)) - set(points))}")
    fmin = min(f for pts in points.values() for _, f in pts)
    fmax = max(f for pts in points.values() for _, f in pts)
    for name, mine in (("fmin_ghz", fmin), ("fmax_ghz", fmax)):
        bench = printed(folder, name)
        if not abs(mine / 1e9 - bench) <= PRINT_TOL * abs(bench):
            raise SimError(f"{folder}: {name} read {mine / 1e9:.6g} against the bench's "
                           f"{bench:.6g}")
    return {c: sorted(p) for c, p in points.items()}


def plot_tuning(folders, run, out):
    plt = _pyplot()
    fig, axes = plt.subplots(1, len(folders), figsize=(SIZE[0] * 1.25, SIZE[1] * 1.3),
                             sharey=True, squeeze=False)
    cmap = plt.get_cmap("viridis")
    for ax, folder in zip(axes[0], folders):
        corner, vdd = corner_of(folder)
        points = osc_points(folder)
        for code, pts in points.items():
            v, f = zip(*pts)
            ax.plot(v, np.array(f) / 1e9, "-", lw=0.7, color=cmap(code / 63),
                    marker=".", ms=2)
        ax.axhspan(4.0, 7.75, color="0.85", zorder=0, lw=0)
        ax.set_title(f"{corner} ({vdd:g} V)")
        ax.set_xlabel("VCTRL (V)")
    # the bands step by a near-constant ratio: a log axis spaces them evenly
    axes[0][0].set_yscale("log")
    ticks = [1.5, 2, 3, 4, 5, 6, 7.75, 10, 15, 20]
    axes[0][0].set_yticks(ticks, [f"{x:g}" for x in ticks])
    axes[0][0].minorticks_off()
    axes[0][0].set_ylabel("output frequency (GHz)")
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, 63))
    fig.colorbar(sm, ax=axes[0].tolist(), label="band code (0 fastest)", pad=0.01)
    fig.suptitle("Tuning curves of the loaded vco, every band (schematic); grey: 4.0-7.75 GHz",
                 fontsize=9)
    fig.text(0.01, 0.005, run, fontsize=6)
    _save(fig, out, plt)


# ---- lock transient (bench loop) ----

def _model_log(folder, who):
    """The phase errors (s) of one line of the loop bench's log: `who` is 'pass loop' or
    'model'."""
    text = (Path(folder) / "command.log").read_text(errors="replace")
    m = re.search(rf"^phase error \(ps\) at cycles 0-\d+, {who}\b[^:]*: ([-0-9. ]+)$",
                  text, re.MULTILINE)
    if not m:
        raise SimError(f"{folder}/command.log: no phase error line of {who}")
    return np.array([float(x) for x in m.group(1).split()]) * 1e-12


def lock_data(folder):
    """Transistors' waveform and per-cycle phase errors, and the model's answer to the same
    step from the block runs of that bench run, checked against the bench's log."""
    folder = Path(folder)
    _, vdd = corner_of(folder)
    decks = sorted(p for p in folder.glob("loop_[0-9].dat"))
    if not decks:
        raise SimError(f"{folder}: no closed-loop pass (loop_K.dat)")
    t, ys = wrdata(decks[-1], len(PROBES) + 1)
    w = dict(zip(PROBES + ("i(vdd)",), ys))
    samp = measure.crossings(t, w["xcore.cks"], vdd / 2, "fall")
    smp = measure.crossings(t, w["xcore.smp"], vdd / 2, LOCK_EDGE)
    pe = measure.phase_errors(samp, smp)[:-1]
    logged = _model_log(folder, "pass loop")
    if not np.allclose(pe[:len(logged)], logged, atol=0.006e-12):
        raise SimError(f"{decks[-1]}: phase errors differ from the bench's log")

    # the model, as the bench ran it (autssp.loop.phase_step), with VCTRL kept
    params = Params.from_json(folder / "blocks/params.json")
    band = int(printed(folder, "band_code"))
    vctrl = lock_vctrl(params, band, N_DIV * params.f_ref)
    loop = preset_loop(params, band, N_DIV, vctrl, float(pe[0]))
    controls = Controls(band=band, n_div=N_DIV, hold=False, fllen=True, dzw=True, ssen=True)
    periods = [loop.period(controls) for _ in range(len(logged))]
    pe_model = np.array([p.phase_error for p in periods])
    if not np.allclose(pe_model, _model_log(folder, "model"), atol=0.006e-12):
        raise SimError(f"{folder}: the model's phase errors differ from the bench's log")
    return {"t": t, "vctrl": w["xcore.vctrl"], "samp": samp[:-1], "pe": pe,
            "pe_model": pe_model, "vctrl_model": np.array([p.vctrl for p in periods]),
            "band": band, "vctrl_lock": printed(folder, "vctrl_lock_v"),
            "spe": printed(folder, "spe_ps")}


def plot_lock(folder, run, out):
    plt = _pyplot()
    d = lock_data(folder)
    corner, _ = corner_of(folder)
    t0 = d["samp"][0]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    tc = (d["samp"] - t0) * 1e9
    a1.plot(tc, d["pe"] * 1e12, "o", ms=3, label="transistors (schematic)")
    a1.plot(tc[:len(d["pe_model"])], d["pe_model"] * 1e12, "-", lw=1,
            label="model (block runs of the same bench run)")
    a1.set_ylabel("phase error (ps)")
    a1.legend(fontsize=7)
    sel = d["t"] >= t0
    a2.plot((d["t"][sel] - t0) * 1e9, d["vctrl"][sel] * 1e3, "-", lw=0.5,
            label="transistors (schematic)")
    a2.plot(tc[:len(d["vctrl_model"])], d["vctrl_model"] * 1e3, ".-", lw=1, ms=3,
            label="model, at each reference edge")
    a2.set_ylabel("VCTRL (mV)")
    a2.set_xlabel("time from the first sampling edge (ns)")
    a2.legend(fontsize=7)
    fig.suptitle(f"Lock after a 20 ps reference step, N = 31, band {d['band']}, {corner}",
                 fontsize=9)
    fig.text(0.01, 0.005, run, fontsize=6)
    _save(fig, out, plt)


def _save(fig, out, plt):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI, bbox_inches="tight")
    plt.close(fig)
    # an adaptive palette keeps the many antialiased curves within the size limit
    from PIL import Image
    with Image.open(out) as image:
        image.convert("RGB").convert("P", palette=Image.Palette.ADAPTIVE,
                                     colors=COLORS).save(out, optimize=True)
    size = out.stat().st_size
    if size > MAX_BYTES:
        raise SimError(f"{out}: {size} bytes, over {MAX_BYTES}")
    print(f"{out}: {size} bytes")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m autssp.plots")
    ap.add_argument("plot", choices=("tuning", "lock"))
    ap.add_argument("runs", nargs="+", help="the bench's run folders (spec/BENCH/CORNER)")
    ap.add_argument("--run", required=True, help="what ran: command, corner, commit")
    ap.add_argument("--out")
    args = ap.parse_args(argv)
    out = args.out or PLOTS / f"{args.plot}.png"
    if args.plot == "tuning":
        plot_tuning(args.runs, args.run, out)
    elif len(args.runs) != 1:
        raise SimError(f"plot {args.plot} reads one run folder")
    else:
        plot_lock(args.runs[0], args.run, out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as e:
        print(f"plots: {e}", file=sys.stderr)
        sys.exit(1)

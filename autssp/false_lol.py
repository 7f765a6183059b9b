"""False loss of lock from VSOK: how often a good loop with sampled phase noise reads VSOK
low in LOW_MIN of the last WINDOW cycles. `python3 -m autssp.false_lol` (make false-lol).

Printed for each noise level (the method is in doc/logic.md, False loss of lock):
   p_low              lows seen over cycles run
   p_low_state        the same from the loop's phase and the threshold's offset
   binomial_per_day   8-in-32 events a day from p_low_state, cycles taken as independent
   correlated_per_day the same with each cycle's own probability, over every window of
                      the run, so that the loop's ripple and wander are kept
   events_seen        windows of the run that reached LOW_MIN"""
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import ndtr

from autssp import linear
from autssp.loop import Controls, Params, preset_loop
from autssp.sim import ROOT

PARAMS = ROOT / "benches" / "logic" / "model_tt.json"
WINDOW = 32
LOW_MIN = 8
N_DIV = 31
BAND = 16                  # the band the model bench's search picks at N = 31, tt
SETTLE = 3000
CYCLES = 200_000
SEED = 1
DAY = 86400.0


class _RecordingRng:
    """The loop's generator, keeping every Gaussian draw (the sampled jitter)."""

    def __init__(self, rng):
        self.rng = rng
        self.draws = []

    def normal(self, loc, scale):
        value = self.rng.normal(loc, scale)
        self.draws.append(value)
        return value

    def uniform(self, *args):
        return self.rng.uniform(*args)


def locked_loop(params, band, n_div, phase_noise, seed):
    """The sampler loop closed at its lock value, bias up, DIV nearest REFD, as
    autssp.loop.phase_step presets it, with seeded sampled noise."""
    vctrl = linear.lock_vctrl(params, band, n_div * params.f_ref)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach {n_div} x f_ref")
    loop = preset_loop(params, band, n_div, vctrl, 0.0, seed=seed, phase_noise=phase_noise)
    loop.rng = _RecordingRng(loop.rng)
    return loop


def late_threshold(params, f_osc):
    """Late offset (s) at which the held VSAM falls to lockdet's threshold."""
    threshold = params.vdd / 2 - params.vsok_window
    quarter = 0.25 / f_osc

    def above(dt):
        return params.held(dt, f_osc) - threshold

    grid = np.linspace(0.0, quarter, 2001)
    values = np.array([above(x) for x in grid])
    below = np.nonzero(values < 0)[0]
    if values[0] <= 0 or below.size == 0:
        raise ValueError("the held value does not cross lockdet's threshold on the late side")
    k = below[0]
    return brentq(above, grid[k - 1], grid[k], xtol=1e-18)


def run(params, phase_noise, cycles, seed, band=BAND, n_div=N_DIV, settle=SETTLE):
    """VSOK low (bool), the sampled offset and the loop's phase before the noise (s), and
    the oscillator frequency (Hz), for `cycles` cycles after `settle`."""
    loop = locked_loop(params, band, n_div, phase_noise, seed)
    controls = Controls(band=band, n_div=n_div, hold=False, fllen=True, dzw=True, ssen=True)
    for _ in range(settle):
        loop.period(controls)
    draws = loop.rng.draws
    low = np.zeros(cycles, dtype=bool)
    offset = np.zeros(cycles)
    jitter = np.zeros(cycles)
    f_out = np.zeros(cycles)
    for k in range(cycles):
        start = len(draws)
        period = loop.period(controls)
        if len(draws) != start + 1:
            raise RuntimeError("expected one noise draw a period")
        low[k] = not period.vsok
        offset[k] = period.phase_error
        jitter[k] = draws[-1]
        f_out[k] = period.f_out
    return low, offset, offset - jitter, f_out


def window_tail(p, width=WINDOW, low_min=LOW_MIN):
    """For every window of `width` cycles ending at cycle k (k >= width), the probability
    that its count of lows first reaches low_min at k: cycle k low, exactly low_min - 1
    lows in the width - 1 cycles before, and cycle k - width high. Cycles independent
    with their own probabilities p."""
    p = np.asarray(p, dtype=float)
    ends = np.arange(width, p.size)
    # Poisson-binomial counts over cycles k-width+1 .. k-1, capped at low_min
    counts = np.zeros((ends.size, low_min + 1))
    counts[:, 0] = 1.0
    for j in range(width - 1, 0, -1):
        q = p[ends - j][:, None]
        shifted = np.zeros_like(counts)
        shifted[:, 1:] = counts[:, :-1]
        shifted[:, low_min] += counts[:, low_min]
        counts = counts * (1 - q) + shifted * q
    return p[ends] * (1 - p[ends - width]) * counts[:, low_min - 1]


def events(low, width=WINDOW, low_min=LOW_MIN):
    """Cycles at which the sliding count of lows rises to low_min."""
    count = np.convolve(low.astype(int), np.ones(width, dtype=int))[:low.size]
    return int(np.count_nonzero((count[1:] >= low_min) & (count[:-1] < low_min)))


def correlation(x, lags):
    x = np.asarray(x, dtype=float) - np.mean(x)
    v = np.dot(x, x)
    if v == 0:
        return [math.nan for _ in lags]
    return [float(np.dot(x[:-m], x[m:]) / v) for m in lags]


def study(params, phase_noise, cycles, seed):
    low, offset, phase, f_out = run(params, phase_noise, cycles, seed)
    f_osc = float(np.mean(f_out))
    theta = late_threshold(params, f_osc)
    p_state = ndtr((phase - theta) / phase_noise)
    p_state_mean = float(np.mean(p_state))
    f_ref = params.f_ref

    # independent cycles: first reach of 8 with exactly 7 in the 31 before
    binomial = (p_state_mean * (1 - p_state_mean)
                * math.comb(WINDOW - 1, LOW_MIN - 1) * p_state_mean ** (LOW_MIN - 1)
                * (1 - p_state_mean) ** (WINDOW - LOW_MIN))
    correlated = float(np.mean(window_tail(p_state)))
    return {
        "noise_ps": phase_noise * 1e12,
        "cycles": cycles,
        "f_osc_ghz": f_osc / 1e9,
        "theta_ps": theta * 1e12,
        "phase_mean_ps": float(np.mean(phase)) * 1e12,
        "phase_rms_ps": float(np.std(phase)) * 1e12,
        "offset_rms_ps": float(np.std(offset)) * 1e12,
        "phase_correlation": correlation(phase, (1, 2, 4, 16)),
        "lows": int(np.count_nonzero(low)),
        "p_low": float(np.mean(low)),
        "p_low_state": p_state_mean,
        "low_correlation": correlation(low, (1, 2, 3, 4)),
        "binomial_per_day": binomial * f_ref * DAY,
        "correlated_per_day": correlated * f_ref * DAY,
        "correlated_per_window": correlated,
        "events_seen": events(low),
        "events_expected": correlated * (cycles - WINDOW),
    }


def commit():
    try:
        out = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return out + (" with changes" if dirty else "")


def report(result, params):
    r = result
    print(f"# {r['noise_ps']:.1f} ps rms: {r['cycles']} cycles at N = {N_DIV}, band {BAND}, "
          f"{r['f_osc_ghz']:.4f} GHz; threshold {params.vdd / 2 - params.vsok_window:.4f} V "
          f"reached {r['theta_ps']:.2f} ps late")
    print(f"# loop phase before the noise: mean {r['phase_mean_ps']:.2f} ps, "
          f"rms {r['phase_rms_ps']:.2f} ps; sampled offset rms {r['offset_rms_ps']:.2f} ps")
    print("# correlation of the loop phase at lags 1, 2, 4, 16: "
          + ", ".join(f"{c:+.3f}" for c in r["phase_correlation"]))
    print("# correlation of the low readings at lags 1, 2, 3, 4: "
          + ", ".join(f"{c:+.3f}" for c in r["low_correlation"]))
    print(f"# lows seen {r['lows']}; 8-in-32 events seen {r['events_seen']}, "
          f"expected {r['events_expected']:.3g}")
    tag = f"{r['noise_ps']:.0f}ps" if r["noise_ps"] == round(r["noise_ps"]) else \
        f"{r['noise_ps']:.1f}ps".replace(".", "p")
    for name in ("p_low", "p_low_state", "binomial_per_day", "correlated_per_day"):
        print(f"{name}_{tag} = {r[name]:.4g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--noise-ps", type=float, nargs="+", default=[2.0, 3.0])
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    if min(args.noise_ps) <= 0 or args.cycles <= WINDOW:
        parser.error("the noise must be positive and the run longer than one window")
    params = Params.from_json(args.params)
    gains = linear.gains(params, BAND, N_DIV * params.f_ref)
    print(f"# model {Path(args.params).name} ({params.source}); commit {commit()}; "
          f"seed {args.seed}; K_sam {gains.k_sam:.3f} V/rad at the lock point")
    for noise in args.noise_ps:
        report(study(params, noise * 1e-12, args.cycles, args.seed), params)


if __name__ == "__main__":
    sys.exit(main())

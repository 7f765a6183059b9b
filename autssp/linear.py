"""Linearised sampler loop: gains at the lock point, crossover and phase margin."""
import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

V_MID_RANGE = 0.35
SLOPE_SPAN = 1e-12          # half-width of the held value's slope fit at SLOPE_F,
SLOPE_F = 7.75e9            # stretched with the period below it (the edge slows with it)
MIN_SLOPE = 1e9             # V/s (1 mV/ps): a held value that falls less is flat


@dataclass
class Gains:
    band: int
    f_out: float
    vctrl: float          # V, where the band gives f_out
    vsam: float           # V, held value at which the pump's charge cancels the leakage
    dt: float             # s, sampling edge minus crossing at that held value
    k_sam: float          # V/rad
    k_cp: float           # A/V, averaged over the reference period
    k_pd: float           # A/rad
    k_vco: float          # Hz/V


def lock_vctrl(params, band, f_out):
    """VCTRL at which `band` runs at f_out, or None if the measured range does not reach it."""
    v = np.asarray(params.osc_vctrl, dtype=float)
    f = params.frequency(band, v)
    if not f[0] <= f_out <= f[-1] or np.any(np.diff(f) <= 0):
        return None
    return float(brentq(lambda x: params.frequency(band, x) - f_out, v[0], v[-1], xtol=1e-9))


def mid_range_band(params, f_out):
    """The band whose VCTRL for f_out lies nearest mid-range, and that VCTRL."""
    best = None
    for band in params.measured_bands():
        v = lock_vctrl(params, band, f_out)
        if v is not None and (best is None or abs(v - V_MID_RANGE) < abs(best[1] - V_MID_RANGE)):
            best = (band, v)
    if best is None:
        raise ValueError(f"no band reaches {f_out / 1e9:.4g} GHz")
    return best


def gains(params, band, f_out, vctrl=None):
    """The loop's gains at f_out on `band`, from the measured curves at the lock point."""
    if vctrl is None:
        vctrl = lock_vctrl(params, band, f_out)
        if vctrl is None:
            raise ValueError(f"band {band} does not reach {f_out / 1e9:.4g} GHz")
    t_ref = 1.0 / params.f_ref

    # Pump: the held value whose charge cancels a period of leakage
    def net(vsam):
        return params.charge(vsam, vctrl) + params.i_leak * t_ref

    lo, hi = params.cp_vsam[0], params.cp_vsam[-1]
    if net(lo) * net(hi) > 0:
        raise ValueError(f"no lock point: the pump cannot cancel {params.i_leak:.3g} A")
    vsam = brentq(net, lo, hi, xtol=1e-7)
    h = min(np.diff(params.cp_vsam)) / 2
    k_cp = float((params.charge(vsam + h, vctrl) - params.charge(vsam - h, vctrl))
                 / (2 * h) / t_ref)
    vsam = float(vsam)

    # Sampler: slope of the held value where it equals that level
    def held(dt):
        return params.held(dt, f_out) - vsam

    span = 0.25 / f_out
    dt_lo, dt_hi = max(params.sam_dt[0], -span), min(params.sam_dt[-1], span)
    if held(dt_lo) * held(dt_hi) > 0:
        raise ValueError(f"the held value never reaches {vsam:.4g} V on the locking slope")
    dt = float(brentq(held, dt_lo, dt_hi, xtol=1e-16))
    k_sam = held_slope(params, f_out, dt) / (2 * math.pi * f_out)

    # Oscillator: local tuning gain
    h = 0.01
    k_vco = float(params.frequency(band, vctrl + h) - params.frequency(band, vctrl - h)) / (2 * h)

    return Gains(band=band, f_out=f_out, vctrl=vctrl, vsam=vsam, dt=dt, k_sam=k_sam,
                 k_cp=k_cp, k_pd=k_sam * k_cp, k_vco=k_vco)


def held_slope(params, f_out, dt):
    """Falling slope of the held value (V/s) at offset dt: a straight line fitted to the
    curve's points within SLOPE_SPAN of it (stretched below SLOPE_F). The block runs'
    points scatter by a few tens of mV near the crossing, and the curve pools those out of
    order into flat runs, so the slope of one segment could be anything from zero to
    several times the fit's."""
    span = SLOPE_SPAN * max(1.0, SLOPE_F / f_out)
    grid = np.asarray(params.sam_dt, dtype=float)
    near = grid[np.abs(grid - dt) <= span]
    if near.size < 3:
        raise ValueError(f"fewer than 3 held values within {span * 1e12:.2f} ps of "
                         f"{dt * 1e12:.2f} ps")
    values = [params.held(x, f_out) for x in near]
    slope = float(-np.polyfit(near, values, 1)[0])
    if not slope > MIN_SLOPE:
        raise ValueError(f"the held value does not fall within {span * 1e12:.2f} ps "
                         f"of {dt * 1e12:.2f} ps")
    return slope


def impedance(s, r1, c1, c2):
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(f, k_pd, k_vco, r1, c1, c2, f_ref):
    """G(j 2 pi f) = K_pd Z(s) 2 pi K_vco / s, with no 1/N since the sampler sees the
    oscillator itself, and the sampling delay as half a reference period."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return k_pd * impedance(s, r1, c1, c2) * 2 * math.pi * k_vco / s * np.exp(-s / (2 * f_ref))


def crossover(k_pd, k_vco, r1, c1, c2, f_ref):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop."""
    if k_pd <= 0 or k_vco <= 0:
        raise ValueError(f"loop gains must be positive: K_pd {k_pd:.3g}, K_vco {k_vco:.3g}")

    def log_gain(log_f):
        return math.log(abs(open_loop(math.exp(log_f), k_pd, k_vco, r1, c1, c2, f_ref)))

    lo, hi = math.log(1e3), math.log(f_ref / 2)
    if log_gain(lo) < 0 or log_gain(hi) > 0:
        raise ValueError("no unity-gain crossing between 1 kHz and half the reference")
    f_c = math.exp(brentq(log_gain, lo, hi, xtol=1e-10))
    phase = np.angle(open_loop(f_c, k_pd, k_vco, r1, c1, c2, f_ref), deg=True)
    # G starts at -180 deg (two integrators): the angle wraps to +180 below it
    margin = float(phase + 180.0 if phase <= 0 else phase - 180.0)
    return f_c, margin


def bandwidth(params, band, f_out, vctrl=None):
    """(Gains, f_c in Hz, phase margin in deg) at f_out on `band`."""
    g = gains(params, band, f_out, vctrl)
    f_c, margin = crossover(g.k_pd, g.k_vco, params.r1, params.c1, params.c2, params.f_ref)
    return g, f_c, margin


def step_response(k_pd, k_vco, r1, c1, c2, f_ref, tau_p, step, cycles):
    """Phase error at each reference edge of the linear sampled loop after a step.

    Each sample's charge, -K_pd T_ref theta, enters as a pulse of width tau_p starting at
    the sample; the filter and the oscillator's phase (theta' = 2 pi K_vco dVCTRL) move
    exactly between samples by the matrix exponential."""
    a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2), 0.0],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
                  [2 * math.pi * k_vco, 0.0, 0.0]])
    b = np.array([1 / c2, 0.0, 0.0])
    t_ref = 1 / f_ref

    def hold(t):
        # state and input over t under a constant current: [[A, B], [0, 0]] exponentiated
        m = np.zeros((4, 4))
        m[:3, :3] = a
        m[:3, 3] = b
        e = expm(m * t)
        return e[:3, :3], e[:3, 3]

    pulse, pulse_in = hold(tau_p)
    idle, _ = hold(t_ref - tau_p)
    x = np.array([0.0, 0.0, 1.0])
    out = []
    for _ in range(cycles):
        out.append(x[2])
        current = -k_pd * t_ref * x[2] / tau_p
        x = idle @ (pulse @ x + pulse_in * current)
    return step * np.array(out)

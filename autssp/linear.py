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
CROSSOVER_GRID = 400        # log-spaced points from 1 kHz to f_ref / 2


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
    """Unity-gain frequency (Hz) and phase margin (deg) of the continuous open loop G."""
    if k_pd <= 0 or k_vco <= 0:
        raise ValueError(f"loop gains must be positive: K_pd {k_pd:.3g}, K_vco {k_vco:.3g}")

    def log_gain(log_f):
        return math.log(abs(open_loop(math.exp(log_f), k_pd, k_vco, r1, c1, c2, f_ref)))

    lo, hi = math.log(1e3), math.log(f_ref / 2)
    if log_gain(lo) < 0 or log_gain(hi) > 0:
        raise ValueError("no unity-gain crossing between 1 kHz and half the reference")
    f_c = math.exp(brentq(log_gain, lo, hi, xtol=1e-10))
    phase = np.angle(open_loop(f_c, k_pd, k_vco, r1, c1, c2, f_ref), deg=True)
    return f_c, wrap_margin(phase)


def bandwidth(params, band, f_out, vctrl=None):
    """(Gains, f_c in Hz, phase margin in deg) of the sampled loop at f_out on `band`."""
    g = gains(params, band, f_out, vctrl)
    f_c, margin = sampled_loop(params, g).crossover()
    return g, f_c, margin


class SampledLoop:
    """The linearised loop sampled once a reference period. Each edge reads the phase error
    theta and the pump delivers -K_pd T_ref theta as a pulse of tau_p from the edge. The
    filter (VCTRL on C2, VC1 on C1) and the oscillator's phase (theta' = 2 pi K_vco VCTRL)
    move exactly between edges by the matrix exponential."""

    def __init__(self, k_pd, k_vco, r1, c1, c2, f_ref, tau_p):
        values = dict(k_pd=k_pd, k_vco=k_vco, r1=r1, c1=c1, c2=c2, f_ref=f_ref, tau_p=tau_p)
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                    or not math.isfinite(value) or value <= 0:
                raise ValueError(f"sampled loop: {name} must be a positive number, "
                                 f"got {value!r}")
        if tau_p >= 1 / f_ref:
            raise ValueError(f"sampled loop: the pulse ({tau_p * 1e12:.4g} ps) outlasts "
                             "the reference period")
        self.k_pd, self.k_vco, self.tau_p = float(k_pd), float(k_vco), float(tau_p)
        self.r1, self.c1, self.c2, self.f_ref = float(r1), float(c1), float(c2), float(f_ref)
        self.a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2), 0.0],
                           [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
                           [2 * math.pi * k_vco, 0.0, 0.0]])
        self.b = np.array([1 / c2, 0.0, 0.0])
        self.c = np.array([0.0, 0.0, 1.0])
        pulse, pulse_in = self._hold(tau_p)
        idle, _ = self._hold(1 / f_ref - tau_p)
        self.phi = idle @ pulse
        self.gamma = idle @ pulse_in / tau_p        # unit charge over the pulse

    def _hold(self, t):
        # state and input over t under a constant current: [[A, B], [0, 0]] exponentiated
        m = np.zeros((4, 4))
        m[:3, :3] = self.a
        m[:3, 3] = self.b
        e = expm(m * t)
        return e[:3, :3], e[:3, 3]

    def closed(self):
        """State from one reference edge to the next with the loop closed."""
        return self.phi - self.k_pd / self.f_ref * np.outer(self.gamma, self.c)

    def poles(self):
        """Closed-loop poles in z, largest |z| first."""
        z = np.linalg.eigvals(self.closed())
        return z[np.argsort(-np.abs(z), kind="stable")]

    def stable(self):
        return bool(np.all(np.abs(self.poles()) < 1))

    def open_loop(self, f):
        """L(z) at z = exp(j 2 pi f T): the phase error at one edge made by the loop's
        correction of the error at the edge before, aliases included exactly."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        out = np.empty(f.size, dtype=complex)
        for k, z in enumerate(np.exp(2j * math.pi * f / self.f_ref)):
            out[k] = self.k_pd / self.f_ref * self.c @ np.linalg.solve(
                z * np.eye(3) - self.phi, self.gamma)
        return out

    def crossover(self):
        """Unity-gain frequency (Hz) of L on the unit circle, the first below f_ref / 2,
        and the phase margin (deg) there."""
        grid = np.geomspace(1e3, self.f_ref / 2, CROSSOVER_GRID)
        gain = np.log(np.abs(self.open_loop(grid)))
        if gain[0] <= 0 or np.all(gain > 0):
            raise ValueError("no unity-gain crossing of the sampled loop between 1 kHz and "
                             "half the reference")
        k = int(np.argmax(gain <= 0))
        f_c = float(brentq(lambda f: math.log(abs(self.open_loop(f)[0])), grid[k - 1],
                           grid[k], xtol=1e-6 * grid[k]))
        phase = float(np.angle(self.open_loop(f_c)[0], deg=True))
        return f_c, wrap_margin(phase)

    def step(self, step, cycles):
        """Phase error at each reference edge after a phase step."""
        closed = self.closed()
        x = np.array([0.0, 0.0, 1.0])
        out = []
        for _ in range(cycles):
            out.append(x[2])
            x = closed @ x
        return step * np.array(out)


def wrap_margin(phase):
    """Phase margin (deg) from the open loop's phase at crossover. The loop starts at
    -180 deg (two integrators), and the angle wraps to +180 below it."""
    return float(phase + 180.0 if phase <= 0 else phase - 180.0)


def sampled_loop(params, g):
    """The SampledLoop at the gains g, with this corner's filter and pulse width."""
    return SampledLoop(g.k_pd, g.k_vco, params.r1, params.c1, params.c2, params.f_ref,
                       params.tau_p)


def step_response(k_pd, k_vco, r1, c1, c2, f_ref, tau_p, step, cycles):
    """Phase error at each reference edge of the linear sampled loop after a step."""
    return SampledLoop(k_pd, k_vco, r1, c1, c2, f_ref, tau_p).step(step, cycles)


# ---- hold range and gain per cycle ----

@dataclass
class HoldRange:
    q_plateau: float      # C, one pulse's charge beyond the lock's, held value on its plateau
    q_floor: float        # C, the same on its floor (negative)
    side: str             # the smaller of the two: "plateau" or "floor"
    q_sat: float          # C, its magnitude
    df_hold: float        # Hz, Q_sat R1 K_vco f_ref


def hold_range(params, g):
    """The sampler pump's saturated charge at the lock point of g and the frequency step
    that it holds through R1. The plateau and the floor are the held value's extremes within
    a quarter period of the locking crossing, and the pump's charge is read there at the
    lock VCTRL, less the lock's own charge."""
    quarter = 0.25 / g.f_out
    offsets = np.unique(np.clip(np.asarray(params.sam_dt, dtype=float), -quarter, quarter))
    held = [params.held(x, g.f_out) for x in offsets]
    top, bottom = max(held), min(held)
    if not top > g.vsam > bottom:
        raise ValueError(f"the held value ({bottom:.3f} to {top:.3f} V) does not span the "
                         f"lock level {g.vsam:.3f} V")
    lock = params.charge(g.vsam, g.vctrl)
    q_plateau = params.charge(top, g.vctrl) - lock
    q_floor = params.charge(bottom, g.vctrl) - lock
    if not q_plateau > 0 > q_floor:
        raise ValueError(f"the pump's charge beyond the lock point has no sign change "
                         f"({q_plateau * 1e15:.3g} fC at the plateau, "
                         f"{q_floor * 1e15:.3g} fC at the floor)")
    side = "plateau" if q_plateau <= -q_floor else "floor"
    q_sat = min(q_plateau, -q_floor)
    return HoldRange(q_plateau=q_plateau, q_floor=q_floor, side=side, q_sat=q_sat,
                     df_hold=q_sat * params.r1 * g.k_vco * params.f_ref)


def charge_slope(params, g):
    """Q': one pulse's charge per second of phase error (C/s), K_pd T_ref per radian of
    the oscillator at f_out."""
    return g.k_pd / params.f_ref * 2 * math.pi * g.f_out


def cycle_gain(params, g):
    """a = Q' R1 K_vco T_out C1 / (C1 + C2), the correction of one cycle's proportional
    step as a share of the phase error; 2 pi f_c T_ref of the continuous loop above its
    zero."""
    share = params.c1 / (params.c1 + params.c2)
    return charge_slope(params, g) * params.r1 * g.k_vco / g.f_out * share


def spread(values):
    """Largest over smallest of positive values."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size == 0 or not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise ValueError(f"a spread needs positive finite values, got {values!r}")
    return float(v.max() / v.min())

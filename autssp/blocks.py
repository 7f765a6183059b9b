"""Block runs at one corner that give the loop model its parameters."""
import argparse
import json
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from autssp import linear
from autssp import measure as readers
from autssp.loop import Params
from autssp.bench_osc import F_FLOOR, LOAD_CELLS, SETTINGS as OSC_SETTINGS
from autssp.bench_pump import NB_RANGE
from autssp.sim import (ROOT, Corner, SimError, deck_head, emit, kit_cells, run, wrdata,
                        write_spiceinit)

POOL = 3
F_REF = 250e6
F_LOCK = 7.75e9
F_LOW = 4.0e9
N_LOCK = 31
V_CENTRE = 0.35

# Oscillator
OSC_VCTRL = (0.15, 0.25, 0.35, 0.45, 0.55)
OSC_START = 3                       # cycles before the first step's window
OSC_SETTLE = 1                      # cycles skipped after each step
OSC_MEASURE = 2                     # periods read on each step
OSC_STEPS_PER_CYCLE = 40

# Sampler pump
PUMP_VCTRL = (0.15, 0.25, 0.35, 0.45, 0.55)
PUMP_DVSAM = (-0.35, -0.15, -0.07, -0.03, -0.01, 0.0, 0.01, 0.03, 0.07, 0.15, 0.35)
# The pump and sampler runs clock the reference faster than 250 MHz, with the stated edges,
# source impedance and route: the held value and the pump's charge depend on the edges
# alone, provided PULSE, the hold and the track all end within the period.
PUMP_PERIOD = 1.2e-9

# Frequency-locked helper
FLL_VCTRL = 0.35
FLL_PERIOD = 4e-9
FLL_SPAN = 1.5e-9                   # late or early divider edge in the pump events

# Sampler: planned offsets of the sampling edge from the falling crossing at 7.75 GHz,
# stretched with the period at lower frequencies (the edge slows with the ring), fine ones
# first (they sit closest to the pilot's timing, so the ring's drift moves them least)
SAM_FINE = (-2e-12, 8e-12)          # span of the fine points
SAM_STEP = 0.5e-12                  # their spacing, stretched up to SAM_STEP_MAX
SAM_STEP_MAX = 0.75e-12
SAM_MID = (-6e-12, 6e-12, 10e-12)
SAM_WIDE = (-0.3, -0.15, 0.15, 0.3)   # fractions of the oscillator's period
SAM_FIRST = 1.5e-9                  # first reference edge: the ring has settled
SAM_PASSES = 3
SAM_MAX_GAP = 2.0                   # largest gap across the crossing, in fine steps
SAM_LOCK_SPAN = 2e-12               # around the held value's crossing of vdd/2
SAM_PRIOR = 3                       # crossings that place the one the edge samples

REF_RAMP = 37.5e-12                 # 30 ps 10-90 %
T_CAP = 4e-12                       # largest step in runs with the reference buffer
CHGTOL = 1e-14

# The plan's values until a start-up bench and the window comparators exist: precharge to
# 1% within 100 ns at slow, and the bias and precharge waits, each twice its time, within
# 0.3 us, which leaves the bias 50 ns
PLAN = {"t_bias": 50e-9, "t_precharge": 100e-9, "vlo": 0.25, "vhi": 0.45,
        "vsok_window": 0.25}

FIELDS = ("corner", "source", "vdd", "f_ref", "osc_vctrl", "osc_f", "sam_f", "sam_dt",
          "sam_v", "cp_vsam", "cp_vctrl", "cp_q", "tau_p", "i_leak", "r1", "c1", "c2",
          "vmid", "t_bias", "t_precharge", "fll_i_up", "fll_i_dn", "dz_narrow", "dz_wide",
          "pfd_min", "fllact_delay", "d_sample", "d_refd", "d_div", "vlo", "vhi",
          "vsok_window", "thresholds_source")


# ---- decks --------------------------------------------------------------------------------

def _bits(name, code, width):
    if not 0 <= code < 1 << width:
        raise SimError(f"{name} code {code} outside 0..{(1 << width) - 1}")
    return "\n".join(f"V{name}{k} {name}{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(width))


def _wrap(pairs):
    """PWL pairs, eight to a continuation line."""
    lines = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def _pwl(points):
    return _wrap([f"{t:.6e} {v:.6g}" for t, v in points])


def reference_pwl(edges, high):
    """The stated reference (0 to vdd, 30 ps edges) rising at each time in `edges` and
    falling `high` later."""
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t, 0.0), (t + REF_RAMP, "vdd"), (t + high, "vdd"),
                (t + high + REF_RAMP, 0.0)]
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if b <= a:
            raise SimError("reference edges overlap")
    return _wrap([f"{t:.6e} {{{v}}}" if v == "vdd" else f"{t:.6e} {v}" for t, v in pts])


def breakpoints(windows):
    """A dummy PWL source's corners: every `step` within each (start, stop, step) window.
    The kit's BSIM-CMG returns NaN iterates when a whole driver edge falls inside one step;
    corners force the steps to stay that fine around the fast edges."""
    times = set()
    for start, stop, step in windows:
        n = int(round((stop - start) / step))
        times.update(np.round(start + step * np.arange(n + 1), 16))
    times = sorted(t for t in times if t > 0)
    if not times:
        return "Vbrk BRK 0 0\nRbrk BRK 0 1g\n"
    pts = [(0.0, 0.0)] + [(t, 1e-3 * (k % 2)) for k, t in enumerate(times, 1)]
    return f"Vbrk BRK 0 {_pwl(pts)}\nRbrk BRK 0 1g\n"


RING_LOADS = """\
Cw_smp SMP 0 {1f*wireload*cscale}
Cw_dvi DVI 0 {1f*wireload*cscale}
Cw_obi OBI 0 {1f*wireload*cscale}
Vtrim VTRIM 0 {vdd/2}
Xob VDD 0 OBI VTRIM VTRIM CLK outbuf
Cclk CLK 0 {3f*wireload*cscale}
Xld1 0 VDD CLK LD1 INVx3_ASAP7_75t_L
Xld2 0 VDD LD1 LD2 INVx8_ASAP7_75t_L
Cld LD2 0 {10f*cscale}
"""

REFERENCE = """\
Rsrc REFSRC REF_IN 1k
Croute REF_IN 0 {5f*cscale}
Xref VDD 0 REF_IN SSEN CKS CKSB PULSE REFD refbuf
Cw_cks CKS 0 {1f*wireload*cscale}
Cw_cksb CKSB 0 {1f*wireload*cscale}
Cw_pulse PULSE 0 {1f*wireload*cscale}
Cw_refd REFD 0 {1f*wireload*cscale}
"""

PUMP = """\
Xcp VDD 0 VSAM VREF PULSE PULSE VCTRL NB PB UPX DNX sscp
Xcomp VDD 0 VCTRL NB PB UPX DNX sscpcomp
Xbias VDD 0 NB PB VREF VMID bias
Cw_vsam VSAM 0 {1f*wireload*cscale}
Cw_vref VREF 0 {1f*wireload*cscale}
Cw_nb NB 0 {1f*wireload*cscale}
Cw_pb PB 0 {1f*wireload*cscale}
Cw_upx UPX 0 {1f*wireload*cscale}
Cw_dnx DNX 0 {1f*wireload*cscale}
Cw_vmid VMID 0 {1f*wireload*cscale}
"""


def _control(tstop, t_max, method, chgtol, name, vectors, extra="", uic=False):
    return (f".options rshunt=1e10 method={method} chgtol={chgtol:.1e}\n"
            ".control\n"
            f"tran 0.1p {tstop:.5e} 0 {t_max:.3e}{' uic' if uic else ''}\n"
            f"wrdata {name}.dat {' '.join(vectors)}\n"
            + extra +
            "echo autssp_run_complete\n.endc\n.end\n")


# Settings of the runs with the reference buffer, in the order tried (method, charge
# tolerance, step cap: None keeps the run's own).
EDGE_SETTINGS = (("trap", CHGTOL, T_CAP), ("trap", 1e-16, T_CAP), ("gear", 1e-16, T_CAP))
PUMP_SETTINGS = (("trap", CHGTOL, 2 * T_CAP), ("trap", 1e-16, 2 * T_CAP),
                 ("gear", 1e-16, 2 * T_CAP))
QUIET_SETTINGS = (("trap", CHGTOL, None), ("trap", 1e-16, None), ("gear", 1e-16, None))
REPAIRS = 4
_STOP_TIME = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)


def _simulate(c, folder, name, title, includes, body, tstop, t_max, vectors,
              settings=(("trap", CHGTOL, None),), windows=(), anchors=(), uic=False):
    """One transient, returning (t, {vector: values}); `windows` get breakpoints.

    The kit's BSIM-CMG can return a NaN iterate when a fast edge falls inside one step, and
    ngspice then stops with "timestep too small" at any node. Breakpoints 1 ps apart around
    the edge cure it, but each breakpoint makes ngspice cut its next step to a tenth of the
    spacing, so they are placed only where a run stopped: at the same delay after every
    time in `anchors` (the reference edges, where every fast edge of these decks starts),
    and the run is repeated. After REPAIRS repairs, or with no anchors, the next setting is
    tried. `anchors` is a list of groups of times (rising edges, falling edges, ...): the
    breakpoints go at the stop's delay after every time of the group whose latest time
    precedes the stop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the oscillator's runs share a folder: rewriting .spiceinit while another run starts
    # leaves that run without the kit's model
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder, c.pdk_root)
    groups = [np.sort(np.asarray(g, float)) for g in anchors]
    guard, errors = [], []
    for k, (method, chgtol, cap) in enumerate(settings):
        for repair in range(REPAIRS + 1):
            tag = f"{name}_{k}{'abcdefgh'[repair]}"
            deck = (deck_head(c, f"{title}, corner {c.name}", includes) + body
                    + breakpoints(list(windows) + guard)
                    + _control(tstop, cap or t_max, method, chgtol, tag, vectors, uic=uic))
            try:
                run(folder, tag, deck)
            except SimError as e:
                if "timestep too small" not in str(e).lower():
                    raise
                errors.append(str(e))
                m = _STOP_TIME.search(str(e))
                latest = [(g[g <= float(m.group(1))][-1], g) for g in groups
                          if m and np.any(g <= float(m.group(1)))]
                if not latest:
                    break
                last, group = max(latest, key=lambda x: x[0])
                delay = float(m.group(1)) - last
                guard += [(a + delay - 10e-12, a + delay + 4e-12, 1e-12) for a in group]
                continue
            t, ys = wrdata(folder / f"{tag}.dat", len(vectors))
            return t, dict(zip(vectors, ys))
    raise SimError(f"{folder}/{name}: stopped under every setting: " + " | ".join(errors))


# ---- oscillator ---------------------------------------------------------------------------

def _osc_schedule(periods):
    """Step times of VCTRL and each step's window for a band whose expected period at each
    control level is `periods`."""
    t = OSC_START * periods[0]
    starts, windows = [], []
    for p in periods:
        starts.append(t)
        length = (OSC_SETTLE + OSC_MEASURE + 0.8) * p
        windows.append((t + OSC_SETTLE * p, t + length))
        t += length
    return starts, windows, t


def _osc_band(c, folder, kit, band, periods):
    """Frequencies (Hz) of the loaded ring at `band` on each OSC_VCTRL level."""
    periods = np.asarray(periods, float)
    errors = []
    for setting_index, (method, cap, chgtol) in enumerate(OSC_SETTINGS):
        scale = 1.0
        for _ in range(3):
            starts, windows, tstop = _osc_schedule(periods * scale)
            pts = [(0.0, OSC_VCTRL[0])]
            for v0, v1, ts in zip(OSC_VCTRL, OSC_VCTRL[1:], starts[1:]):
                pts += [(ts - 10e-12, v0), (ts, v1)]
            body = (_bits("B", band, 6) + "\nVdd VDD 0 {vdd}\n"
                    + f"Vctrl VCTRL 0 {_pwl(pts)}\n"
                    + "Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco\n"
                    + "Xsam VDD 0 SMP VDD 0 VSAM sampler\n"
                    + "Xdiv VDD 0 DVI 0 VDD FOUT MODOUT div23\n" + RING_LOADS
                    + ".ic v(xvco.n1)=0\n")
            # uic: the operating point of the ring alone is singular at some codes (node
            # xvco.bb1 at code 1); from all nodes at 0 V the ring starts on its own
            t_max = min(cap, periods.min() * scale / OSC_STEPS_PER_CYCLE)
            name = f"osc_b{band}_s{setting_index}_x{scale:g}"
            try:
                t, w = _simulate(c, folder, name, f"autssp blocks osc, band {band}", [kit],
                                 body, tstop, t_max, ["v(smp)"], ((method, chgtol, None),),
                                 uic=True)
            except SimError as e:
                if "stopped under every setting" not in str(e):
                    raise
                errors.append(str(e))
                break
            rises = readers.crossings(t, w["v(smp)"], c.vdd / 2, "rise")
            freqs = []
            for lo, hi in windows:
                r = rises[(rises >= lo) & (rises <= hi)]
                if r.size < OSC_MEASURE + 1:
                    break
                freqs.append((r.size - 1) / (r[-1] - r[0]))
            if len(freqs) == len(windows):
                return freqs
            scale *= 2
        else:
            raise SimError(f"osc band {band}: too few cycles on a step (did the ring run?)")
    raise SimError(f"osc band {band}: stopped under every setting: " + " | ".join(errors))


def oscillator(c, folder, bands, pool):
    """{band: [f at each OSC_VCTRL]} for the listed bands; the end codes run first when
    they are listed, and set the length of the other runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, c.pdk_root)
    kit = kit_cells(LOAD_CELLS, c.pdk_root, folder / "kitcells_osc.sp")
    floor = np.log(F_FLOOR)

    def guess_floor(band):
        return np.full(len(OSC_VCTRL), 1 / np.exp(floor[0] + (floor[1] - floor[0]) * band / 63))

    out = {}
    ends = [b for b in (0, 63) if b in bands]
    for b, f in zip(ends, pool.map(lambda b: _osc_band(c, folder, kit, b, guess_floor(b)),
                                   ends)):
        out[b] = f
    rest = [b for b in bands if b not in out]
    if 0 in out and 63 in out:
        lf0, lf63 = np.log(out[0]), np.log(out[63])

        def guess(band):
            return 1.25 / np.exp(lf0 + (lf63 - lf0) * band / 63)
    else:
        guess = guess_floor
    for b, f in zip(rest, pool.map(lambda b: _osc_band(c, folder, kit, b, guess(b)), rest)):
        out[b] = f
    for b, f in out.items():
        if any(f2 <= f1 for f1, f2 in zip(f, f[1:])):
            raise SimError(f"osc band {b} does not tune upward with VCTRL: {f}")
    return out


def control_for(f_target, freqs):
    """VCTRL (V) at which a band's curve on OSC_VCTRL reaches f_target, or None."""
    f = np.asarray(freqs)
    if not f[0] <= f_target <= f[-1]:
        return None
    return float(np.interp(f_target, f, OSC_VCTRL))


def pick_band(osc, f_target):
    """The band whose control voltage for f_target lies nearest V_CENTRE, and that voltage;
    with no band reaching it, the band whose range is nearest."""
    best = None
    for b, f in osc.items():
        v = control_for(f_target, f)
        if v is not None and (best is None or abs(v - V_CENTRE) < abs(best[1] - V_CENTRE)):
            best = (b, v)
    if best is None:
        b = min(osc, key=lambda k: min(abs(np.log(f_target / x)) for x in osc[k]))
        f = osc[b]
        best = (b, OSC_VCTRL[0] if f_target < f[0] else OSC_VCTRL[-1])
    return best


# ---- sampler pump -------------------------------------------------------------------------

def _pump_run(c, folder, vctrl):
    """Charge (C) into VCTRL per pulse at each PUMP_DVSAM, and PULSE's width (s)."""
    edges = [PUMP_PERIOD * (k + 0.5) for k in range(len(PUMP_DVSAM))]
    high = PUMP_PERIOD / 2
    pts = [(0.0, c.vdd / 2 + PUMP_DVSAM[0])]
    for t, dv in zip(edges[1:], PUMP_DVSAM[1:]):
        pts += [(t - 0.25e-9 - 20e-12, pts[-1][1]),
                (t - 0.25e-9, min(max(c.vdd / 2 + dv, 0), c.vdd))]
    body = ("Vdd VDD 0 {vdd}\nVssen SSEN 0 {vdd}\n"
            + f"Vrefsrc REFSRC 0 {reference_pwl(edges, high)}\n" + REFERENCE
            + f"Vsam VSAM 0 {_pwl(pts)}\n" + f"Vct VCTRL 0 {vctrl:.6g}\n" + PUMP)
    vectors = ["i(vct)", "v(pulse)", "v(nb)", "v(pb)", "v(vref)"]
    t, w = _simulate(c, folder, f"pump_v{vctrl:.2f}", f"autssp blocks pump, VCTRL {vctrl} V",
                     [], body, edges[-1] + PUMP_PERIOD * 0.8, 20e-12, vectors,
                     PUMP_SETTINGS, anchors=[edges, [e + high for e in edges]])
    nb, pb, vref = (float(np.interp(edges[0] - 0.1e-9, t, w[k]))
                    for k in ("v(nb)", "v(pb)", "v(vref)"))
    if not (NB_RANGE[0] < nb < NB_RANGE[1] and NB_RANGE[0] < c.vdd - pb < NB_RANGE[1]
            and abs(vref - c.vdd / 2) < 0.02):
        raise SimError(f"pump run at {vctrl} V: the bias is not running "
                       f"(NB {nb:.3f}, PB {pb:.3f}, VREF {vref:.3f} V)")
    q = pulse_charges(t, w["i(vct)"], edges, 0.2e-9, PUMP_PERIOD - 0.3e-9)
    rises = readers.crossings(t, w["v(pulse)"], c.vdd / 2, "rise")
    falls = readers.crossings(t, w["v(pulse)"], c.vdd / 2, "fall")
    widths = pulse_widths(rises, falls)
    if widths.size != len(edges):
        raise SimError(f"pump run at {vctrl} V: {widths.size} pulses for {len(edges)} edges")
    return q, float(np.mean(widths))


def pulse_widths(rises, falls):
    """Width of each pulse: each rise to the first fall after it."""
    rises = np.asarray(rises, float)
    falls = np.asarray(falls, float)
    k = np.searchsorted(falls, rises, "right")
    if np.any(k >= falls.size):
        raise ValueError("a pulse that does not end")
    return falls[k] - rises


def pulse_charges(t, i, edges, before, after):
    """Charge of `i` in [edge, edge + after] for each edge, less the mean current over
    [edge - before, edge] times `after` (the baseline between pulses)."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    out = []
    for e in edges:
        if e - before < t[0] or e + after > t[-1]:
            raise ValueError(f"pulse window at {e:.4g} s lies outside the run")
        q_base = _integral(t, i, e - before, e) / before
        out.append(_integral(t, i, e, e + after) - q_base * after)
    return np.array(out)


def _integral(t, y, a, b):
    """Integral of the piecewise-linear y(t) over [a, b]."""
    inner = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inner], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return float(np.sum(np.diff(ts) * (ys[1:] + ys[:-1]) / 2))


# ---- frequency-locked helper --------------------------------------------------------------

def _fll_run(c, folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    kit = kit_cells(("INVx2_ASAP7_75t_L",), c.pdk_root, Path(folder) / "kitcells_fll.sp")
    # events: the divider edge 1 ns late (it resets the PFD from its operating point), then
    # 15 ps late, where it meets REFD within the reset time and both outputs pulse, then
    # late and early by FLL_SPAN with DZW low, and again with DZW high
    offsets = (1e-9, 15e-12, FLL_SPAN, -FLL_SPAN, FLL_SPAN, -FLL_SPAN)
    edges = [FLL_PERIOD * (k + 0.75) for k in range(len(offsets))]
    high = FLL_PERIOD / 2
    div_edges = [t + d for t, d in zip(edges, offsets)]
    dzw_on = edges[4] - 1.5e-9
    # FLLACT is cleared before the first event and after each event's pulse has ended
    clears = [edges[0] - 1e-9] + [t + FLL_SPAN + 0.3e-9 for t in edges]
    div_pts = [(0.0, 0.0)]
    for t in div_edges:
        div_pts += [(t, 0.0), (t + REF_RAMP, c.vdd), (t + 0.5e-9, c.vdd),
                    (t + 0.5e-9 + REF_RAMP, 0.0)]
    clr_pts = [(0.0, 0.0)]
    for t in clears:
        clr_pts += [(t, 0.0), (t + 20e-12, c.vdd), (t + 220e-12, c.vdd), (t + 240e-12, 0.0)]
    body = ("Vdd VDD 0 {vdd}\nVssen SSEN 0 0\n"
            + f"Vrefsrc REFSRC 0 {reference_pwl(edges, high)}\n" + REFERENCE
            + f"Vdivsrc DIVSRC 0 {_pwl(div_pts)}\n"
            + "Xdv1 0 VDD DIVSRC DIVA INVx2_ASAP7_75t_L\nXdv2 0 VDD DIVA DIV INVx2_ASAP7_75t_L\n"
            + "Cw_div DIV 0 {1f*wireload*cscale}\n"
            + "Xpfd VDD 0 REFD DIV UP DN pfd\n"
            + "Cw_up UP 0 {1f*wireload*cscale}\nCw_dn DN 0 {1f*wireload*cscale}\n"
            + "Vfllen FLLEN 0 {vdd}\n"
            + f"Vdzw DZW 0 {_pwl([(0, 0), (dzw_on, 0), (dzw_on + 20e-12, c.vdd)])}\n"
            + f"Vfllclr FLLCLR 0 {_pwl(clr_pts)}\n"
            + "Xdz VDD 0 UP DN FLLEN DZW FLLCLR NB PB VCTRL FLLACT dzpump\n"
            + "Cw_flla FLLACT 0 {1f*wireload*cscale}\nXfl 0 VDD FLLACT FLLACTB INVx2_ASAP7_75t_L\n"
            + f"Vct VCTRL 0 {FLL_VCTRL}\n"
            + "Xbias VDD 0 NB PB VREF VMID bias\n"
            + "Cw_nb NB 0 {1f*wireload*cscale}\nCw_pb PB 0 {1f*wireload*cscale}\n")
    vectors = ["i(vct)", "v(up)", "v(dn)", "v(xdz.enu)", "v(xdz.endn)", "v(fllact)"]
    t, w = _simulate(c, folder, "fll", "autssp blocks fll", [kit], body,
                     edges[-1] + FLL_PERIOD - 0.75e-9, 20e-12, vectors, QUIET_SETTINGS,
                     [(e - 2e-12, e + 70e-12, 1e-12)
                      for e in edges + [e + high for e in edges] + div_edges],
                     [edges, [e + high for e in edges], div_edges])
    return fll_figures(t, w, c.vdd, edges[1:])


def fll_figures(t, w, vdd, edges):
    """The helper's figures from the fll run's waveforms (see _fll_run's events)."""
    half = vdd / 2

    def first(name, edge, after, span=3e-9):
        x = readers.crossings(t, w[name], half, edge)
        x = x[(x >= after) & (x < after + span)]
        if x.size == 0:
            raise ValueError(f"no {edge} of {name} after {after:.4g} s")
        return float(x[0])

    # both on: the later input's pulse lasts the reset path alone
    widths = []
    for name in ("v(up)", "v(dn)"):
        r = first(name, "rise", edges[0] - 0.3e-9)
        widths.append(first(name, "fall", r) - r)
    out = {"pfd_min": min(widths)}
    zones, fllact, cur = {}, [], {}
    for k, (up, wide) in enumerate(((True, False), (False, False), (True, True),
                                    (False, True)), 1):
        src, en = ("v(up)", "v(xdz.enu)") if up else ("v(dn)", "v(xdz.endn)")
        start = edges[k] - (0.3e-9 if up else FLL_SPAN + 0.3e-9)
        t_in = first(src, "rise", start)
        t_on = first(en, "rise", t_in)
        zones.setdefault(wide, []).append(t_on - t_in)
        fllact.append(first("v(fllact)", "rise", t_in) - t_on)
        if not wide:
            t_off = first(src, "fall", t_in)
            sel = (t > t_off - 0.6e-9) & (t < t_off - 0.1e-9)
            cur["up" if up else "dn"] = float(np.mean(w["i(vct)"][sel]))
    if not (cur["up"] > 0 > cur["dn"]):
        raise ValueError(f"dzpump currents of the wrong sign: up {cur['up']:.3g} A, "
                         f"down {cur['dn']:.3g} A")
    out.update(fll_i_up=cur["up"], fll_i_dn=-cur["dn"], dz_narrow=float(np.mean(zones[False])),
               dz_wide=float(np.mean(zones[True])), fllact_delay=float(np.mean(fllact)))
    return out


# ---- DC: leakage and VMID -----------------------------------------------------------------

def _dc_run(c, folder, v_lock):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, c.pdk_root)
    body = ("Vdd VDD 0 {vdd}\nVssen SSEN 0 {vdd}\nVrefsrc REFSRC 0 0\n" + REFERENCE
            + "Vsam VSAM 0 {vdd/2}\nVct VCTRL 0 0.35\n" + PUMP
            + "Vup UP 0 0\nVdn DN 0 0\n"
            + "Vfllen FLLEN 0 {vdd}\nVdzw DZW 0 {vdd}\nVfllclr FLLCLR 0 0\n"
            + "Xdz VDD 0 UP DN FLLEN DZW FLLCLR NB PB VCTRL FLLACT dzpump\n"
            + "Vhold HOLD 0 0\nVholdb HOLDB 0 {vdd}\n"
            + "Xlpf VDD 0 VCTRL VMID HOLD HOLDB lpf\n")
    grid = np.round(np.arange(0.15, 0.5501, 0.05), 3)
    deck = (deck_head(c, f"autssp blocks dc, corner {c.name}") + body
            + ".control\n"
            + f"dc Vct {grid[0]} {grid[-1]} 0.05\n"
            + "wrdata dc.dat i(vct) v(vmid) v(nb) v(pb) v(vref)\n"
            + "echo autssp_run_complete\n.endc\n.end\n")
    run(folder, "dc", deck)
    a = np.loadtxt(folder / "dc.dat", ndmin=2)
    if a.shape != (grid.size, 10) or not np.allclose(a[:, 0], grid, atol=1e-6):
        raise SimError(f"{folder}/dc.dat: unexpected shape {a.shape} or sweep")
    i_in, vmid, nb, pb, vref = (a[:, k] for k in (1, 3, 5, 7, 9))
    if not (np.all((NB_RANGE[0] < nb) & (nb < NB_RANGE[1]))
            and np.all((NB_RANGE[0] < c.vdd - pb) & (c.vdd - pb < NB_RANGE[1]))
            and np.all(np.abs(vref - c.vdd / 2) < 0.02)):
        raise SimError(f"dc run: the bias is not running (NB {nb.min():.3f}-{nb.max():.3f}, "
                       f"PB {pb.min():.3f}-{pb.max():.3f} V)")
    return float(np.interp(v_lock, grid, i_in)), float(np.median(vmid))


# ---- sampler ------------------------------------------------------------------------------

def _sampler_body(c, band, vctrl, edges, high):
    return (_bits("B", band, 6) + "\n" + _bits("P", N_LOCK - 16, 4) + "\n"
            + "Vdd VDD 0 {vdd}\nVssen SSEN 0 {vdd}\n"
            + f"Vrefsrc REFSRC 0 {reference_pwl(edges, high)}\n" + REFERENCE
            + "Xsam VDD 0 SMP CKS CKSB VSAM sampler\n" + PUMP
            + f"Vct VCTRL 0 {vctrl:.6f}\n"
            + "Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco\n" + RING_LOADS
            + "Xmmd VDD 0 DVI P0 P1 P2 P3 DIV mmd\nCw_div DIV 0 {1f*wireload*cscale}\n"
            + "Xpfd VDD 0 REFD DIV UP DN pfd\n"
            + "Cw_up UP 0 {1f*wireload*cscale}\nCw_dn DN 0 {1f*wireload*cscale}\n"
            + ".ic v(xvco.n1)=0\n")


SAM_VECTORS = ["v(smp)", "v(cks)", "v(vsam)", "v(pulse)", "v(refd)", "v(dvi)",
               "v(xmmd.f1)", "v(xmmd.f2)", "v(xmmd.f3)", "v(div)"]


_NODE_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def operating_point(c, folder, kit, vctrl):
    """Node voltages of the sampler deck at band code 0, where its operating point solves.
    At the slow codes (31, 47, 63 at tt) ngspice's operating point of this deck stops with
    "timestep too small", so every sampler pass starts from these values with `uic`: only
    the band bits and the bank's switches differ, and they settle within picoseconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, c.pdk_root)
    deck = (deck_head(c, f"autssp blocks sampler, operating point, corner {c.name}",
                      [kit, ROOT / "spice/mmd.sp"])
            + _sampler_body(c, 0, vctrl, [1e-9], 0.5e-9)
            + ".options rshunt=1e10\n.control\nop\nprint all\n"
            + "echo autssp_run_complete\n.endc\n.end\n")
    text = run(folder, "sam_op", deck)
    nodes = {}
    for line in text.splitlines():
        m = _NODE_VALUE.match(line)
        if m and "#" not in line and not m.group(1).endswith("branch"):
            nodes[m.group(1).lower()] = float(m.group(2))
    for probe in ("nb", "pb", "vref", "vsam", "cks"):
        if probe not in nodes:
            raise SimError(f"{folder}/sam_op.log: no value for {probe}")
    return nodes


def _initial(nodes, band):
    """.ic lines from an operating point, the band bits at their new levels and the ring's
    kick on n1."""
    skip = {f"b{k}" for k in range(6)} | {"xvco.n1"}
    items = [f"v({n})={v:.6g}" for n, v in sorted(nodes.items()) if n not in skip]
    items.append("v(xvco.n1)=0")
    return ".ic " + "\n+ ".join(" ".join(items[k:k + 6]) for k in range(0, len(items), 6)) + "\n"


def _sampler_pass(c, folder, kit, band, vctrl, name, edges, high, windows, tstop, nodes):
    body = _sampler_body(c, band, vctrl, edges, high).replace(".ic v(xvco.n1)=0\n",
                                                              _initial(nodes, band))
    return _simulate(c, folder, name, f"autssp blocks sampler, band {band}",
                     [kit, ROOT / "spice/mmd.sp"], body, tstop, T_CAP,
                     SAM_VECTORS, EDGE_SETTINGS, windows, [edges, [e + high for e in edges]],
                     uic=True)


def undisturbed_crossing(crossings, instant, cycles=SAM_PRIOR):
    """The falling crossing of SMP that the sampling instant meets, extrapolated from the
    `cycles` crossings before the one nearest it. The sampling edge kicks SMP itself and
    pulls its own crossing towards the instant, which would compress the offsets near zero:
    the ring's phase is what the loop corrects, so the crossing is taken undisturbed."""
    c = np.asarray(crossings, float)
    k = int(np.argmin(np.abs(c - instant)))
    if k < cycles + 1:
        raise ValueError(f"fewer than {cycles + 1} crossings before {instant:.4g} s")
    prior = c[k - 1 - cycles:k]
    period = (prior[-1] - prior[0]) / cycles
    guess = prior[-1] + period
    # the nearest crossing of the extrapolated train
    return float(guess + period * np.round((instant - guess) / period))


def held_values(t, w, vdd, edges):
    """For each reference edge: (sampling instant, its offset from the undisturbed falling
    crossing of SMP, mean VSAM while PULSE is high)."""
    half = vdd / 2
    samp = readers.crossings(t, w["v(cks)"], half, "fall")
    smp = readers.crossings(t, w["v(smp)"], half, "fall")
    p_r = readers.crossings(t, w["v(pulse)"], half, "rise")
    p_f = readers.crossings(t, w["v(pulse)"], half, "fall")
    rows = []
    for e in edges:
        s = samp[(samp > e) & (samp < e + 0.2e-9)]
        r = p_r[(p_r > e) & (p_r < e + 0.2e-9)]
        if s.size != 1 or r.size != 1:
            raise ValueError(f"edge at {e:.4g} s: {s.size} sampling edges, {r.size} pulses")
        f = p_f[p_f > r[0]][:1]
        if f.size == 0:
            raise ValueError(f"edge at {e:.4g} s: PULSE does not end")
        dt = float(s[0] - undisturbed_crossing(smp, s[0]))
        rows.append((float(s[0]), dt, _integral(t, w["v(vsam)"], r[0], f[0]) / (f[0] - r[0])))
    return rows


def divider_delay(t, w, vdd, after):
    """DIV's rising edge less the oscillator's falling crossing at SMP that started it: the
    DVI rising edge is traced back through the chain (each cell's output rises on a rising
    edge of its clock), then the last falling crossing of SMP before it is taken, since the
    loop model counts the oscillator's cycles at SMP's falling crossings. The median over
    the DIV edges after `after`."""
    half = vdd / 2
    chain = ["v(div)", "v(xmmd.f3)", "v(xmmd.f2)", "v(xmmd.f1)", "v(dvi)"]
    rises = {k: readers.crossings(t, w[k], half, "rise") for k in chain}
    smp = readers.crossings(t, w["v(smp)"], half, "fall")
    delays = []
    for d in rises["v(div)"][rises["v(div)"] > after]:
        x = d
        for k in chain[1:]:
            before = rises[k][rises[k] < x]
            if before.size == 0:
                raise ValueError(f"no rising edge of {k} before {x:.4g} s")
            x = before[-1]
        start = smp[smp <= x]
        if start.size == 0:
            raise ValueError(f"no falling crossing of SMP before {x:.4g} s")
        delays.append(d - start[-1])
    if not delays:
        raise ValueError("no DIV edge to trace")
    return float(np.median(delays))


def sampler_curve(c, folder, kit, band, vctrl, tau_p):
    """Held VSAM against the sampling edge's offset at `band` and `vctrl`: returns
    (f_osc, dt array, v array, d_sample, d_refd, d_div)."""
    period = max(1.0e-9, 2.5 * (tau_p + 100e-12))
    high = period / 2
    nodes = operating_point(c, folder, kit, vctrl)

    # pilot: three edges give the buffer's delay, and the ring's period and phase
    pilot = [SAM_FIRST + k * period for k in range(3)]
    t, w = _sampler_pass(c, folder, kit, band, vctrl, "sam_pilot", pilot, high,
                         [(e + 10e-12, e + 80e-12, 1e-12) for e in pilot],
                         pilot[-1] + period, nodes)
    half = c.vdd / 2
    samp = readers.crossings(t, w["v(cks)"], half, "fall")
    d_sample = float(np.median([samp[samp > e][0] - e for e in pilot]))
    smp = readers.crossings(t, w["v(smp)"], half, "fall")
    # the period across the pilot's edges (its steps are cut as the main pass's are) from
    # the crossings that no sampling edge disturbed, the phase from the last one before them
    kicked = np.any(np.abs(smp[:, None] - samp[None, :]) < 40e-12, axis=1)
    ring = smp[(smp > 0.6e-9) & ~kicked]
    before = ring[ring < SAM_FIRST]
    if ring.size < 8 or before.size < 1:
        raise SimError(f"sampler pilot, band {band}: the ring gave too few cycles")
    index = np.round((ring - ring[0]) / np.median(np.diff(ring)))
    t_osc = float(np.polyfit(index, ring, 1)[0])
    origin = float(before[-1])

    stretch = F_LOCK * t_osc
    step = min(SAM_STEP * stretch, SAM_STEP_MAX)
    fine = np.arange(SAM_FINE[0] * stretch, SAM_FINE[1] * stretch + step / 2, step)
    targets = list(fine) + [x * stretch for x in SAM_MID] + [x * t_osc for x in SAM_WIDE]
    shift = np.zeros(len(targets))
    dts, vs = np.zeros(0), np.zeros(0)
    for p in range(SAM_PASSES):
        edges = []
        for k, dt in enumerate(targets):
            nominal = SAM_FIRST + k * period + d_sample
            m = np.round((nominal - origin) / t_osc)
            edges.append(origin + m * t_osc + dt + shift[k] - d_sample)
        # fine steps over the sampling instant, the crossing it is read against and the
        # crossings before it that give that crossing's time
        windows = []
        for e, dt in zip(edges, targets):
            s = e + d_sample
            reach = abs(dt) if abs(dt) <= max(SAM_MID) * stretch else 0.0
            windows.append((s - (dt > 0) * reach - 3e-12, s + (dt < 0) * reach + 3e-12,
                            0.5e-12))
            x = s - dt
            windows += [(x - j * t_osc - 5e-12, x - j * t_osc + 5e-12, 1e-12)
                        for j in range(1, SAM_PRIOR + 1)]
        t, w = _sampler_pass(c, folder, kit, band, vctrl, f"sam_p{p}", edges, high, windows,
                             edges[-1] + period, nodes)
        # every pass samples the same curve, so the points of all passes are kept
        rows = held_values(t, w, c.vdd, edges)
        landed = np.array([r[1] for r in rows])
        dts = np.concatenate([dts, landed])
        vs = np.concatenate([vs, [r[2] for r in rows]])
        if curve_resolved(dts, vs, c.vdd, SAM_MAX_GAP * step):
            break
        shift += np.array(targets) - landed
    else:
        raise SimError(f"sampler, band {band}: the crossing is not resolved after "
                       f"{SAM_PASSES} passes")
    order = np.argsort(dts)
    refd = readers.crossings(t, w["v(refd)"], half, "rise")
    d_refd = float(np.median([refd[refd > e][0] - e for e in edges]))
    d_div = divider_delay(t, w, c.vdd, SAM_FIRST)
    return 1 / t_osc, dts[order], vs[order], d_sample, d_refd, d_div


def curve_resolved(dt, v, vdd, max_gap):
    """The held value falls from its early level to its late level (a falling crossing) by
    half of vdd or more, and the points within SAM_LOCK_SPAN of its crossing of vdd/2, where
    the loop locks, lie at most `max_gap` apart."""
    dt = np.asarray(dt, float)
    v = np.asarray(v, float)
    order = np.argsort(dt)
    dt, v = dt[order], v[order]
    if v[0] - v[-1] < 0.5 * vdd:
        return False
    below = np.nonzero(v < vdd / 2)[0]
    k = int(below[0])
    if k == 0:
        return False
    at = dt[k - 1] + (vdd / 2 - v[k - 1]) * (dt[k] - dt[k - 1]) / (v[k] - v[k - 1])
    inside = np.nonzero(np.abs(dt - at) <= SAM_LOCK_SPAN)[0]
    if inside.size == 0:
        return False
    span = dt[max(inside[0] - 1, 0):inside[-1] + 2]
    return bool(span[0] < at - SAM_LOCK_SPAN and span[-1] > at + SAM_LOCK_SPAN
                and np.all(np.diff(span) <= max_gap))


# ---- filter -------------------------------------------------------------------------------

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "": 1.0}


def spice_number(text):
    """A SPICE number with its scale suffix (1.3k, 50p, 2.5meg); raises ValueError."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)",
                     text.strip(), re.IGNORECASE)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def filter_values(text, rscale, cscale):
    """R1, C1 and C2 of the lpf cell at a corner, from lines `R1 a b {VALUE*rscale}`,
    `C1 a b {VALUE*cscale}`, `C2 a b {VALUE*cscale}` (each exactly once)."""
    out = {}
    for name, scale_name, scale in (("R1", "rscale", rscale), ("C1", "cscale", cscale),
                                    ("C2", "cscale", cscale)):
        lines = [ln for ln in text.splitlines() if re.match(rf"{name}\s", ln)]
        if len(lines) != 1:
            raise ValueError(f"lpf: {len(lines)} lines for {name}, expected one")
        m = re.match(rf"{name}\s+\S+\s+\S+\s+\{{\s*(\S+?)\s*\*\s*{scale_name}\s*\}}",
                     lines[0])
        if not m:
            raise ValueError(f"lpf: cannot read {name}: {lines[0].strip()}")
        value = spice_number(m.group(1)) * scale
        if not value > 0:
            raise ValueError(f"lpf: {name} is not positive")
        out[name.lower()] = value
    return out


# ---- the whole set ------------------------------------------------------------------------

def _commit():
    try:
        out = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return out.stdout.strip() + (" with local changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"




def measure(corner, folder, bands=None):
    """The model's parameters at `corner`, every figure from block runs made here in
    `folder` through signoff's header and netlist, each block loaded by its next stage.
    `bands` limits the oscillator runs to those codes. Writes folder/params.json and
    returns a Params.

    Runs (at most POOL ngspice processes at once):
      osc      a band each: VCTRL steps through OSC_VCTRL, the period of SMP on each step
      pump     a control voltage each: the buffer's PULSE enables sscp with sscpcomp and
               bias while VSAM steps through PUMP_DVSAM; charge into VCTRL per pulse
      fll      pfd and dzpump behind REFD and a divider edge in phase, late and early
      dc       leakage into VCTRL with every pump off, and VMID
      sampler  near 7.75 GHz and near 4 GHz: held VSAM against the sampling offset
    t_bias, t_precharge and the window thresholds are the plan's values; the field
    thresholds_source says so."""
    c = corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bands = list(range(64)) if bands is None else sorted({int(b) for b in bands})
    for b in bands:
        if not 0 <= b <= 63:
            raise SimError(f"band code {b} outside 0..63")
    lpf = filter_values((ROOT / "spice/lpf.sp").read_text(), c.rscale, c.cscale)

    with ThreadPoolExecutor(max_workers=POOL) as pool:
        pumps = [pool.submit(_pump_run, c, folder / f"pump{k}", v)
                 for k, v in enumerate(PUMP_VCTRL)]
        fll = pool.submit(_fll_run, c, folder / "fll")
        osc = oscillator(c, folder / "osc", bands, pool)
        pump = [f.result() for f in pumps]
        tau_p = float(np.mean([w for _, w in pump]))

        band_lock, v_lock = pick_band(osc, F_LOCK)
        targets = [(band_lock, v_lock)]
        band_low, v_low = pick_band(osc, F_LOW)
        if band_low != band_lock:
            targets.append((band_low, v_low))
        dc = pool.submit(_dc_run, c, folder / "dc", v_lock)
        kit = kit_cells(LOAD_CELLS, c.pdk_root, folder / "kitcells_sam.sp")
        curves = list(pool.map(
            lambda bv: sampler_curve(c, folder / f"sam_b{bv[0]}", kit, bv[0], bv[1], tau_p),
            targets))
        i_leak, vmid = dc.result()
        fll = fll.result()

    # one offset axis for every curve: the points of all curves within the narrowest span,
    # so that no curve is extrapolated
    curves.sort(key=lambda r: r[0])
    lo = max(r[1][0] for r in curves)
    hi = min(r[1][-1] for r in curves)
    sam_dt = np.unique(np.concatenate([r[1] for r in curves]))
    sam_dt = sam_dt[(sam_dt >= lo) & (sam_dt <= hi)]
    sam_v = [np.interp(sam_dt, r[1], r[2]).tolist() for r in curves]
    lock_curve = next(r for r in curves if r[0] == max(x[0] for x in curves))
    cp_q = np.array([q for q, _ in pump]).T          # [vsam][vctrl]
    fields = {
        "corner": c.name,
        "source": f"autssp.blocks.measure, corner {c.name}, commit {_commit()}, "
                  f"folder {folder.name}",
        "vdd": c.vdd, "f_ref": F_REF,
        "osc_vctrl": list(OSC_VCTRL),
        "osc_f": [list(map(float, osc[b])) if b in osc else [] for b in range(64)],
        "sam_f": [float(r[0]) for r in curves],
        "sam_dt": sam_dt.tolist(), "sam_v": sam_v,
        "cp_vsam": [float(np.clip(c.vdd / 2 + d, 0, c.vdd)) for d in PUMP_DVSAM],
        "cp_vctrl": list(PUMP_VCTRL), "cp_q": cp_q.tolist(),
        "tau_p": tau_p, "i_leak": i_leak,
        "r1": lpf["r1"], "c1": lpf["c1"], "c2": lpf["c2"], "vmid": vmid,
        "t_bias": PLAN["t_bias"], "t_precharge": PLAN["t_precharge"],
        **fll,
        "d_sample": lock_curve[3], "d_refd": lock_curve[4], "d_div": lock_curve[5],
        "vlo": PLAN["vlo"], "vhi": PLAN["vhi"], "vsok_window": PLAN["vsok_window"],
        "thresholds_source": "plan (t_bias, t_precharge, vlo, vhi, vsok_window: "
                             "no start-up or detector bench yet)",
    }
    missing = set(FIELDS) - set(fields)
    if missing:
        raise SimError(f"parameters missing: {sorted(missing)}")
    params = Params(**fields)
    params.to_json(folder / "params.json")
    return params


def write_logic_params(run_folder, out, source):
    """Copy a finished run's params.json to `out`, with `source` naming that run."""
    data = json.loads((Path(run_folder) / "params.json").read_text())
    missing = set(FIELDS) - set(data)
    if missing:
        raise ValueError(f"{run_folder}/params.json lacks {sorted(missing)}")
    data["source"] = source
    Path(out).write_text(json.dumps(data, indent=1) + "\n")


def _cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m autssp.blocks")
    ap.add_argument("--measure", action="store_true")
    ap.add_argument("--bands", default=None)
    ap.add_argument("--write")
    ap.add_argument("--from", dest="run_folder")
    ap.add_argument("--source")
    a = ap.parse_args(argv)
    if a.write:
        if not (a.run_folder and a.source):
            ap.error("--write needs --from and --source")
        write_logic_params(a.run_folder, a.write, a.source)
        return 0
    if not a.measure:
        ap.error("give --measure or --write")
    try:
        c = Corner()
        write_spiceinit(c.dir, c.pdk_root)
        bands = None if a.bands is None else [int(b) for b in a.bands.split(",")]
        wall = time.time()
        p = measure(c, c.dir / "blocks", bands)
        band, _ = linear.mid_range_band(p, F_LOCK)
        g, f_c, margin = linear.bandwidth(p, band, F_LOCK)
        for name, value in (("band_code", band), ("kvco_ghz_per_v", g.k_vco / 1e9),
                            ("ksam_v_per_rad", g.k_sam), ("kcp_ua_per_v", g.k_cp * 1e6),
                            ("kpd_ua_per_rad", g.k_pd * 1e6), ("fc_mhz", f_c / 1e6),
                            ("pm_deg", margin), ("tau_p_ps", p.tau_p * 1e12),
                            ("i_leak_na", p.i_leak * 1e9),
                            ("blocks_cpu_s", _cpu()), ("blocks_wall_s", time.time() - wall)):
            emit(name, value)
    except (SimError, ValueError) as e:
        print(f"blocks failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

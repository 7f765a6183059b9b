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

from autssp import bench_det, linear
from autssp import measure as readers
from autssp.loop import Params
from autssp.bench_osc import F_FLOOR, LOAD_CELLS, SETTINGS as OSC_SETTINGS, level_period
from autssp.bench_pump import NB_RANGE
from autssp.sim import (ROOT, Corner, SimError, deck_head, emit, kit_cells, run, wrdata,
                        write_spiceinit)

POOL = 3
F_REF = 250e6
F_LOCK = 7.75e9
F_LOW = 4.0e9
N_LOCK = 31
V_CENTRE = 0.35

# Oscillator: cycles counted in the expected period of the band at each level
OSC_VCTRL = (0.15, 0.25, 0.35, 0.45, 0.55)
# The loop bench's lock band and its neighbours, 25 mV apart where the loop locks: at fast
# the tuning bends between the 0.1 V points, and their cubic reads 4.64 GHz/V at the lock
# where the core gives 5.8 to 6.0 (doc/notes/model-tail.md)
OSC_VCTRL_LOCK = (0.15, 0.25, 0.275, 0.30, 0.325, 0.35, 0.375, 0.40, 0.425, 0.45, 0.55)
OSC_START = 2                       # cycles before the first step
OSC_SETTLE = 0.5                    # cycles skipped after each step (within 0.05% of 1)
OSC_WINDOW = 1.55                   # cycles that hold one whole period of rises or of falls
OSC_STEPS_PER_CYCLE = 40
OSC_NEXT = 1.07                     # the next code's period over this one's, at most
OSC_FIRST_SPEED = 3.5               # a run's first code, sized on F_FLOOR, may run this much
                                    # faster (code 0 at fast); its step is sized on that
OSC_FAR = 0.05                      # beyond the output range: a band run at its ends only
# Trap at 40 steps a cycle (5 ps at most) reads the frequency within 0.15% of 1.25 ps steps
# (doc/notes/blocks-osc-step.md); the osc bench's settings follow if it stops
OSC_RUN_SETTINGS = (("trap", 5e-12, 1e-14),) + OSC_SETTINGS
# A band beyond the range needs its frequency within about 1%, and 10 ps steps read it within
# 0.2% of 5 ps at slow; they stop more often, and the next setting is the ordinary one
OSC_FAR_SETTINGS = (("trap", 10e-12, 1e-14),) + OSC_RUN_SETTINGS

# Sampler pump
PUMP_VCTRL = (0.15, 0.25, 0.35, 0.45, 0.55)
PUMP_DVSAM = (-0.35, -0.15, -0.07, -0.03, -0.01, 0.0, 0.01, 0.03, 0.07, 0.15, 0.35)
# The pump runs at the loop's own reference period, and VSAM swings as the held node does in
# the loop: it follows SMP while the sampler tracks (half a period), falls through its level
# at the sampling instant and holds it. The pump's summing nodes ride on that swing through
# its dummy-side devices. With VSAM steady before each pulse the pump gives a third more
# charge than in the closed loop (doc/notes/model-loop-gain.md).
PUMP_PERIOD = 1 / F_REF
PUMP_EDGE = 22e-12                  # SMP's full swing at 7.75 GHz (10-90% in 17-19 ps, tt)
PUMP_HOLD = 60e-12                  # first guess of the sampling instant after the edge
PUMP_HOLD_TOL = 0.5e-12             # a run whose sampling instant misses by more is repeated
PUMP_PILOT = 0.3e-9                 # the pilot runs this long after the first edge
PUMP_WINDOW = 1.5e-9                # charge read from PULSE's rise, within the hold
PUMP_LEAD = 10e-12                  # and from this much before it
# The sampler and refbuf runs clock the reference faster than 250 MHz, with the stated
# edges, source impedance and route: the held value depends on the edges alone, provided
# PULSE, the hold and the track all end within the period.

# Frequency-locked helper
FLL_VCTRL = 0.35
FLL_PERIOD = 4e-9
FLL_SPAN = 1.5e-9                   # late or early divider edge in the pump events
# The events with DZW high are wider, and the last two are 2 FLL_PERIOD apart, so that the
# wide zone is measured where it lies: 2.1-2.3 ns at slow_cold and fast_large_rc.
FLL_WIDE_SPAN = 3e-9

# Sampler: offsets of the sampling edge from the undisturbed falling crossing. The coarse
# pass places points at 7.75 GHz offsets, stretched with the period at lower frequencies
# (the edge slows with the ring), and wide ones; each fine pass places points around the
# lock level's crossing as the points so far give it. Every pass has the same number of
# edges at the same reference times (see sampler_curve).
SAM_COARSE = (-6e-12, -2e-12, 1e-12, 4e-12, 10e-12)
SAM_WIDE = (0.15, 0.3)              # fractions of the oscillator's period (the early side
                                    # is level from the first coarse point on)
SAM_STEP = 0.35e-12                 # fine spacing, stretched with the period
SAM_FINE = 3                        # fine points either side of the crossing, so that a
                                    # fine pass has as many edges as the coarse one
SAM_FIRST = 0.8e-9                  # first reference edge: the ring has settled, and
SAM_FIRST_CYCLES = 6                # has run this many cycles
SAM_PILOT = 1                       # edges of the pilot run
SAM_PASSES = 5                      # the coarse pass and up to four fine ones
SAM_LOCK_SPAN = linear.SLOPE_SPAN   # the slope fit's span around the lock offset at
SAM_LOCK_POINTS = 4                 # 7.75 GHz, stretched with the period, and the points
                                    # that the fit needs within it
SAM_PRIOR = 3                       # crossings that place the one the edge samples
# Each offset is read with a scatter of about 0.7 ps, so a line fitted within 1 ps of the
# lock crossing can take anything from zero to several times the curve's slope. Within
# 2.5 ps (eight or nine points) it lies within a fifth of the closed loop's slope at every
# corner, and the model's curve is that line there (doc/notes/model-loop-gain.md).
SAM_FIT_SPAN = 2.5e-12              # at 7.75 GHz, stretched with the period
PILOT_SETTLED = 0.01                # share of the median period
PILOT_FROM = 0.4e-9                 # the ring's crossings from here on are fitted
PILOT_CYCLES = 8                    # undisturbed crossings that the fit needs
# The pilot runs this many cycles more than the fit needs: the ring starts up to a cycle
# late from 0 V, its first cycle may be dropped as unsettled, and the sampling edge spoils
# one crossing.
PILOT_SPARE = 4

REF_RAMP = 37.5e-12                 # 30 ps 10-90 %
T_CAP = 4e-12                       # largest step in runs with the reference buffer
CHGTOL = 1e-14

# Start-up times at slow, the longest of the three corners, taken at every corner: the
# start-up bench on the schematic (`signoff sim signoff/autssp.toml startup --corner slow`,
# STARTUP_SOURCE). The logic waits twice each.
BIAS_START_SLOW = 172.0e-9
PRECHARGE_SLOW = 40.7e-9
STARTUP_SOURCE = "startup bench at slow, commit baa3bdd"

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
# The fll run starts at the tighter charge tolerance, which keeps the steps short at its
# edges without breakpoints. Under CHGTOL it stops at a new delay after each repair at
# fast (doc/notes/blocks-fll-timestep.md).
FLL_SETTINGS = PUMP_SETTINGS[1:]
REPAIRS = 4
# One repair, then gear, because at fast the fll run's trap setting stops at a new delay
# after every repair.
FLL_REPAIRS = 1
_STOP_TIME = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)


def _simulate(c, folder, name, title, includes, body, tstop, t_max, vectors,
              settings=(("trap", CHGTOL, None),), windows=(), anchors=(), uic=False,
              hint=None, repairs=REPAIRS):
    """One transient, returning (t, {vector: values}); `windows` get breakpoints.

    The kit's BSIM-CMG can return a NaN iterate when a fast edge falls inside one step, and
    ngspice then stops with "timestep too small" at any node. Breakpoints 1 ps apart around
    the edge cure it, but each breakpoint makes ngspice cut its next step to a tenth of the
    spacing, so they are placed only where a run stopped: at the same delay after every
    time in `anchors` (the reference edges, where every fast edge of these decks starts),
    and the run is repeated. After REPAIRS repairs, or with no anchors, the next setting is
    tried. `anchors` is a list of groups of times (rising edges, falling edges, ...): the
    breakpoints go at the stop's delay after every time of the group whose latest time
    precedes the stop.

    `hint` (a dict, or None) carries what one run learned to the next run of the same kind:
    that run starts from the setting and the breakpoint delays that this one ended with.
    Runs of one kind stop at the same delays after their edges, so only the first pays
    for the repairs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the oscillator's runs share a folder: rewriting .spiceinit while another run starts
    # leaves that run without the kit's model
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder, c.pdk_root)
    groups = [np.sort(np.asarray(g, float)) for g in anchors]
    hint = {} if hint is None else hint
    delays = list(hint.get("delays", []))       # (group index, delay after its times)
    errors = []
    for k, (method, chgtol, cap) in enumerate(settings):
        if k < hint.get("setting", 0):
            continue
        for repair in range(repairs + 1):
            guard = [(a + d - 10e-12, a + d + 4e-12, 1e-12) for g, d in delays
                     for a in groups[g]]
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
                latest = [(g[g <= float(m.group(1))][-1], j) for j, g in enumerate(groups)
                          if m and np.any(g <= float(m.group(1)))]
                if not latest:
                    break
                last, j = max(latest, key=lambda x: x[0])
                delays.append((j, float(m.group(1)) - last))
                continue
            t, ys = wrdata(folder / f"{tag}.dat", len(vectors))
            # runs that share a hint may run at once: keep what each of them learned
            hint.update(setting=k, delays=delays + [d for d in hint.get("delays", [])
                                                     if d not in delays])
            return t, dict(zip(vectors, ys))
    raise SimError(f"{folder}/{name}: stopped under every setting: " + " | ".join(errors))


# ---- oscillator ---------------------------------------------------------------------------

def bank_levels(band, vdd):
    """Initial levels of the bank's inverted bits (.ic items). From 0 V their minimum
    inverters take about 2 ns to charge the footer legs' gates, and the ring's frequency
    drifts by 1% meanwhile; from these levels it settles within two cycles."""
    return [f"v(xvco.bb{k})={0.0 if (band >> k) & 1 else vdd:.6g}" for k in range(6)]


def _osc_schedule(periods):
    """Step times of VCTRL and each step's window for a band whose period at each control
    level is at most `periods`."""
    t = OSC_START * periods[0]
    starts, windows = [], []
    for p in periods:
        starts.append(t)
        windows.append((t + OSC_SETTLE * p, t + (OSC_SETTLE + OSC_WINDOW) * p))
        t += (OSC_SETTLE + OSC_WINDOW) * p + 10e-12
    return starts, windows, t


def step_frequency(t, v, half, lo, hi):
    """Frequency from the osc bench's reading of one whole period within [lo, hi]; None
    without one."""
    period = level_period(t, v, half, lo, hi)
    return None if period is None else 1 / period


def _osc_band(c, folder, kit, band, periods, ends_only=False, shortest=None, hint=None,
              levels=OSC_VCTRL):
    """Frequencies (Hz) of the loaded ring at `band` on each of `levels`, for periods
    at most `periods` (a run too short for them is repeated 1.5 times as long) and, if
    given, at least `shortest`, on which the step is sized. With `ends_only` the run steps
    only through the two end levels, and the row holds the straight line between them at
    the inner levels, as the model would read a row of two. `hint` (a dict) carries the
    setting that ran the last band beyond the range to the next one."""
    if ends_only:
        f = _osc_band_levels(c, folder, kit, band, [periods[0], periods[-1]],
                             [levels[0], levels[-1]], OSC_FAR_SETTINGS, shortest, hint)
        return list(np.interp(levels, [levels[0], levels[-1]], f))
    return _osc_band_levels(c, folder, kit, band, periods, levels, shortest=shortest)


def _osc_band_levels(c, folder, kit, band, periods, levels, settings=OSC_RUN_SETTINGS,
                     shortest=None, hint=None):
    periods = np.asarray(periods, float)
    hint = {} if hint is None else hint
    errors = []
    for setting_index, (method, cap, chgtol) in enumerate(settings):
        if setting_index < hint.get("setting", 0):
            continue
        scale = 1.0
        for _ in range(3):
            starts, windows, tstop = _osc_schedule(periods * scale)
            pts = [(0.0, levels[0])]
            for v0, v1, ts in zip(levels, levels[1:], starts[1:]):
                pts += [(ts - 10e-12, v0), (ts, v1)]
            # the divider cell's outputs are loaded as the next cell's nets are: unloaded,
            # they switch within one step, and the kit's model stops at a NaN iterate
            body = (_bits("B", band, 6) + "\nVdd VDD 0 {vdd}\n"
                    + f"Vctrl VCTRL 0 {_pwl(pts)}\n"
                    + "Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco\n"
                    + "Xsam VDD 0 SMP VDD 0 VSAM sampler\n"
                    + "Xdiv VDD 0 DVI 0 VDD FOUT MODOUT div23\n"
                    + "Cw_fout FOUT 0 {1f*wireload*cscale}\n"
                    + "Cw_modout MODOUT 0 {1f*wireload*cscale}\n" + RING_LOADS
                    + ".ic v(xvco.n1)=0 " + " ".join(bank_levels(band, c.vdd)) + "\n")
            # uic: the operating point of the ring alone is singular at some codes (node
            # xvco.bb1 at code 1); from all nodes at 0 V the ring starts on its own
            t_max = min(cap, (shortest or periods.min() * scale) / OSC_STEPS_PER_CYCLE)
            name = f"osc_b{band}_n{len(levels)}_s{setting_index}_x{scale:g}"
            try:
                t, w = _simulate(c, folder, name, f"autssp blocks osc, band {band}", [kit],
                                 body, tstop, t_max, ["v(smp)"], ((method, chgtol, None),),
                                 uic=True)
            except SimError as e:
                if "stopped under every setting" not in str(e):
                    raise
                errors.append(str(e))
                break
            freqs = [step_frequency(t, w["v(smp)"], c.vdd / 2, lo, hi) for lo, hi in windows]
            if None not in freqs:
                hint["setting"] = setting_index
                return freqs
            scale *= 1.5
        else:
            raise SimError(f"osc band {band}: no whole period on a step (did the ring run?)")
    raise SimError(f"osc band {band}: stopped under every setting: " + " | ".join(errors))


def far_band(freqs, codes_on):
    """True when a band `codes_on` codes slower than one with `freqs` (ascending) lies
    wholly more than OSC_FAR beyond the output range: above it even at its slowest, or
    below it at its fastest. No ratio can lock there, and the search reads it only at
    VMID, so it is run at the two end levels."""
    slowest = freqs[0] / OSC_NEXT ** codes_on
    return bool(slowest > F_LOCK * (1 + OSC_FAR) or freqs[-1] < F_LOW / (1 + OSC_FAR))


def _osc_chunks(bands, parts):
    """`bands` (ascending) cut into at most `parts` runs of neighbouring codes, balanced on
    the period, which grows about fivefold from code 0 to 63."""
    weight = np.array([5.0 ** (b / 63) for b in bands])
    cuts = np.searchsorted(np.cumsum(weight), weight.sum() * np.arange(1, parts) / parts)
    return [list(x) for x in np.split(np.asarray(bands, int), cuts) if len(x)]


def oscillator(c, folder, bands, pool, levels=OSC_VCTRL):
    """{band: [f at each of `levels`]} for the listed bands. Each worker takes a run of
    neighbouring codes from fast to slow, and sizes every run on the code before it, whose
    periods the next code exceeds by at most OSC_NEXT. The first code of a run is sized on
    the slowest frequencies that codes 0 and 63 reach at any corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, c.pdk_root)
    kit = kit_cells(LOAD_CELLS, c.pdk_root, folder / "kitcells_osc.sp")
    floor = np.log(F_FLOOR)

    def chunk(codes):
        out, last, far = {}, None, {}
        for b in codes:
            if last is None:
                guess = np.full(len(levels),
                                1 / np.exp(floor[0] + (floor[1] - floor[0]) * b / 63))
                out[b] = _osc_band(c, folder, kit, b, guess,
                                   shortest=guess.min() / OSC_FIRST_SPEED, levels=levels)
            else:
                guess = OSC_NEXT ** (b - last) / np.asarray(out[last])
                out[b] = _osc_band(c, folder, kit, b, guess, far_band(out[last], b - last),
                                   hint=far, levels=levels)
            last = b
        return out

    # a run of a few codes stays in one worker, where each code sizes the next
    out = {}
    for part in pool.map(chunk, _osc_chunks(sorted(bands), max(1, min(POOL, len(bands) // 8)))):
        out.update(part)
    for b, f in out.items():
        if any(f2 <= f1 for f1, f2 in zip(f, f[1:])):
            raise SimError(f"osc band {b} does not tune upward with VCTRL: {f}")
    return out


def control_for(f_target, freqs, levels=OSC_VCTRL):
    """VCTRL (V) at which a band's curve on `levels` reaches f_target, or None."""
    f = np.asarray(freqs)
    if not f[0] <= f_target <= f[-1]:
        return None
    return float(np.interp(f_target, f, levels))


def pick_band(osc, f_target, levels=OSC_VCTRL):
    """The band whose control voltage for f_target lies nearest V_CENTRE, and that voltage;
    with no band reaching it, the band whose range is nearest."""
    best = None
    for b, f in osc.items():
        v = control_for(f_target, f, levels)
        if v is not None and (best is None or abs(v - V_CENTRE) < abs(best[1] - V_CENTRE)):
            best = (b, v)
    if best is None:
        b = min(osc, key=lambda k: min(abs(np.log(f_target / x)) for x in osc[k]))
        f = osc[b]
        best = (b, levels[0] if f_target < f[0] else levels[-1])
    return best


# ---- sampler pump -------------------------------------------------------------------------

def tracking_vsam(edges, levels, period, hold, vdd, f_osc=F_LOCK, edge=PUMP_EDGE):
    """PWL points of VSAM as the loop drives it: for the half period before each sample it
    follows SMP (a 50% trapezoid at f_osc, `edge` for the full swing), its last falling
    edge reaches the level at the sample, `hold` after each time in `edges`, and the level
    is held until the next track."""
    t_osc = 1 / f_osc
    pts = [(0.0, levels[0])]
    for e, v in zip(edges, levels):
        sample = e + hold
        track = sample - period / 2
        # the falling crossing of vdd/2 that passes through v at the sample
        cross = sample - (vdd / 2 - v) * edge / vdd
        swing = []
        for k in range(int((cross - track) / t_osc), 0, -1):
            fall = cross - k * t_osc
            rise = fall + t_osc / 2
            swing += [(fall - edge / 2, vdd), (fall + edge / 2, 0.0),
                      (rise - edge / 2, 0.0), (rise + edge / 2, vdd)]
        swing = [(t, y) for t, y in swing + [(cross - edge / 2, vdd)] if track < t < sample]
        pts += [(track, pts[-1][1])] + swing + [(sample, v)]
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if b <= a:
            raise SimError("VSAM's track overlaps its hold")
    return pts


def _pump_run(c, folder, vctrl, hint=None):
    """Charge (C) into VCTRL per pulse at each PUMP_DVSAM, and PULSE's width (s). The
    sampling instant comes from the run's own CKS (the sampler's switch loads it, its input
    on VSAM as SMP's would be); a run that misses it is repeated at the instant found."""
    hint = {} if hint is None else hint
    edges = [PUMP_PERIOD * (k + 0.5) for k in range(len(PUMP_DVSAM))]
    high = PUMP_PERIOD / 2
    levels = [min(max(c.vdd / 2 + dv, 0.0), c.vdd) for dv in PUMP_DVSAM]
    vectors = ["i(vct)", "v(pulse)", "v(nb)", "v(pb)", "v(vref)", "v(cks)"]

    def body(hold):
        return ("Vdd VDD 0 {vdd}\nVssen SSEN 0 {vdd}\n"
                + f"Vrefsrc REFSRC 0 {reference_pwl(edges, high)}\n" + REFERENCE
                + f"Vsam VSAM 0 {_pwl(tracking_vsam(edges, levels, PUMP_PERIOD, hold, c.vdd))}\n"
                + "Xsam VDD 0 VSAM CKS CKSB VHX sampler\n"
                + f"Vct VCTRL 0 {vctrl:.6g}\n" + PUMP
                + bench_det.bias_nodeset(c, folder))

    def instant(t, w, edges):
        samp = readers.crossings(t, w["v(cks)"], c.vdd / 2, "fall")
        return float(np.median([samp[samp > e][0] - e for e in edges]))

    # the first run of a table finds the sampling instant on the first edge alone
    if "hold" not in hint:
        t, w = _simulate(c, folder, f"pump_v{vctrl:.2f}_pilot",
                         f"autssp blocks pump pilot, VCTRL {vctrl} V", [], body(PUMP_HOLD),
                         edges[0] + PUMP_PILOT, 20e-12, vectors, PUMP_SETTINGS,
                         anchors=[edges, [e + high for e in edges]], hint=hint)
        hint["hold"] = instant(t, w, edges[:1])
    hold = hint["hold"]
    for attempt in range(2):
        t, w = _simulate(c, folder, f"pump_v{vctrl:.2f}",
                         f"autssp blocks pump, VCTRL {vctrl} V", [], body(hold),
                         edges[-1] + high, 20e-12, vectors, PUMP_SETTINGS,
                         anchors=[edges, [e + high for e in edges]], hint=hint)
        found = instant(t, w, edges)
        if abs(found - hold) <= PUMP_HOLD_TOL:
            break
        hold = found
    else:
        raise SimError(f"pump run at {vctrl} V: the sampling instant moved from "
                       f"{hint.get('hold', PUMP_HOLD) * 1e12:.1f} ps to {found * 1e12:.1f} ps")
    hint["hold"] = hold
    nb, pb, vref = (float(np.interp(edges[0] - 0.1e-9, t, w[k]))
                    for k in ("v(nb)", "v(pb)", "v(vref)"))
    if not (NB_RANGE[0] < nb < NB_RANGE[1] and NB_RANGE[0] < c.vdd - pb < NB_RANGE[1]
            and abs(vref - c.vdd / 2) < 0.02):
        raise SimError(f"pump run at {vctrl} V: the bias is not running "
                       f"(NB {nb:.3f}, PB {pb:.3f}, VREF {vref:.3f} V)")
    rises = readers.crossings(t, w["v(pulse)"], c.vdd / 2, "rise")
    falls = readers.crossings(t, w["v(pulse)"], c.vdd / 2, "fall")
    widths = pulse_widths(rises, falls)
    if widths.size != len(edges):
        raise SimError(f"pump run at {vctrl} V: {widths.size} pulses for {len(edges)} edges")
    # No baseline is taken off: before the pulse VSAM's swing couples into VCTRL, and that
    # current is not the pump's.
    q = np.array([readers.integral(t, w["i(vct)"], r - PUMP_LEAD, r + PUMP_WINDOW)
                  for r in rises])
    return q, float(np.mean(widths))


def pump_table(c, folder, levels=PUMP_VCTRL):
    """_pump_run at each control level in one worker, mid-range first: the later runs start
    from the setting and breakpoints that the first one needed. Returns [(q, width)]."""
    hint = {}
    order = sorted(range(len(levels)), key=lambda k: abs(levels[k] - V_CENTRE))
    out = {k: _pump_run(c, Path(folder) / f"pump{PUMP_VCTRL.index(levels[k])}", levels[k],
                        hint) for k in order}
    return [out[k] for k in range(len(levels))]


def pump_levels(vctrl):
    """The two PUMP_VCTRL levels either side of `vctrl` (the end pair beyond the table)."""
    k = int(np.clip(np.searchsorted(PUMP_VCTRL, vctrl), 1, len(PUMP_VCTRL) - 1))
    return PUMP_VCTRL[k - 1:k + 1]


def pulse_widths(rises, falls):
    """Width of each pulse: each rise to the first fall after it."""
    rises = np.asarray(rises, float)
    falls = np.asarray(falls, float)
    k = np.searchsorted(falls, rises, "right")
    if np.any(k >= falls.size):
        raise ValueError("a pulse that does not end")
    return falls[k] - rises


# ---- frequency-locked helper --------------------------------------------------------------

def _fll_run(c, folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    kit = kit_cells(("INVx2_ASAP7_75t_L",), c.pdk_root, Path(folder) / "kitcells_fll.sp")
    # events: the divider edge twice 15 ps late, where it meets REFD within the reset time
    # and both outputs pulse, then late and early by FLL_SPAN with DZW low, and by
    # FLL_WIDE_SPAN with DZW high. The first event resets the PFD from its operating point,
    # which can leave UP and DN both high (the b nodes hold only charge with the clocks
    # low): both clocks are high through that reset, so neither side re-arms before its
    # output is low.
    offsets = (15e-12, 15e-12, FLL_SPAN, -FLL_SPAN, FLL_WIDE_SPAN, -FLL_WIDE_SPAN)
    edges = [FLL_PERIOD * (k + 0.75) for k in range(len(offsets) - 1)]
    edges.append(edges[-1] + 2 * FLL_PERIOD)
    high = FLL_PERIOD / 2
    div_edges = [t + d for t, d in zip(edges, offsets)]
    dzw_on = edges[4] - 1.5e-9
    # FLLACT is cleared before the first event and after each event's pulse has ended
    clears = [edges[0] - 1e-9] + [t + abs(d) + 0.3e-9 for t, d in zip(edges, offsets)]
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
            + "Cw_nb NB 0 {1f*wireload*cscale}\nCw_pb PB 0 {1f*wireload*cscale}\n"
            + bench_det.bias_nodeset(c, folder))
    vectors = ["i(vct)", "v(up)", "v(dn)", "v(xdz.enu)", "v(xdz.endn)", "v(fllact)"]
    t, w = _simulate(c, folder, "fll", "autssp blocks fll", [kit], body,
                     edges[-1] + FLL_PERIOD - 0.75e-9, 20e-12, vectors, FLL_SETTINGS,
                     anchors=[edges, [e + high for e in edges], div_edges],
                     repairs=FLL_REPAIRS)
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
        start = edges[k] - (0.3e-9 if up else (FLL_WIDE_SPAN if wide else FLL_SPAN) + 0.3e-9)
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
            + "Xlpf VDD 0 VCTRL VMID HOLD HOLDB lpf\n"
            # the precharge level: vmidbuf on, following the bias's VMR (net VMID here)
            + "Xvb VDD 0 VMID HOLDB HOLD NB VPRE vmidbuf\n"
            + bench_det.bias_nodeset(c, folder))
    grid = np.round(np.arange(0.15, 0.5501, 0.05), 3)
    deck = (deck_head(c, f"autssp blocks dc, corner {c.name}") + body
            + ".control\n"
            + f"dc Vct {grid[0]} {grid[-1]} 0.05\n"
            + "wrdata dc.dat i(vct) v(vpre) v(nb) v(pb) v(vref)\n"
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
    """The sampler deck. The divider is its first cell alone, which is all that loads DVI:
    the later cells would cost a third of the run, and they change the ring's phase by a
    few picoseconds against the pilot (d_div has its own run)."""
    divider = ("Xd0 VDD 0 DVI P0 VDD F1 M0 div23\nVdiv DIV 0 0\n"
               "Cw_f1 F1 0 {1f*wireload*cscale}\nCw_m0 M0 0 {0.15f*wireload*cscale}\n")
    return (_bits("B", band, 6) + "\n" + _bits("P", N_LOCK - 16, 4) + "\n"
            + "Vdd VDD 0 {vdd}\nVssen SSEN 0 {vdd}\n"
            + f"Vrefsrc REFSRC 0 {reference_pwl(edges, high)}\n" + REFERENCE
            + "Xsam VDD 0 SMP CKS CKSB VSAM sampler\n" + PUMP
            + f"Vct VCTRL 0 {vctrl:.6f}\n"
            + "Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco\n" + RING_LOADS
            + divider + "Cw_div DIV 0 {1f*wireload*cscale}\n"
            + "Xpfd VDD 0 REFD DIV UP DN pfd\n"
            + "Cw_up UP 0 {1f*wireload*cscale}\nCw_dn DN 0 {1f*wireload*cscale}\n"
            + ".ic v(xvco.n1)=0\n")


SAM_VECTORS = ["v(smp)", "v(cks)", "v(vsam)", "v(pulse)", "v(refd)"]
CHAIN_VECTORS = ["v(dvi)", "v(xmmd.f1)", "v(xmmd.f2)", "v(xmmd.f3)", "v(div)"]
# divider run: DIV edges traced once the ring and the chain have settled
DIV_SETTLE = 0.5e-9
DIV_SETTLE_CYCLES = 4
DIV_SETTINGS = (("trap", CHGTOL, None), ("trap", 1e-16, None), ("gear", 1e-16, None))


_NODE_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def operating_point(c, folder, kit, vctrl):
    """Node voltages of the sampler deck with the ring's three buffer outputs held at 0 V.
    The ring itself has only its unstable mid-rail point, which ngspice's operating point
    meets or misses by the band, the control voltage and the corner ("timestep too small" at
    codes 31, 47 and 63 at tt, and at code 35 at fast). Every sampler pass starts from these
    values with `uic`, and the ring starts from 0 V with its kick, as in the oscillator runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, c.pdk_root)
    ring = "Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco\n"
    body = _sampler_body(c, 0, vctrl, [1e-9], 0.5e-9)
    # The divider cell and the PFD are left out: with their clocks held, their outputs and
    # latches hold only charge, and gmin stepping meets a singular matrix in them. The passes
    # start them from the states that they hold with their clocks low (DIVIDER_HELD and
    # PFD_HELD).
    divider = "Xd0 VDD 0 DVI P0 VDD F1 M0 div23\n"
    pfd = ("Xpfd VDD 0 REFD DIV UP DN pfd\n"
           "Cw_up UP 0 {1f*wireload*cscale}\nCw_dn DN 0 {1f*wireload*cscale}\n")
    if ring not in body or divider not in body or pfd not in body:
        raise SimError("sampler deck: no ring to hold or no divider cell or PFD to leave out")
    body = (body.replace(ring, "Vsmp SMP 0 0\nVdvi DVI 0 0\nVobi OBI 0 0\n")
            .replace(divider, "").replace(pfd, "").replace(".ic v(xvco.n1)=0\n", "")
            + bench_det.bias_nodeset(c, folder))
    deck = (deck_head(c, f"autssp blocks sampler, operating point, corner {c.name}",
                      [kit, ROOT / "spice/mmd.sp"])
            + body + ".options rshunt=1e10\n.control\nop\nprint all\n"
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


# The first divider cell with its clock low, as a share of vdd: A and B low (AB, BB high),
# the p-latches passing XA = 0 and XB = 1, Y precharged, the MODIN latch open (LB low,
# MODOUT low). Its stack nodes start at 0 V and settle within picoseconds.
DIVIDER_HELD = {"ab": 1, "bb": 1, "ya": 1, "yb": 1, "xa": 0, "xb": 1, "fb1": 1, "lb": 0}
# The PFD with REFD and DIV low, reset: both flops armed (AU, AD high) with BU and BD high,
# so UP, DN and RST are low. The stack nodes start at 0 V.
PFD_HELD = {"xpfd.xu": 1, "xpfd.xd": 1, "xpfd.au": 1, "xpfd.ad": 1, "xpfd.bu": 1,
            "xpfd.bd": 1, "xpfd.rst": 0, "up": 0, "dn": 0}


def _initial(nodes, band, vdd):
    """.ic lines from the operating point, the divider cell's and the PFD's held states, the
    bank's inverted bits at the band's levels and the ring's kick on n1."""
    skip = {f"b{k}" for k in range(6)}
    items = [f"v({n})={v:.6g}" for n, v in sorted(nodes.items())
             if n not in skip and not n.startswith("xvco.")]
    items += [f"v(xd0.{n})={share * vdd:.6g}" for n, share in DIVIDER_HELD.items()]
    items += [f"v({n})={share * vdd:.6g}" for n, share in PFD_HELD.items()]
    items += ["v(xvco.n1)=0"] + bank_levels(band, vdd)
    return ".ic " + "\n+ ".join(" ".join(items[k:k + 6]) for k in range(0, len(items), 6)) + "\n"


def _sampler_pass(c, folder, kit, band, vctrl, name, edges, high, windows, tstop, nodes,
                  hint=None):
    body = _sampler_body(c, band, vctrl, edges, high).replace(
        ".ic v(xvco.n1)=0\n", _initial(nodes, band, c.vdd))
    return _simulate(c, folder, name, f"autssp blocks sampler, band {band}",
                     [kit, ROOT / "spice/mmd.sp"], body, tstop, T_CAP,
                     SAM_VECTORS, EDGE_SETTINGS, windows,
                     [edges, [e + high for e in edges]], uic=True, hint=hint)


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
        rows.append((float(s[0]), dt, readers.integral(t, w["v(vsam)"], r[0], f[0]) / (f[0] - r[0])))
    return rows


def divider_run(c, folder, kit, band, vctrl, f_osc):
    """d_div: the ring at `band` and `vctrl` (near `f_osc`) with the SMP load of the
    oscillator runs and the whole divider chain at N_LOCK, loaded by the PFD, from 0 V."""
    after = max(DIV_SETTLE, DIV_SETTLE_CYCLES / f_osc)
    tstop = after + (N_LOCK + 3) / f_osc + 0.3e-9
    body = (_bits("B", band, 6) + "\n" + _bits("P", N_LOCK - 16, 4) + "\n"
            + "Vdd VDD 0 {vdd}\n" + f"Vct VCTRL 0 {vctrl:.6f}\n"
            + "Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco\n" + RING_LOADS
            + "Xsam VDD 0 SMP VDD 0 VSAM sampler\n"
            + "Xmmd VDD 0 DVI P0 P1 P2 P3 DIV mmd\nCw_div DIV 0 {1f*wireload*cscale}\n"
            + "Vrefd REFD 0 0\nXpfd VDD 0 REFD DIV UP DN pfd\n"
            + "Cw_up UP 0 {1f*wireload*cscale}\nCw_dn DN 0 {1f*wireload*cscale}\n"
            + ".ic v(xvco.n1)=0 " + " ".join(bank_levels(band, c.vdd)) + "\n")
    t, w = _simulate(c, folder, "div", f"autssp blocks divider, band {band}",
                     [kit, ROOT / "spice/mmd.sp"], body, tstop,
                     min(T_CAP, 1 / (OSC_STEPS_PER_CYCLE * f_osc)), ["v(smp)"] + CHAIN_VECTORS,
                     DIV_SETTINGS, uic=True)
    return divider_delay(t, w, c.vdd, after)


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


def sampler_curve(c, folder, kit, band, vctrl, f_osc, tau_p, level, hint=None):
    """Held VSAM against the sampling edge's offset at `band` and `vctrl`, where the ring
    runs near `f_osc`, resolved around its crossing of `level` (the lock point's VSAM):
    returns (f_osc, dt array, v array, d_sample, d_refd). The values are the
    measured ones, made monotone (falling) by pooling neighbours that the kick puts out
    of order (see monotone_falling), and within SAM_FIT_SPAN of the lock crossing the
    straight line through them (see straight_near_lock). `hint` carries the repairs of the
    runs (see _simulate) from one curve to the other."""
    period = max(1.0e-9, 2.5 * (tau_p + 100e-12))
    high = period / 2
    first = max(SAM_FIRST, SAM_FIRST_CYCLES / f_osc)
    nodes = operating_point(c, folder, kit, vctrl)
    hint = {} if hint is None else hint

    # pilot: the buffer's delay, and the ring's period and phase
    pilot = [first + k * period for k in range(SAM_PILOT)]
    tstop = max(pilot[-1] + period, PILOT_FROM + (PILOT_CYCLES + PILOT_SPARE) / f_osc)
    t, w = _sampler_pass(c, folder, kit, band, vctrl, "sam_pilot", pilot, high,
                         [(e + 10e-12, e + 80e-12, 1e-12) for e in pilot],
                         tstop, nodes, hint=hint)
    half = c.vdd / 2
    samp = readers.crossings(t, w["v(cks)"], half, "fall")
    d_sample = float(np.median([samp[samp > e][0] - e for e in pilot]))
    smp = readers.crossings(t, w["v(smp)"], half, "fall")
    # the period from the crossings that no sampling edge disturbed, the phase from the
    # last one before the first edge
    kicked = np.any(np.abs(smp[:, None] - samp[None, :]) < 40e-12, axis=1)
    ring = smp[(smp > PILOT_FROM) & ~kicked]
    # The ring's first cycle after its start from 0 V can still run short, and a short
    # period in the fit walks every edge of the passes off its target. The fit begins at
    # the first period within PILOT_SETTLED of the median.
    if ring.size >= 2:
        periods = np.diff(ring)
        settled = np.abs(periods / np.median(periods) - 1) < PILOT_SETTLED
        if settled.any():
            ring = ring[int(np.argmax(settled)):]
    before = ring[ring < first]
    if ring.size < PILOT_CYCLES or before.size < 1:
        raise SimError(f"sampler pilot, band {band}: the ring gave too few cycles")
    index = np.round((ring - ring[0]) / np.median(np.diff(ring)))
    t_osc = float(np.polyfit(index, ring, 1)[0])
    origin = float(before[-1])

    stretch = F_LOCK * t_osc
    step = SAM_STEP * stretch
    targets = [x * stretch for x in SAM_COARSE] + [x * t_osc for x in SAM_WIDE]
    shift = np.zeros(len(targets))
    dts, vs = np.zeros(0), np.zeros(0)
    d_refd = None
    for p in range(SAM_PASSES):
        if p > 0:
            at = held_crossing(dts, vs, level)
            if at is None:
                break
            # each edge is moved by the miss of the same edge in the pass before: the
            # sampler's load and kicks move the ring's phase between edges by up to a
            # picosecond or two, much the same way in every pass
            shift = shift + np.array(targets) - landed
            targets = [at + k * step for k in range(-SAM_FINE, SAM_FINE + 1)]
        edges = []
        for k, dt in enumerate(targets):
            nominal = first + k * period + d_sample
            m = np.round((nominal - origin) / t_osc)
            edges.append(origin + m * t_osc + dt + shift[k] - d_sample)
        # fine steps over the sampling instant, the crossing it is read against and the
        # crossings before it that give that crossing's time
        windows = []
        for e, dt in zip(edges, targets):
            s = e + d_sample
            reach = abs(dt) if abs(dt) <= max(SAM_COARSE) * stretch else 0.0
            windows.append((s - (dt > 0) * reach - 3e-12, s + (dt < 0) * reach + 3e-12,
                            0.5e-12))
            x = s - dt
            windows += [(x - j * t_osc - 5e-12, x - j * t_osc + 5e-12, 1e-12)
                        for j in range(1, SAM_PRIOR + 1)]
        t, w = _sampler_pass(c, folder, kit, band, vctrl, f"sam_p{p}", edges, high, windows,
                             edges[-1] + high, nodes, hint=hint)
        # every pass samples the same curve, so the points of all passes are kept
        rows = held_values(t, w, c.vdd, edges)
        landed = np.array([r[1] for r in rows])
        dts = np.concatenate([dts, landed])
        vs = np.concatenate([vs, [r[2] for r in rows]])
        if d_refd is None:
            refd = readers.crossings(t, w["v(refd)"], half, "rise")
            d_refd = float(np.median([refd[refd > e][0] - e for e in edges]))
        if curve_resolved(dts, vs, level, c.vdd, SAM_LOCK_SPAN * stretch):
            break
    else:
        raise SimError(f"sampler, band {band}: the crossing of {level:.3f} V is not "
                       f"resolved after {SAM_PASSES} passes")
    if not curve_resolved(dts, vs, level, c.vdd, SAM_LOCK_SPAN * stretch):
        raise SimError(f"sampler, band {band}: the held value never crosses {level:.3f} V")
    try:
        dt, v = straight_near_lock(dts, vs, level, SAM_FIT_SPAN * stretch)
    except ValueError as e:
        raise SimError(f"sampler, band {band}: {e}") from e
    return 1 / t_osc, dt, v, d_sample, d_refd


def monotone_falling(dt, v):
    """The held values in order of offset, made non-increasing by pooling: each run of
    points out of order is replaced by its mean (least squares, pool-adjacent-violators).
    Points at one offset are merged first. Returns (offsets, values)."""
    dt = np.asarray(dt, float)
    v = np.asarray(v, float)
    if dt.size != v.size or dt.size == 0:
        raise ValueError("held values: offsets and values do not pair up")
    order = np.argsort(dt, kind="stable")
    dt, v = dt[order], v[order]
    keys, first = np.unique(dt, return_index=True)
    sums = np.add.reduceat(v, first)
    counts = np.diff(np.append(first, dt.size)).astype(float)
    pools = []                                  # [sum, count, points]
    for total, n in zip(sums, counts):
        pools.append([total, n, 1])
        while len(pools) > 1 and pools[-2][0] / pools[-2][1] < pools[-1][0] / pools[-1][1]:
            total, n, k = pools.pop()
            pools[-1][0] += total
            pools[-1][1] += n
            pools[-1][2] += k
    values = np.concatenate([np.full(k, total / n) for total, n, k in pools])
    return keys, values


def straight_near_lock(dt, v, level, span):
    """The monotone held values (monotone_falling) with those within `span` of the lock
    crossing replaced by the least-squares line through the measured points there, held
    between the pooled values either side so that the curve still falls. Returns
    (offsets, values); raises ValueError if the line does not fall or rests on fewer than
    three points."""
    dt = np.asarray(dt, float)
    v = np.asarray(v, float)
    x, y = monotone_falling(dt, v)
    at = held_crossing(dt, v, level)
    if at is None:
        raise ValueError(f"the held value does not cross {level:.3f} V")
    near = np.abs(dt - at) <= span
    if np.unique(dt[near]).size < 3:
        raise ValueError(f"fewer than three held values within {span * 1e12:.2f} ps of "
                         f"the lock crossing")
    slope, offset = np.polyfit(dt[near], v[near], 1)
    if not slope < 0:
        raise ValueError("the held values near the lock crossing do not fall")
    inside = np.abs(x - at) <= span
    before, after = y[~inside & (x < at)], y[~inside & (x > at)]
    top = before.min() if before.size else np.inf
    bottom = after.max() if after.size else -np.inf
    y = y.copy()
    y[inside] = np.clip(offset + slope * x[inside], bottom, top)
    return x, y


def held_crossing(dt, v, level):
    """The offset where the monotone held value falls through `level` (linear between the
    points either side), or None if it does not."""
    if len(dt) == 0:
        return None
    x, y = monotone_falling(dt, v)
    below = np.nonzero(y < level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    k = int(below[0])
    j = k - 1
    return float(x[j] + (level - y[j]) * (x[k] - x[j]) / (y[k] - y[j]))


def curve_resolved(dt, v, level, vdd, span=SAM_LOCK_SPAN):
    """The held value falls by half of vdd or more and through `level`, and the measured
    points give the slope fit there: SAM_LOCK_POINTS or more within `span` of the
    crossing, with some on either side of it, on a falling straight line."""
    dt = np.asarray(dt, float)
    v = np.asarray(v, float)
    if dt.size < 2:
        return False
    _, y = monotone_falling(dt, v)
    if y[0] - y[-1] < 0.5 * vdd:
        return False
    at = held_crossing(dt, v, level)
    if at is None:
        return False
    near = np.abs(dt - at) <= span
    x = dt[near]
    if x.size < SAM_LOCK_POINTS or not (x.min() < at < x.max()):
        return False
    return bool(np.polyfit(x, v[near], 1)[0] < 0)


def lock_level(cp_vsam, cp_vctrl, cp_q, vctrl, i_leak, vdd):
    """VSAM at which one pump pulse cancels a reference period of leakage at `vctrl`
    (bilinear in the pump's table, as the model reads it); vdd/2 if the table never does."""
    column = np.array([np.interp(vctrl, cp_vctrl, row) for row in cp_q]) + i_leak / F_REF
    for k in range(len(cp_vsam) - 1):
        a, b = column[k], column[k + 1]
        if a == 0:
            return float(cp_vsam[k])
        if a * b < 0:
            return float(cp_vsam[k] + a * (cp_vsam[k + 1] - cp_vsam[k]) / (a - b))
    return vdd / 2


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




def measure(corner, folder, bands=None, thresholds=True, osc_levels=OSC_VCTRL):
    """The model's parameters at `corner`, every figure from block runs made here in
    `folder` through signoff's header and netlist, each block loaded by its next stage.
    `bands` limits the oscillator runs to those codes, and `osc_levels` sets their VCTRL
    steps. Writes folder/params.json and
    returns a Params.

    Runs (at most POOL ngspice processes at once):
      osc      a band each: VCTRL steps through osc_levels, the period of SMP on each step
      pump     a control voltage each: the buffer's PULSE enables sscp with sscpcomp and
               bias every reference period, VSAM tracking a ring-like swing and held at
               each PUMP_DVSAM in turn; charge into VCTRL per pulse
      fll      pfd and dzpump behind REFD and a divider edge in phase, late and early
      dc       leakage into VCTRL with every pump off, and VMID
      sampler  near 7.75 GHz and near 4 GHz: held VSAM against the sampling offset
      div      the ring at the lock band with the whole divider chain: d_div
      det      vwin and lockdet as drawn (autssp.bench_det.thresholds): vlo and vhi on
               VCTRL, and lockdet's threshold on the held VSAM as vsok_window below vdd/2
    t_bias and t_precharge are the start-up bench's times at slow; the field
    thresholds_source names the run. With `thresholds` False the det run is left out and
    vlo, vhi and vsok_window keep the plan's values, which the loop bench's phase step never
    reads."""
    c = corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bands = list(range(64)) if bands is None else sorted({int(b) for b in bands})
    for b in bands:
        if not 0 <= b <= 63:
            raise SimError(f"band code {b} outside 0..63")
    lpf = filter_values((ROOT / "spice/lpf.sp").read_text(), c.rscale, c.cscale)

    # a call over a few bands (the lock band and its neighbours) gets the pump at the two
    # levels around the lock, which are all that the model reads near it
    full = len(bands) == 64
    with ThreadPoolExecutor(max_workers=POOL) as pool:
        pump_vctrl = PUMP_VCTRL
        pumps = pool.submit(pump_table, c, folder) if full else None
        fll = pool.submit(_fll_run, c, folder / "fll")
        det = pool.submit(bench_det.thresholds, c, folder / "det") if thresholds else None
        osc = oscillator(c, folder / "osc", bands, pool, osc_levels)
        band_lock, v_lock = pick_band(osc, F_LOCK, osc_levels)
        dc = pool.submit(_dc_run, c, folder / "dc", v_lock)
        kit = kit_cells(LOAD_CELLS, c.pdk_root, folder / "kitcells_sam.sp")
        d_div = pool.submit(divider_run, c, folder / "div", kit, band_lock, v_lock,
                            float(np.interp(v_lock, osc_levels, osc[band_lock])))
        if pumps is None:
            pump_vctrl = pump_levels(v_lock)
            pumps = pool.submit(pump_table, c, folder, pump_vctrl)
        pump = pumps.result()
        tau_p = float(np.mean([w for _, w in pump]))

        targets = [(band_lock, v_lock)]
        # the 4 GHz curve only where a measured band reaches 4 GHz (not on a call for the
        # bands around the lock band alone)
        band_low, v_low = pick_band(osc, F_LOW, osc_levels)
        if band_low != band_lock and control_for(F_LOW, osc[band_low], osc_levels) is not None:
            targets.append((band_low, v_low))
        i_leak, vmid = dc.result()
        cp_q = np.array([q for q, _ in pump]).T          # [vsam][vctrl]
        cp_vsam = [float(np.clip(c.vdd / 2 + d, 0, c.vdd)) for d in PUMP_DVSAM]

        # each curve is resolved around the held value at which the loop locks there; both
        # stop at the same delays after the reference edges, so they share their repairs
        sam_hint = {}

        def curve(target):
            band, vctrl = target
            level = lock_level(cp_vsam, pump_vctrl, cp_q, vctrl, i_leak, c.vdd)
            f_osc = float(np.interp(vctrl, osc_levels, osc[band]))
            return sampler_curve(c, folder / f"sam_b{band}", kit, band, vctrl, f_osc, tau_p,
                                 level, sam_hint)

        curves = list(pool.map(curve, targets))
        d_div = d_div.result()
        fll = fll.result()
        if det is not None:
            vlo, vhi, vsok_low = det.result()

    # one offset axis for every curve: the points of all curves within the narrowest span,
    # so that no curve is extrapolated
    curves.sort(key=lambda r: r[0])
    lo = max(r[1][0] for r in curves)
    hi = min(r[1][-1] for r in curves)
    sam_dt = np.unique(np.concatenate([r[1] for r in curves]))
    sam_dt = sam_dt[(sam_dt >= lo) & (sam_dt <= hi)]
    sam_v = [np.interp(sam_dt, r[1], r[2]).tolist() for r in curves]
    lock_curve = next(r for r in curves if r[0] == max(x[0] for x in curves))
    fields = {
        "corner": c.name,
        "source": f"autssp.blocks.measure, corner {c.name}, commit {_commit()}, "
                  f"folder {folder.name}",
        "vdd": c.vdd, "f_ref": F_REF,
        "osc_vctrl": list(osc_levels),
        "osc_f": [list(map(float, osc[b])) if b in osc else [] for b in range(64)],
        "sam_f": [float(r[0]) for r in curves],
        "sam_dt": sam_dt.tolist(), "sam_v": sam_v,
        "cp_vsam": cp_vsam,
        "cp_vctrl": list(pump_vctrl), "cp_q": cp_q.tolist(),
        "tau_p": tau_p, "i_leak": i_leak,
        "r1": lpf["r1"], "c1": lpf["c1"], "c2": lpf["c2"], "vmid": vmid,
        "t_bias": BIAS_START_SLOW, "t_precharge": PRECHARGE_SLOW,
        **fll,
        "d_sample": lock_curve[3], "d_refd": lock_curve[4], "d_div": d_div,
        "thresholds_source": f"vlo, vhi, vsok_window: vwin and lockdet as drawn at corner "
                             f"{c.name}; t_bias, t_precharge: {STARTUP_SOURCE}",
    }
    if det is not None:
        fields.update(vlo=vlo, vhi=vhi, vsok_window=c.vdd / 2 - vsok_low)
    else:
        plan = Params.__dataclass_fields__
        fields.update(vlo=plan["vlo"].default, vhi=plan["vhi"].default,
                      vsok_window=plan["vsok_window"].default,
                      thresholds_source=f"plan: vlo, vhi and vsok_window not measured; "
                                        f"t_bias, t_precharge: {STARTUP_SOURCE}")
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

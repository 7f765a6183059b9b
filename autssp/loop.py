"""Edge-by-edge time-domain model of the autssp loop, from gains measured on its blocks."""
import heapq
import itertools
import json
import math
from dataclasses import asdict, dataclass, fields, replace

import numpy as np
from scipy.interpolate import PchipInterpolator

from autssp.linear import lock_vctrl

BANDS = 64
PHASE_STEP = 20e-12       # longest step of the oscillator's phase integration


@dataclass
class Params:
    corner: str
    source: str
    vdd: float
    f_ref: float

    osc_vctrl: list
    osc_f: list

    sam_f: list
    sam_dt: list
    sam_v: list

    cp_vsam: list
    cp_vctrl: list
    cp_q: list
    tau_p: float
    i_leak: float

    r1: float
    c1: float
    c2: float
    vmid: float
    t_bias: float
    t_precharge: float

    fll_i_up: float
    fll_i_dn: float
    dz_narrow: float
    dz_wide: float
    pfd_min: float
    fllact_delay: float

    d_sample: float
    d_refd: float
    d_div: float

    vlo: float = 0.25
    vhi: float = 0.45
    vsok_window: float = 0.25
    thresholds_source: str = "plan"

    def __post_init__(self):
        self.check()

    def check(self):
        """Raise ValueError unless every field has the right type, shape and order."""
        for f in fields(self):
            value = getattr(self, f.name)
            if f.type is str:
                if not isinstance(value, str):
                    raise ValueError(f"Params.{f.name}: not a string: {value!r}")
            elif f.type is float:
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value):
                    raise ValueError(f"Params.{f.name}: not a finite number: {value!r}")

        def axis(name, min_len=2):
            a = _array(getattr(self, name), f"Params.{name}", 1)
            if a.size < min_len or np.any(np.diff(a) <= 0):
                raise ValueError(f"Params.{name}: needs {min_len} or more ascending values")
            return a

        # A band that was not measured has an empty row (or one of NaN)
        vctrl = axis("osc_vctrl")
        if not isinstance(self.osc_f, (list, tuple)) or len(self.osc_f) != BANDS:
            raise ValueError(f"Params.osc_f: expected a list of {BANDS} bands")
        for band, row in enumerate(self.osc_f):
            name = f"Params.osc_f[{band}]"
            if isinstance(row, (list, tuple)) and len(row) == 0:
                continue
            f = _array(row, name, 1, allow_nan=True)
            if f.size != vctrl.size:
                raise ValueError(f"{name}: {f.size} values for {vctrl.size} control voltages")
            if np.all(np.isnan(f)):
                continue
            if np.any(np.isnan(f)) or np.any(f <= 0):
                raise ValueError(f"{name}: not positive frequencies throughout")

        sam_f = axis("sam_f", 1)
        sam_dt = axis("sam_dt")
        sam_v = _array(self.sam_v, "Params.sam_v", 2)
        if sam_v.shape != (sam_f.size, sam_dt.size):
            raise ValueError(f"Params.sam_v: shape {sam_v.shape}, expected "
                             f"({sam_f.size}, {sam_dt.size})")

        cp_vsam = axis("cp_vsam")
        cp_vctrl = axis("cp_vctrl")
        cp_q = _array(self.cp_q, "Params.cp_q", 2)
        if cp_q.shape != (cp_vsam.size, cp_vctrl.size):
            raise ValueError(f"Params.cp_q: shape {cp_q.shape}, expected "
                             f"({cp_vsam.size}, {cp_vctrl.size})")

        for name in ("vdd", "f_ref", "tau_p", "r1", "c1", "c2", "t_precharge"):
            if getattr(self, name) <= 0:
                raise ValueError(f"Params.{name}: must be positive")
        for name in ("t_bias", "fll_i_up", "fll_i_dn", "dz_narrow", "dz_wide", "pfd_min",
                     "fllact_delay", "d_sample", "d_refd", "d_div", "vsok_window"):
            if getattr(self, name) < 0:
                raise ValueError(f"Params.{name}: must not be negative")
        for name in ("d_sample", "d_refd"):
            if getattr(self, name) + self.tau_p >= 1 / self.f_ref:
                raise ValueError(f"Params.{name}: the event leaves the reference period")

    def to_json(self, path):
        with open(path, "w") as out:
            json.dump(asdict(self), out, indent=1, allow_nan=True)

    @classmethod
    def from_json(cls, path):
        with open(path) as src:
            try:
                data = json.load(src)
            except json.JSONDecodeError as e:
                raise ValueError(f"{path}: not JSON ({e})") from e
        if not isinstance(data, dict):
            raise ValueError(f"{path}: not a JSON object")
        names = {f.name for f in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"{path}: unknown fields {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as e:
            raise ValueError(f"{path}: {e}") from e

    # ---- measured curves ----

    def measured_bands(self):
        return [b for b, row in enumerate(self.osc_f)
                if len(row) and not np.isnan(np.asarray(row, dtype=float)[0])]

    def frequency(self, band, vctrl):
        """Oscillator frequency of `band` at `vctrl`: a monotone cubic through the measured
        points, the table's end values outside it."""
        curves = self.__dict__.setdefault("_curves", {})
        if band not in curves:
            row = np.asarray(self.osc_f[band], dtype=float)
            if row.size == 0 or np.isnan(row[0]):
                raise ValueError(f"band {band} was not measured at this corner")
            curves[band] = PchipInterpolator(np.asarray(self.osc_vctrl, dtype=float), row)
        curve = curves[band]
        v = np.clip(vctrl, self.osc_vctrl[0], self.osc_vctrl[-1])
        return curve(v) if np.ndim(v) else float(curve(v))

    def held(self, dt, f_osc):
        """Held VSAM for a sampling edge dt after the oscillator's falling crossing.

        The measured curve covers the falling crossing; the rising crossing half a cycle
        away is taken as its mirror image (a 50% duty waveform)."""
        x = dt * f_osc
        x = (x + 0.5) % 1.0 - 0.5
        if x > 0.25:
            u = (0.5 - x) / f_osc
        elif x < -0.25:
            u = (-0.5 - x) / f_osc
        else:
            u = x / f_osc
        curves = [np.interp(u, self.sam_dt, row) for row in self.sam_v]
        return float(np.interp(f_osc, self.sam_f, curves))

    def charge(self, vsam, vctrl):
        """Net charge into VCTRL of one sampler pump pulse, bilinear in (VSAM, VCTRL)."""
        q = np.asarray(self.cp_q, dtype=float)
        column = [np.interp(vctrl, self.cp_vctrl, row) for row in q]
        return float(np.interp(vsam, self.cp_vsam, column))


def _array(value, name, ndim, allow_nan=False):
    try:
        a = np.array(value, dtype=float)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{name}: not an array of numbers ({e})") from e
    if a.ndim != ndim:
        raise ValueError(f"{name}: expected {ndim} dimensions, got shape {a.shape}")
    bad = np.isinf(a) if allow_nan else ~np.isfinite(a)
    if np.any(bad):
        raise ValueError(f"{name}: holds values that are not finite")
    return a


@dataclass
class Controls:
    band: int
    n_div: int
    hold: bool
    fllen: bool
    dzw: bool
    ssen: bool


@dataclass
class Period:
    t0: float
    t_refd: float
    div_edges: list
    fllact_set: list
    vctrl: float
    vsam: float
    phase_error: float
    f_out: float
    vlo: bool
    vhi: bool
    vsok: bool


@dataclass
class _Filter:
    """R1, C1 and C2 as two states: VCTRL on C2 and VC1 on C1.

    For a constant current I into VCTRL the charge-weighted mean of the two nodes ramps at
    I/(C1+C2) and their difference settles exponentially, so the update is exact."""
    r1: float
    c1: float
    c2: float

    @property
    def c_total(self):
        return self.c1 + self.c2

    @property
    def tau(self):
        return self.r1 * self.c1 * self.c2 / self.c_total

    def at(self, vctrl, vc1, current, t):
        """(VCTRL, VC1) a time t (scalar or array) later under a constant `current`."""
        mean = (self.c1 * vc1 + self.c2 * vctrl) / self.c_total
        diff = vctrl - vc1
        diff_end = current * self.r1 * self.c1 / self.c_total
        mean = mean + current * t / self.c_total
        diff = diff_end + (diff - diff_end) * np.exp(-t / self.tau)
        return mean + self.c1 / self.c_total * diff, mean - self.c2 / self.c_total * diff


@dataclass(eq=False)
class _Pulse:
    start: float                # a PFD output's rising edge


class Loop:
    """The loop from power-up, one reference period a call.

    The oscillator's phase is counted in cycles, an integer where SMP falls through vdd/2
    (the locking slope); DVI clocks the divider on that same instant, and d_div holds the
    rest of the path to DIV. Pumps are off until t_bias."""

    osc_scale = 1.0

    def __init__(self, params: Params, seed: int = 1, phase_noise: float = 0.0,
                 vctrl: float = 0.0):
        self.params = params
        self.filter = _Filter(params.r1, params.c1, params.c2)
        self.rng = np.random.default_rng(seed)
        self.phase_noise = phase_noise
        self.t_ref = 1.0 / params.f_ref

        self.t = 0.0
        self.vctrl = vctrl
        self.vc1 = vctrl
        self.phase = float(self.rng.uniform())
        self.band = None
        self.hold = False
        self.next_div = None            # oscillator phase that clocks the next DIV edge
        self.n_div = None

        self.events = []
        self.sequence = itertools.count()
        self.sources = {}               # pump name: current into VCTRL, A
        self.up = None
        self.dn = None
        self.fllact_from = {}           # dzpump switch: time it turned on
        self.controls = None

    # ---- oscillator and filter between events ----

    def _f(self, vctrl):
        return self.params.frequency(self.band, vctrl) * self.osc_scale

    def _nodes(self, s):
        """(VCTRL, VC1) a time s after the present, under the present currents."""
        p = self.params
        if self.hold:
            decay = np.exp(-s * math.log(100.0) / p.t_precharge)
            return (p.vmid + (self.vctrl - p.vmid) * decay,
                    p.vmid + (self.vc1 - p.vmid) * decay)
        current = p.i_leak + sum(self.sources.values())
        return self.filter.at(self.vctrl, self.vc1, current, s)

    def _advance(self, t_end):
        """Integrate the phase towards t_end. Stop early, and return True, at an oscillator
        edge that clocks the divider: its DIV edge is scheduled d_div later and may fall
        before t_end."""
        span = t_end - self.t
        if span <= 0:
            return False
        steps = max(1, math.ceil(span / PHASE_STEP))
        s = np.linspace(0.0, span, steps + 1)
        f_grid = self._f(self._nodes(s)[0])
        f_mid = self._f(self._nodes((s[:-1] + s[1:]) / 2)[0])
        increments = (f_grid[:-1] + 4 * f_mid + f_grid[1:]) / 6 * np.diff(s)
        phase = self.phase + np.concatenate(([0.0], np.cumsum(increments)))

        if self.next_div is None or phase[-1] < self.next_div:
            self._move(span, float(phase[-1]))
            return False
        k = max(1, int(np.searchsorted(phase, self.next_div)))
        rise = phase[k] - phase[k - 1]
        frac = min(max((self.next_div - phase[k - 1]) / rise, 0.0), 1.0) if rise > 0 else 0.0
        self._move(s[k - 1] + frac * (s[k] - s[k - 1]), float(max(self.next_div, phase[0])))
        self._schedule(self.t + self.params.d_div, "div")
        self.next_div += self.n_div
        return True

    def _move(self, s, phase):
        self.vctrl, self.vc1 = (float(v) for v in self._nodes(s))
        self.phase = phase
        self.t += float(s)

    def _schedule(self, t, kind, data=None):
        heapq.heappush(self.events, (t, next(self.sequence), kind, data))

    # ---- pumps ----

    def _biased(self):
        return self.t >= self.params.t_bias

    def _dead_zone(self):
        p = self.params
        return p.dz_wide if self.controls.dzw else p.dz_narrow

    def _fll_switch(self, name, on, record):
        """Turn a dzpump switch on or off; its on-time, delayed, sets FLLACT."""
        p = self.params
        if on:
            self.sources[name] = p.fll_i_up if name == "up" else -p.fll_i_dn
            self.fllact_from[name] = self.t
        elif name in self.fllact_from:
            self.sources.pop(name, None)
            start = self.fllact_from.pop(name)
            record.append((start + p.fllact_delay, self.t + p.fllact_delay))

    def _pfd_edge(self, name):
        if getattr(self, name) is not None:
            return
        pulse = _Pulse(self.t)
        setattr(self, name, pulse)
        if self.controls.fllen and self._biased():
            self._schedule(self.t + self._dead_zone(), "zone", (name, pulse))
        if self.up is not None and self.dn is not None:
            self._schedule(self.t + self.params.pfd_min, "reset")

    # ---- one period ----

    def period(self, controls: Controls) -> Period:
        p = self.params
        if not 0 <= controls.band < BANDS:
            raise ValueError(f"band {controls.band} outside 0..{BANDS - 1}")
        if controls.n_div < 1:
            raise ValueError(f"divide ratio {controls.n_div} is not positive")
        fllact = []
        self.controls = controls
        self.band = controls.band
        self.hold = controls.hold
        if not controls.fllen:
            for name in ("up", "dn"):
                self._fll_switch(name, False, fllact)

        if self.next_div is None:
            self.next_div = math.floor(self.phase) + controls.n_div
        elif controls.n_div != self.n_div:
            self.next_div += controls.n_div - self.n_div
        self.n_div = controls.n_div
        self.next_div = max(self.next_div, math.ceil(self.phase))

        t0 = self.t
        t1 = t0 + self.t_ref
        phase0 = self.phase
        self._schedule(t0 + p.d_refd, "refd")
        self._schedule(t0 + p.d_sample, "sample")
        div_edges = []
        vsam = phase_error = math.nan

        while True:
            pending = bool(self.events) and self.events[0][0] < t1
            if self._advance(self.events[0][0] if pending else t1):
                continue
            if not pending:
                break
            t, _, kind, data = heapq.heappop(self.events)
            if kind == "refd":
                self._pfd_edge("up")
            elif kind == "div":
                div_edges.append(t)
                self._pfd_edge("dn")
            elif kind == "reset":
                for name in ("up", "dn"):
                    self._fll_switch(name, False, fllact)
                self.up = self.dn = None
            elif kind == "zone":
                name, pulse = data
                if getattr(self, name) is pulse and self.controls.fllen:
                    self._fll_switch(name, True, fllact)
            elif kind == "sample":
                vsam, phase_error = self._sample()
                if controls.ssen and self._biased():
                    self.sources["sam"] = p.charge(vsam, self.vctrl) / p.tau_p
                    self._schedule(t + p.tau_p, "pulse_end")
            elif kind == "pulse_end":
                self.sources.pop("sam", None)

        for name, start in list(self.fllact_from.items()):
            fllact.append((start + p.fllact_delay, t1 + p.fllact_delay))
            self.fllact_from[name] = t1

        half = p.vdd / 2
        return Period(
            t0=t0, t_refd=t0 + p.d_refd, div_edges=div_edges, fllact_set=fllact,
            vctrl=self.vctrl, vsam=vsam, phase_error=phase_error,
            f_out=(self.phase - phase0) / self.t_ref,
            vlo=self.vctrl < p.vlo, vhi=self.vctrl > p.vhi,
            vsok=vsam > half - p.vsok_window)

    def _sample(self):
        """Held VSAM and the phase error at this sampling edge.

        The phase noise moves the sampling instant (seeded, Gaussian, phase_noise rms). A
        dead ring holds the level of the phase where it stopped, read on the slowest
        measured curve, and has no phase error."""
        p = self.params
        f_osc = float(self._f(self.vctrl))
        jitter = self.rng.normal(0.0, self.phase_noise) if self.phase_noise > 0 else 0.0
        if f_osc <= 0:
            x = (self.phase + 0.5) % 1.0 - 0.5
            return p.held(x / p.sam_f[0], p.sam_f[0]), math.nan
        x = self.phase + jitter * f_osc
        x = (x + 0.5) % 1.0 - 0.5
        dt = x / f_osc
        return p.held(dt, f_osc), dt


def preset_loop(params, band, n_div, vctrl, phase_error, **options):
    """A Loop with VCTRL and VC1 at `vctrl`, the oscillator placed `phase_error` from the
    first sampling edge (positive: the edge late), the bias up from the start and the
    divider aligned so that DIV lands nearest REFD. `options` go to Loop (seed, noise)."""
    p = replace(params, t_bias=0.0)
    loop = Loop(p, vctrl=vctrl, **options)
    loop.band = band
    f_osc = float(loop._f(vctrl))
    if f_osc <= 0:
        raise ValueError(f"band {band} does not oscillate at {vctrl} V")

    # Oscillator at the preset error, divider nearest REFD
    loop.phase = (phase_error - p.d_sample) * f_osc
    edge = round(loop.phase + (p.d_refd - p.d_div) * f_osc)
    if edge < loop.phase:
        # The oscillator edge came before time zero: its DIV edge is scheduled, or, if that
        # too is past, the PFD starts with DN high
        t_div = (edge - loop.phase) / f_osc + p.d_div
        if t_div >= 0:
            loop._schedule(t_div, "div")
        else:
            loop.dn = _Pulse(t_div)
        edge += n_div
    loop.next_div = edge
    loop.n_div = n_div
    return loop


def phase_step(params, band, n_div, vctrl, phase_error, cycles):
    """Phase error at each reference edge of the closed sampler loop (SSEN and DZW high, FLL
    on), preset as preset_loop does.

    vctrl None presets the model's own lock value, where the band runs at n_div f_ref: a
    preset taken from another run starts the model with a frequency error as well."""
    if cycles < 1:
        raise ValueError("phase_step needs at least one cycle")
    if vctrl is None:
        vctrl = lock_vctrl(params, band, n_div * params.f_ref)
        if vctrl is None:
            raise ValueError(f"band {band} does not reach {n_div} x f_ref")
    loop = preset_loop(params, band, n_div, vctrl, phase_error)

    controls = Controls(band=band, n_div=n_div, hold=False, fllen=True, dzw=True, ssen=True)
    return np.array([loop.period(controls).phase_error for _ in range(cycles)])

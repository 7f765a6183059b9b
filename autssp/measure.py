"""Readers of autssp's simulated waveforms, and the mismatch sampler.

A reader raises ValueError when its input cannot give a figure (too short, no crossing, not
finite, mismatched lengths or shapes, non-numbers), so a figure is never made up. Times are
in seconds, frequencies in hertz, voltages and currents in any one unit."""
import re

import numpy as np

# ---- input checks -----------------------------------------------------------------------


def _series(x, name, min_len=2):
    """`x` as a 1-D float array of at least `min_len` finite numbers."""
    try:
        a = np.asarray(x)
    except ValueError as e:  # ragged nesting
        raise ValueError(f"{name}: not an array of numbers ({e})") from e
    if a.dtype.kind not in "iuf":
        raise ValueError(f"{name}: not an array of numbers (dtype {a.dtype})")
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name}: {a.size} values, at least {min_len} needed")
    a = a.astype(float)
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return a


def _scalar(x, name):
    """`x` as one finite real number (no bools, no text)."""
    if isinstance(x, (bool, np.bool_)):
        raise ValueError(f"{name}: a bool is not a number")
    a = np.asarray(x)
    if a.dtype.kind not in "iuf" or a.ndim != 0:
        raise ValueError(f"{name}: not a number: {x!r}")
    value = float(a)
    if not np.isfinite(value):
        raise ValueError(f"{name}: not finite")
    return value


def _one_or_more(x):
    """A single value as a 1-element array; anything else unchanged."""
    return np.reshape(x, 1) if np.ndim(x) == 0 else x


def _increasing(a, name, strict):
    d = np.diff(a)
    if np.any(d < 0) or (strict and np.any(d == 0)):
        raise ValueError(f"{name}: not in increasing order")


def _waveform(t, v):
    """Time and value arrays of one waveform: same length, time increasing."""
    t = _series(t, "t")
    v = _series(v, "v")
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    _increasing(t, "t", strict=False)  # a simulator may repeat a time point
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, v


def _span(times, t_start, t_stop):
    """The entries of `times` inside [t_start, t_stop] (None: open end)."""
    lo = -np.inf if t_start is None else _scalar(t_start, "t_start")
    hi = np.inf if t_stop is None else _scalar(t_stop, "t_stop")
    if hi <= lo:
        raise ValueError(f"window [{lo}, {hi}] is empty")
    return times[(times >= lo) & (times <= hi)]


# ---- edges, period, duty ----------------------------------------------------------------


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses `level`, by linear interpolation between samples.

    A sample at or above `level` counts as high; a crossing lies between two samples of
    opposite state, so rises and falls alternate. edge: "rise" (low to high), "fall" (high to
    low) or "both". Raises ValueError when there is no crossing of that kind."""
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    high = v >= level
    i = np.nonzero(high[1:] != high[:-1])[0]
    rising = high[i + 1]
    if edge == "rise":
        i = i[rising]
    elif edge == "fall":
        i = i[~rising]
    if i.size == 0:
        raise ValueError(f"no {edge} crossing of {level}")
    frac = (level - v[i]) / (v[i + 1] - v[i])  # the two samples differ: no division by 0
    return t[i] + frac * (t[i + 1] - t[i])


def period(t, v, level, t_start=None, t_stop=None, edge="rise"):
    """Mean interval between successive `edge` crossings of `level` inside [t_start, t_stop]
    (seconds); at least two crossings in the window."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"period is read from 'rise' or 'fall' edges, not {edge!r}")
    c = _span(crossings(t, v, level, edge), t_start, t_stop)
    if c.size < 2:
        raise ValueError(f"{c.size} {edge} crossings in the window: a period needs 2")
    return float(np.mean(np.diff(c)))


def frequency(t, v, level, t_start=None, t_stop=None, edge="rise"):
    """1 / period(...) in hertz."""
    return 1.0 / period(t, v, level, t_start, t_stop, edge)


def duty_pct(t, v, level, t_start=None, t_stop=None):
    """Duty cycle in percent: time above `level` over the period, from rise and fall
    crossings, over the whole cycles (rise to next rise) inside [t_start, t_stop].

    The cycles are weighted by their length: sum of high times over sum of periods."""
    rises = _span(crossings(t, v, level, "rise"), t_start, t_stop)
    falls = _span(crossings(t, v, level, "fall"), t_start, t_stop)
    if rises.size < 2:
        raise ValueError(f"{rises.size} rises in the window: a whole cycle needs 2")
    lo = np.searchsorted(falls, rises[:-1], "left")
    hi = np.searchsorted(falls, rises[1:], "left")
    if np.any(hi - lo != 1):
        raise ValueError("a cycle without exactly one fall")
    high = falls[lo] - rises[:-1]
    return float(100.0 * np.sum(high) / (rises[-1] - rises[0]))


# ---- reference spur ---------------------------------------------------------------------

_BH4 = (0.35875, 0.48829, 0.14128, 0.01168)  # 4-term Blackman-Harris: sidelobes -92 dB
_MIN_BINS = 8        # f_offset must lie this many bins (1/span) from the carrier
_CARRIER_BINS = 2    # the carrier is sought within +-2 bins of f_carrier
_SIDE_BINS = 1       # each sideband within +-1 bin of carrier +- f_offset
_PAD = 8             # zero padding: FFT grid of 1/8 bin or finer (scalloping < 0.01 dB)
_MAX_POINTS = 1 << 20
_FLOOR = 1e-12       # numeric floor of the ratio: -240 dBc


def spur_dbc(t, v, f_carrier, f_offset, t_start=None, t_stop=None):
    """The larger of the two sidebands at +-f_offset from the carrier, in dBc.

    Method: v is resampled uniformly (linear interpolation) over [t_start, t_stop] (default:
    the whole waveform) at fs = M * f_carrier, M >= 32 samples a carrier period and at least
    as fine as the simulator's median step (fs an integer multiple of the carrier, so the
    harmonics of a clean clock alias onto harmonics, never onto the sidebands); its mean is
    removed, a 4-term Blackman-Harris window applied, and the FFT taken with zero padding to
    a grid of 1/8 bin or finer (a bin is 1/span). The carrier is the peak within +-2 bins of
    f_carrier, each sideband the peak within +-1 bin of (found carrier +- f_offset). The
    result is 20 log10(sideband / carrier).

    Limits: the span must hold at least 8 / f_offset (the window's main lobe is +-4 bins);
    the reading is the whole sideband as an analyser shows it (phase and amplitude
    modulation together; for a small phase modulation of index b it is 20 log10(b/2));
    linear interpolation of a simulator's steps h leaves errors of up to (pi f h)^2 / 2 of
    the carrier, about -70 dB for h = 1 ps at 7.75 GHz, so readings that low are not spurs
    of the circuit. Raises ValueError when the carrier is not within +-2 bins of f_carrier
    or is weak against the waveform's RMS (less than 0.4 of a sine of that RMS), when the
    span is too short or too long (over 2^20 points), or when the waveform is sampled
    coarser than 4 points a carrier period."""
    t, v = _waveform(t, v)
    fc = _scalar(f_carrier, "f_carrier")
    fo = _scalar(f_offset, "f_offset")
    if not 0 < fo < fc:
        raise ValueError(f"need 0 < f_offset < f_carrier, got {fo} and {fc}")
    t0 = t[0] if t_start is None else _scalar(t_start, "t_start")
    t1 = t[-1] if t_stop is None else _scalar(t_stop, "t_stop")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"span [{t0}, {t1}] not inside the waveform [{t[0]}, {t[-1]}]")
    span = t1 - t0
    bin_hz = 1.0 / span
    if fo < _MIN_BINS * bin_hz or fc - fo < _MIN_BINS * bin_hz:
        raise ValueError(f"span {span:.3g} s too short: f_offset needs {_MIN_BINS} bins")
    steps = np.diff(t[(t >= t0) & (t <= t1)])
    steps = steps[steps > 0]
    if steps.size == 0:
        raise ValueError("no samples inside the span")
    h = float(np.median(steps))
    if h * fc > 0.25:
        raise ValueError(f"sampled too coarsely: median step {h:.3g} s for {fc:.4g} Hz")
    m = max(32, int(np.ceil(1.0 / (h * fc))))
    m = min(m, max(32, int(_MAX_POINTS / (span * fc))))
    fs = m * fc
    n = int(np.floor(span * fs)) + 1
    if n > _MAX_POINTS:
        raise ValueError(f"span {span:.3g} s too long for {fc:.4g} Hz ({n} points)")
    x = np.interp(t0 + np.arange(n) / fs, t, v)
    x = x - np.mean(x)
    rms = float(np.sqrt(np.mean(x * x)))
    k = np.arange(n) * (2.0 * np.pi / (n - 1))
    w = _BH4[0] - _BH4[1] * np.cos(k) + _BH4[2] * np.cos(2 * k) - _BH4[3] * np.cos(3 * k)
    size = 1 << int(np.ceil(np.log2(_PAD * n)))
    spectrum = np.abs(np.fft.rfft(w * x, size))
    df = fs / size

    def peak(f_mid, bins):
        lo = int(np.ceil((f_mid - bins * bin_hz) / df))
        hi = int(np.floor((f_mid + bins * bin_hz) / df))
        j = lo + int(np.argmax(spectrum[lo:hi + 1]))
        return j * df, spectrum[j], j in (lo, hi)

    f_found, carrier, at_edge = peak(fc, _CARRIER_BINS)
    amplitude = 2.0 * carrier / np.sum(w)
    if at_edge or amplitude == 0.0 or amplitude < 0.4 * np.sqrt(2.0) * rms:
        raise ValueError(f"no carrier at {fc:.6g} Hz (+-{_CARRIER_BINS} bins)")
    lower = peak(f_found - fo, _SIDE_BINS)[1]
    upper = peak(f_found + fo, _SIDE_BINS)[1]
    return float(20.0 * np.log10(max(max(lower, upper) / carrier, _FLOOR)))


# ---- loop figures -----------------------------------------------------------------------


def phase_errors(t_edges, t_crossings):
    """For each sampling edge, the signed time from the nearest crossing of the sampled
    input to the edge: edge minus crossing (seconds). Positive: the edge samples after the
    crossing (the edge is late). Where two crossings are equally near, the earlier counts.
    t_crossings must be in increasing order."""
    e = _series(t_edges, "t_edges", min_len=1)
    c = _series(t_crossings, "t_crossings", min_len=1)
    _increasing(c, "t_crossings", strict=True)
    i = np.searchsorted(c, e)
    before = c[np.clip(i - 1, 0, c.size - 1)]
    after = c[np.clip(i, 0, c.size - 1)]
    nearest = np.where(np.abs(e - before) <= np.abs(after - e), before, after)
    return e - nearest


def cycles_between(ref_edges, out_edges):
    """Number of output edges in each reference period [ref_k, ref_k+1) (an edge on a
    reference edge counts in the period it starts): an int array one shorter than
    ref_edges. Both lists in increasing order."""
    r = _series(ref_edges, "ref_edges", min_len=2)
    o = _series(out_edges, "out_edges", min_len=1)
    _increasing(r, "ref_edges", strict=True)
    _increasing(o, "out_edges", strict=True)
    return np.searchsorted(o, r[1:], "left") - np.searchsorted(o, r[:-1], "left")


def cycles_per_period(ref_edges, out_edges):
    """Output cycles in each reference period, counted between boundaries placed midway
    between output edges: an int array one shorter than ref_edges. The boundaries are the
    reference edges moved by the median offset of the nearest output edge less half the
    median output period, so an output edge that sits on a reference edge (as in a locked
    loop, at any fixed delay) is never split between two periods, while a cycle lost or
    gained still shows as N-1 or N+1. Both lists increasing; every reference edge must lie
    within the output edges' span."""
    r = _series(ref_edges, "ref_edges", min_len=2)
    o = _series(out_edges, "out_edges", min_len=3)
    _increasing(r, "ref_edges", strict=True)
    _increasing(o, "out_edges", strict=True)
    if r[0] < o[0] or r[-1] > o[-1]:
        raise ValueError("a reference edge lies outside the output edges' span")
    k = np.clip(np.searchsorted(o, r), 1, o.size - 1)
    nearest = np.where(np.abs(o[k - 1] - r) <= np.abs(o[k] - r), o[k - 1], o[k])
    shift = np.median(nearest - r) - np.median(np.diff(o)) / 2
    b = r + shift
    return np.searchsorted(o, b[1:], "left") - np.searchsorted(o, b[:-1], "left")


def locked_window(errors, ok, tol):
    """Reference cycles at the end of a run that each hold `ok` and an error within `tol`
    of the mean over those cycles: the length of the longest such run of final cycles
    (0 if the last cycle fails)."""
    e = _series(errors, "errors", min_len=1)
    f = np.asarray(ok)
    if f.dtype != bool or f.shape != e.shape:
        raise ValueError("ok must be booleans, one per error")
    tol = _scalar(tol, "tol")
    if tol <= 0:
        raise ValueError("tol must be positive")
    best = 0
    for n in range(1, e.size + 1):
        if not f[-n]:
            break
        tail = e[-n:]
        if np.all(np.abs(tail - tail.mean()) <= tol):
            best = n
    return best


def mismatch_pct(iup, idn):
    """Pump mismatch in percent: 100 * max over the points of |iup - idn| / ((iup + idn)/2).

    Both are magnitudes (positive currents) at the same points; a negative value is a sign
    error and raises ValueError, as does a zero mean."""
    a = _series(_one_or_more(iup), "iup", min_len=1)
    b = _series(_one_or_more(idn), "idn", min_len=1)
    if a.size != b.size:
        raise ValueError(f"iup and idn differ in length ({a.size} and {b.size})")
    if np.any(a < 0) or np.any(b < 0):
        raise ValueError("a negative current: pass magnitudes (sign convention error)")
    mean = (a + b) / 2.0
    if np.any(mean <= 0):
        raise ValueError("zero mean current: no mismatch to read")
    return float(100.0 * np.max(np.abs(a - b) / mean))


def integral(t, y, a, b):
    """Integral of the piecewise-linear y(t) over [a, b]."""
    inner = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inner], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return float(np.sum(np.diff(ts) * (ys[1:] + ys[:-1]) / 2))


def pulse_charges(t, i, rises, before, after):
    """Charge of `i` from each rise to `after` past it, less the mean of `i` over the
    `before` ahead of the rise times `after`: one value a rise, in the unit of i times s."""
    t, i = _waveform(t, i)
    rises = _series(_one_or_more(rises), "rises", min_len=1)
    out = []
    for r in rises:
        if r - before < t[0] or r + after > t[-1]:
            raise ValueError(f"the pulse at {r:.4g} s lies outside the run")
        base = integral(t, i, r - before, r) / before
        out.append(integral(t, i, r, r + after) - base * after)
    return np.array(out)


def worst(values, sense):
    """The worst of several values of one figure: sense "max" (the figure has a maximum
    limit: the largest is worst) or "min" (a minimum limit: the smallest is worst)."""
    a = _series(values, "values", min_len=1)
    if sense == "max":
        return float(np.max(a))
    if sense == "min":
        return float(np.min(a))
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")


STEP_CYCLES = 40


def step_error_pct(pe_model, pe_transistor, step):
    """Largest |pe_model - pe_transistor| over the first 40 reference cycles of two
    phase-error trajectories after the same step, in percent of |step|. Both must hold at
    least 40 cycles; a zero step raises."""
    a = _series(pe_model, "pe_model", min_len=STEP_CYCLES)
    b = _series(pe_transistor, "pe_transistor", min_len=STEP_CYCLES)
    size = abs(_scalar(step, "step"))
    if size == 0:
        raise ValueError("step: zero, no share to take")
    return float(100.0 * np.max(np.abs(a[:STEP_CYCLES] - b[:STEP_CYCLES])) / size)


TAIL_FIRST = 6           # the tail: cycles TAIL_FIRST to STEP_CYCLES - 1
TAIL_MEAN = 16           # each tail is taken from its mean over its last TAIL_MEAN cycles


def tail_error_pct(pe_model, pe_transistor):
    """Largest difference over cycles 6-39 between two phase-error trajectories after the
    same step, each taken from its own mean over cycles 24-39, in percent of the second's
    (the transistors') largest excursion from its mean there. Both must hold at least 40
    cycles; a transistor tail with no excursion raises."""
    a = _series(pe_model, "pe_model", min_len=STEP_CYCLES)[:STEP_CYCLES]
    b = _series(pe_transistor, "pe_transistor", min_len=STEP_CYCLES)[:STEP_CYCLES]
    a = a[TAIL_FIRST:] - np.mean(a[-TAIL_MEAN:])
    b = b[TAIL_FIRST:] - np.mean(b[-TAIL_MEAN:])
    excursion = np.max(np.abs(b))
    if excursion == 0:
        raise ValueError("pe_transistor: no excursion in the tail, no share to take")
    return float(100.0 * np.max(np.abs(a - b)) / excursion)


# ---- mismatch sampler -------------------------------------------------------------------

_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# A transistor line: its name starts with N (OSDI devices); ngspice takes indented lines too.
_DEVICE = re.compile(r"^\s*(N\S*)\s", re.IGNORECASE)


def _number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)\S*", text.strip(), re.IGNORECASE)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * _UNITS[m.group(2).lower()]


def _param(line, key, default=None):
    m = re.search(rf"\s{key}\s*=\s*(\S+)", line, re.IGNORECASE)
    if not m:
        if default is None:
            raise ValueError(f"device without {key}: {line.strip()}")
        return default
    return _number(m.group(1))


def vt_sigma(line, sigvt):
    """Threshold sigma of one device line: sigvt * sqrt(20 nm / L) / sqrt(fins),
    fins = nfin * nf * m (Pelgrom's law with the fin count as width)."""
    length = _param(line, "l")
    fins = _param(line, "nfin") * _param(line, "nf", 1.0) * _param(line, "m", 1.0)
    if length <= 0 or fins <= 0:
        raise ValueError(f"device with no size: {line.strip()}")
    return sigvt * np.sqrt(20e-9 / length) / np.sqrt(fins)


def with_mismatch(netlist, seed, sigvt):
    """The netlist with a delvtrand drawn for each transistor (lines whose first word starts
    with N, indented or not; `*` lines are comments) from a normal law of the device's sigma; numpy's generator seeded with `seed`, devices in
    the order they appear, so a seed always draws the same values. The comment after ` ; `
    is kept; a device that already carries a delvtrand raises ValueError."""
    if seed < 1:
        raise ValueError("mismatch seeds start at 1")
    rng = np.random.default_rng(seed)
    out = []
    for line in netlist.splitlines():
        if _DEVICE.match(line) and not line.lstrip().startswith("*"):
            body, _, comment = line.partition(";")
            if re.search(r"delvtrand", body, re.IGNORECASE):
                raise ValueError(f"device already has a delvtrand: {line.strip()}")
            dv = rng.normal(0.0, vt_sigma(body, sigvt))
            line = f"{body.rstrip()} delvtrand={dv:.6e}" + (f" ;{comment}" if comment else "")
        out.append(line)
    return "\n".join(out) + "\n"

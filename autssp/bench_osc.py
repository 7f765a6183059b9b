"""Oscillator bench: the loaded vco's frequency at every band code and control voltage, and
the duty of its output buffer's node OBI at the loop's operating point (7.75 GHz).

Prints
   fmin_ghz, fmax_ghz    lowest and highest frequency over every band within 0.20-0.50 V
   overlap_min           smallest overlap of a band with the next, a share of the narrower
   obi_band_code         band and control voltage for 7.75 GHz nearest mid-range, from the
   obi_vctrl_v           table (linear between its levels), or the table's nearest point
   obi_freq_ghz          the frequency of that run
   obi_duty_pct          OBI's duty at vdd/2 over OBI_CYCLES whole cycles
   obi_rise_ps           OBI's 10-90% rise and fall times, the means over those cycles
   obi_fall_ps
"""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from autssp import measure
from autssp.sim import ROOT, SimError, deck_head, emit, kit_cells, run, wrdata

LOAD_CELLS = ("INVx3_ASAP7_75t_L", "INVx8_ASAP7_75t_L")
V_LOW, V_HIGH = 0.20, 0.50          # the control range of every band
V_MID = 0.35                        # midpoint, run on every MID_EVERY-th code
MID_EVERY = 8

# Time step: the trapezoidal rule reads the period long by about 2.8 / n^2 at n steps a
# period (0.1% at 54), so every figure moves by less than 0.1% when the step halves.
STEPS_PER_CYCLE = 54
STEPS_MIN = 50                      # a run with fewer steps in its shortest period is repeated
STEP_CAP = 5e-12                    # trap at 9 ps stopped at band 63 (tt)
CHGTOL = 1e-14
# KLU takes the same steps as the default solver, a fifth faster
SOLVER = "klu"
# A run that the kit's model stops ("timestep too small") is repeated with these methods
# and shares of its step.
RETRIES = (("trap", 1.0), ("trap", 0.5), ("gear", 0.5))

# Settling. The ring's start moves the footer rail's mean, which kicks the inverted band bits
# off their levels through the gates of the long footer legs. The bits' minimum inverters
# restore them with a time constant of about 0.4 ns for the largest leg (bit 5), less for
# the smaller ones, and until then the period reads up to 0.7% short. The kick grows as
# VCTRL falls, so a point below the highest level settles for STEP_TIME, scaled to the
# largest leg that is on. At the slow codes the ring's own start sets the settling: its first
# cycle is short, and the second reads 0.05% short at code 63.
START_CYCLES, START_TIME = 3, 0.25e-9
STEP_TIME = 1.0e-9
WINDOW = 1.7                        # cycles that hold one whole period of rises or of falls
# Every point below the cap takes the same steps a period, so that the step's error scales
# every frequency alike and drops out of the overlaps. Its step follows the period that the
# code below it gave, grown by GROWTH, and its run is long enough for periods NEXT times as
# long.
NEXT = 1.07                         # the next code's period over this one's, at most
GROWTH = 1.028                      # and on average (about 5.6 times over the 63 steps)
BAND_SPAN = 1.3                     # a band's longest period over its shortest, at most
LONGER = 1.5                        # a run too short for its windows is repeated this long
TRIES = 3                           # runs for each method before the next one
F_FLOOR = (5e9, 1e9)                # lowest frequency of code 0 and 63 at any corner: the
                                    # probe that starts each chain of codes
# AUTSSP_OSC_WORKERS lowers the pool where the cores are shared (make crossings)
WORKERS = max(1, min(int(os.environ.get("AUTSSP_OSC_WORKERS", "4")), os.cpu_count() or 1))

# OBI at the loop's operating point: the duty moves by less than 0.05 points when the step
# halves from 1 ps (doc/notes/osc-obi-duty.md)
F_TARGET = 7.75e9
OBI_CYCLES = 8
OBI_STEP = 1e-12

# Method, step cap and charge tolerance of the model's block runs (autssp/blocks.py)
SETTINGS = (("gear", 2.5e-12, 1e-14), ("gear", 1.25e-12, 1e-16), ("trap", 1e-12, 1e-14))


def _bits(code):
    if not 0 <= code <= 63:
        raise SimError(f"band code {code} outside 0..63")
    return [(code >> k) & 1 for k in range(6)]


def step_time(code):
    """Settling of a point below the highest level, from the largest footer leg that is on."""
    on = [k for k in range(6) if not (code >> k) & 1]
    return STEP_TIME * 2.0 ** (max(on) - 5) if on else 0.0


def window(vc, period, settle=STEP_TIME):
    """Measuring window of a point at `vc` whose period is at most `period`."""
    wait = max(START_CYCLES * period, START_TIME, settle if vc < V_HIGH else 0.0)
    return wait, wait + WINDOW * period


def level_period(t, v, half, lo, hi):
    """The first whole period of `v` inside [lo, hi], between two rising or two falling
    crossings of `half`, whichever pair ends first; None without one."""
    ends = []
    for edge in ("rise", "fall"):
        try:
            x = measure.crossings(t, v, half, edge)
        except ValueError:
            continue
        x = x[(x >= lo) & (x <= hi)]
        if x.size >= 2:
            ends.append((x[1], x[1] - x[0]))
    return min(ends)[1] if ends else None


def _deck(c, kit, tag, code, vc, t_stop, t_max, method, vectors=("v(smp)",)):
    bits = " ".join(f"b{k}={b}" for k, b in enumerate(_bits(code)))
    title = f"autssp osc bench, corner {c.name}, code {code}, VCTRL {vc} V"
    return (deck_head(c, title, [kit])
            + f".param {bits} vc={vc:.6g}\n"
            + (ROOT / "benches/osc.sp").read_text()
            + f".options {SOLVER} method={method} chgtol={CHGTOL:.1e}\n"
            + ".control\nsave " + " ".join(vectors) + "\n"
            + f"tran 1p {t_stop:.5e} 0 {t_max:.4e} uic\n"
            + f"wrdata {tag}.dat " + " ".join(vectors) + "\n"
            + "echo autssp_run_complete\n.endc\n.end\n")


def _point(c, folder, kit, name, code, vc, longest, shortest, probe=False):
    """Period of one point, from the longest and shortest period expected. A probe takes
    any step. SimError once every method of RETRIES has stopped."""
    errors = []
    for k, (method, share) in enumerate(RETRIES):
        expected, fastest = longest, shortest
        for attempt in range(TRIES):
            step = min(STEP_CAP, fastest / STEPS_PER_CYCLE)
            lo, hi = window(vc, expected, step_time(code))
            tag = f"{name}_{k}{'abcdefgh'[attempt]}"
            try:
                run(folder, tag, _deck(c, kit, tag, code, vc, hi, step * share, method))
            except SimError as e:
                if "timestep too small" not in str(e).lower():
                    raise
                errors.append(str(e))
                break
            t, (v,) = wrdata(folder / f"{tag}.dat", 1)
            found = level_period(t, v, c.vdd / 2, lo, hi)
            if found is None:
                expected *= LONGER
                continue
            if probe or step <= found / STEPS_MIN:
                return found

            # too coarse a step for the period found: again on that period
            expected, fastest = 1.02 * found, found
        else:
            raise SimError(f"{folder}/{name}: no run of {TRIES} held a whole period at a fine "
                           f"enough step (band {code}, VCTRL {vc} V; did the ring run?)")
    raise SimError(f"{folder}/{name}: stopped under every setting: " + " | ".join(errors))


def _chain(c, folder, kit, name, bands):
    """{(code, vctrl): period} of neighbouring codes in rising order, each point sized on
    the code before it, the first on a short probe."""
    out, last, last_code = {}, {}, None
    for code, levels in bands:
        found = {}
        for vc in levels:
            tag = f"{name}_b{code}_v{round(vc * 1000)}"
            if last:
                levels_0 = sorted(last)
                known = float(np.interp(vc, levels_0, [last[v] for v in levels_0]))
                n = code - last_code
                longest, shortest = known * NEXT ** n, known * GROWTH ** n
                if not levels_0[0] <= vc <= levels_0[-1]:
                    longest *= BAND_SPAN
            else:
                floor = 1 / np.exp(np.interp(code, (0, 63), np.log(F_FLOOR)))
                first = _point(c, folder, kit, f"{tag}_probe", code, vc, floor, floor,
                               probe=True)
                longest, shortest = 1.05 * first, first
            found[vc] = _point(c, folder, kit, tag, code, vc, longest, shortest)
        out.update({(code, vc): p for vc, p in found.items()})
        last, last_code = found, code
    return out


def frequencies(corner, folder, points, name="osc"):
    """Frequencies (Hz) of the loaded vco at each (band_code, vctrl) in `points`, simulated
    in `folder` at `corner`, in the order given. Raises SimError if any point fails."""
    points = [(int(b), float(v)) for b, v in points]
    if not points:
        raise SimError("no points to simulate")
    for b, _ in points:
        _bits(b)
    folder = Path(folder)
    kit = kit_cells(LOAD_CELLS, corner.pdk_root, folder / "kitcells_osc.sp")
    codes = sorted({b for b, _ in points})
    bands = [(b, sorted({v for b2, v in points if b2 == b}, reverse=True)) for b in codes]
    chains = [list(x) for x in np.array_split(np.arange(len(bands)), min(WORKERS, len(bands)))]
    with ThreadPoolExecutor(max_workers=len(chains)) as pool:
        parts = list(pool.map(
            lambda idx: _chain(corner, folder, kit, name, [bands[i] for i in idx]), chains))
    periods = {}
    for part in parts:
        periods.update(part)
    return [float(1 / periods[p]) for p in points]


def fmax(corner, folder):
    """Frequency (Hz) at band code 0 (fastest), VCTRL 0.50 V."""
    return frequencies(corner, folder, [(0, V_HIGH)], name="osc_fmax")[0]


def levels_of(code):
    """The control levels of one code in the band table, rising."""
    return (V_LOW, V_MID, V_HIGH) if code % MID_EVERY == 0 else (V_LOW, V_HIGH)


def band_table(corner, folder):
    """Per code, its frequencies (Hz) in rising VCTRL: V_LOW, (V_MID on every MID_EVERY-th
    code), V_HIGH."""
    vsets = [levels_of(b) for b in range(64)]
    pts = [(b, v) for b in range(64) for v in vsets[b]]
    f = iter(frequencies(corner, folder, pts))
    return [[next(f) for _ in vs] for vs in vsets]


def overlaps(table):
    """Overlap of each band with the next (code k and k+1), as a share of the narrower
    band's range; each band's range is [min, max] of its frequencies over VCTRL."""
    out = []
    for a, b in zip(table[:-1], table[1:]):
        lo_a, hi_a = min(a), max(a)
        lo_b, hi_b = min(b), max(b)
        narrow = min(hi_a - lo_a, hi_b - lo_b)
        if not narrow > 0:
            raise SimError("a band with no tuning range")
        out.append((min(hi_a, hi_b) - max(lo_a, lo_b)) / narrow)
    return out


def operating_point(table, f_target=F_TARGET):
    """(band code, VCTRL, True) for `f_target` nearest mid-range, from the band table's
    levels (linear between them); (code, level, False) at the table's point nearest in
    frequency if no band reaches it."""
    best, near = None, None
    for code, f in enumerate(table):
        levels = levels_of(code)
        if len(f) != len(levels) or any(f2 <= f1 for f1, f2 in zip(f, f[1:])):
            raise ValueError(f"band {code}: {len(f)} frequencies, not rising over {levels}")
        for v, x in zip(levels, f):
            if near is None or abs(np.log(x / f_target)) < near[0]:
                near = (abs(np.log(x / f_target)), code, v)
        if f[0] <= f_target <= f[-1]:
            v = float(np.interp(f_target, f, levels))
            if best is None or abs(v - V_MID) < abs(best[1] - V_MID):
                best = (code, v)
    if best is not None:
        return best[0], best[1], True
    return near[1], near[2], False


def edge_times(t, v, vdd, t_start, t_stop):
    """Mean 10-90% rise and fall times (s) of the whole edges inside [t_start, t_stop]."""
    out = []
    for first, last, edge in ((0.1, 0.9, "rise"), (0.9, 0.1, "fall")):
        a = measure.crossings(t, v, first * vdd, edge)
        b = measure.crossings(t, v, last * vdd, edge)
        a = a[(a >= t_start) & (a <= t_stop)]
        b = b[(b >= t_start) & (b <= t_stop)]
        # pair each start crossing with the first end crossing after it
        k = np.searchsorted(b, a)
        keep = k < b.size
        if not np.any(keep):
            raise ValueError(f"no whole {edge} inside the window")
        spans = b[k[keep]] - a[keep]
        if np.any(spans <= 0):
            raise ValueError(f"a {edge} that does not pass {first:g} then {last:g} of vdd")
        out.append(float(np.mean(spans)))
    return tuple(out)


def obi_run(c, folder, kit, code, vc, f_expected):
    """OBI at one point: (frequency, duty %, rise, fall) over OBI_CYCLES whole cycles after
    the point's settling, at a step of OBI_STEP."""
    period = 1 / f_expected
    tag = f"obi_b{code}_v{round(vc * 1000)}"
    for attempt in range(TRIES):
        wait, _ = window(vc, period, step_time(code))
        t_stop = wait + (OBI_CYCLES + 2) * period
        run(folder, tag, _deck(c, kit, tag, code, vc, t_stop, OBI_STEP, "trap",
                               ("v(obi)", "v(smp)")))
        t, (v, _) = wrdata(folder / f"{tag}.dat", 2)
        try:
            rises = measure.crossings(t, v, c.vdd / 2, "rise")
        except ValueError:
            rises = np.array([])
        rises = rises[rises >= wait]
        if rises.size >= OBI_CYCLES + 1:
            a, b = rises[0], rises[OBI_CYCLES]
            return (measure.frequency(t, v, c.vdd / 2, a, b),
                    measure.duty_pct(t, v, c.vdd / 2, a, b), *edge_times(t, v, c.vdd, a, b))
        period *= LONGER
    raise SimError(f"{folder}/{tag}: OBI ran fewer than {OBI_CYCLES} whole cycles in "
                   f"{TRIES} runs")


def main(c):
    folder = Path(c.dir)
    table = band_table(c, folder)
    for code, f in enumerate(table):
        if any(f2 <= f1 for f1, f2 in zip(f, f[1:])):
            raise SimError(f"band {code} does not tune upward with VCTRL: {f}")
    fmin = min(min(f) for f in table)
    fmx = max(max(f) for f in table)
    emit("fmin_ghz", fmin / 1e9)
    emit("fmax_ghz", fmx / 1e9)
    emit("overlap_min", min(overlaps(table)))

    code, vc, reached = operating_point(table)
    if not reached:
        print(f"no band reaches {F_TARGET / 1e9:g} GHz: OBI read at the nearest point",
              flush=True)
    expected = float(np.interp(vc, levels_of(code), table[code]))
    kit = kit_cells(LOAD_CELLS, c.pdk_root, folder / "kitcells_osc.sp")
    f, duty, rise, fall = obi_run(c, folder, kit, code, vc, expected)
    emit("obi_band_code", code)
    emit("obi_vctrl_v", vc)
    emit("obi_freq_ghz", f / 1e9)
    emit("obi_duty_pct", duty)
    emit("obi_rise_ps", 1e12 * rise)
    emit("obi_fall_ps", 1e12 * fall)

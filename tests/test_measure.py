"""Tests of autssp.measure: each reader on a signal with a known answer (tight enough to
catch a factor of 2, a swapped edge or a flipped sign), worst-case picks in both orders, and
garbled input that must fail; and the mismatch sampler."""
import re
from pathlib import Path

import numpy as np
import pytest

from autssp import measure as ms

CASES = Path(__file__).resolve().parent / "cases"
F0 = 7.75e9      # N = 31 output
FM = 250e6       # reference: the spur offset
PS = 1e-12


def clock(t, f, duty=0.5, sharp=8.0, phase=0.0):
    """A smooth clock between 0 and 1 with the given duty, rising at (k - phase/2pi) / f:
    tanh-shaped edges of the sine's slope, high while sin(2 pi f t + phase) > cos(pi duty)."""
    s = np.sin(2 * np.pi * f * t + phase) - np.cos(np.pi * duty)
    return 0.5 + 0.5 * np.tanh(sharp * s)


def trapezoid(period, rise, high, fall, cycles, step):
    """A linear-edged clock 0..1: rise, flat top `high`, fall, flat bottom to the period."""
    tk = [0.0, rise, rise + high, rise + high + fall, period]
    vk = [0.0, 1.0, 1.0, 0.0, 0.0]
    t = np.arange(0, cycles * period, step)
    return t, np.interp(t % period, tk, vk)


# Garbled inputs shared by the waveform readers: (t, v) pairs that cannot give a figure.
T8 = np.linspace(0, 7, 8)
V8 = np.array([0, 1, 0, 1, 0, 1, 0, 1.0])
GARBLED_TV = {
    "empty": ([], []),
    "one sample": ([0.0], [1.0]),
    "nan in v": (T8, np.where(np.arange(8) == 3, np.nan, V8)),
    "inf in t": (np.where(np.arange(8) == 5, np.inf, T8), V8),
    "strings": (["0", "1", "2", "3"], ["a", "b", "c", "d"]),
    "text": ("0 1 2 3", "0 1 0 1"),
    "none": (None, None),
    "lengths differ": (T8, V8[:-1]),
    "2-D": (np.vstack([T8, T8]), np.vstack([V8, V8])),
    "ragged": ([0, [1, 2]], [0, 1]),
    "time backwards": (T8[::-1], V8),
    "no time span": (np.zeros(8), V8),
    "bools": ([False, True, True], [False, True, False]),
}


# ---- crossings --------------------------------------------------------------------------

def test_crossings_piecewise_linear_exact():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert ms.crossings(t, v, 1.0, "rise") == pytest.approx([0.5, 2.5], abs=1e-12)
    assert ms.crossings(t, v, 1.0, "fall") == pytest.approx([1.5, 3.5], abs=1e-12)
    assert ms.crossings(t, v, 1.0, "both") == pytest.approx([0.5, 1.5, 2.5, 3.5], abs=1e-12)
    # the level moves the crossing the right way: rises later, falls earlier at 1.5
    assert ms.crossings(t, v, 1.5, "rise") == pytest.approx([0.75, 2.75], abs=1e-12)
    assert ms.crossings(t, v, 1.5, "fall") == pytest.approx([1.25, 3.25], abs=1e-12)


def test_crossings_of_a_sine():
    t = np.arange(0, 10 / F0, 1 * PS)
    v = np.sin(2 * np.pi * F0 * t) + 0.35          # sampled off-grid, offset
    level = 0.35 + np.sin(0.3)                     # crosses at phase 0.3 and pi - 0.3
    rises = ms.crossings(t, v, level, "rise")
    falls = ms.crossings(t, v, level, "fall")
    k = np.arange(10)
    assert rises == pytest.approx((k + 0.3 / (2 * np.pi)) / F0, abs=0.01 * PS)
    assert falls == pytest.approx((k + (np.pi - 0.3) / (2 * np.pi)) / F0, abs=0.01 * PS)


def test_crossings_touching_the_level_pairs_up():
    # a sample exactly at the level counts as high: rise and fall stay paired
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 2, 0]
    both = ms.crossings(t, v, 1.0, "both")
    assert both == pytest.approx([1, 1, 2.5, 3.5])


@pytest.mark.parametrize("t,v", GARBLED_TV.values(), ids=GARBLED_TV.keys())
def test_crossings_garbled_input_fails(t, v):
    with pytest.raises(ValueError):
        ms.crossings(t, v, 0.5, "both")


@pytest.mark.parametrize("level", [np.nan, np.inf, "0.5", None, True, [0.5]])
def test_crossings_bad_level_fails(level):
    with pytest.raises(ValueError):
        ms.crossings(T8, V8, level)


def test_crossings_without_a_crossing_fails():
    with pytest.raises(ValueError):
        ms.crossings(T8, V8, 2.0)                  # never reaches the level
    with pytest.raises(ValueError):
        ms.crossings([0, 1, 2], [0, 0.5, 1.0], 0.7, "fall")   # only a rise
    with pytest.raises(ValueError):
        ms.crossings(T8, V8, 0.5, "up")            # not an edge kind


# ---- period, frequency, duty ------------------------------------------------------------

def test_period_and_frequency_of_a_clock():
    t = np.arange(0, 40 / F0, 0.7 * PS)
    v = clock(t, F0)
    assert ms.period(t, v, 0.5) == pytest.approx(1 / F0, rel=1e-6)
    assert ms.period(t, v, 0.5, edge="fall") == pytest.approx(1 / F0, rel=1e-6)
    assert ms.frequency(t, v, 0.5) == pytest.approx(F0, rel=1e-6)


def test_period_reads_only_its_window():
    # 4 GHz for 5 ns, then 7.75 GHz for 5 ns (phase continuous)
    t = np.arange(0, 10e-9, 0.5 * PS)
    f = np.where(t < 5e-9, 4e9, F0)
    phase = 2 * np.pi * np.cumsum(f) * 0.5 * PS
    v = np.sin(phase)
    assert ms.frequency(t, v, 0.0, t_stop=4.8e-9) == pytest.approx(4e9, rel=1e-4)
    assert ms.frequency(t, v, 0.0, t_start=5.2e-9) == pytest.approx(F0, rel=1e-4)
    assert ms.frequency(t, v, 0.0, 5.2e-9, 9.8e-9) == pytest.approx(F0, rel=1e-4)


def test_period_failures():
    t = np.arange(0, 3 / F0, 1 * PS)
    v = clock(t, F0, phase=-1.0)                    # rises near 0.16, 1.16, 2.16 periods
    with pytest.raises(ValueError):
        ms.period(t, v, 0.5, edge="both")          # half periods are not a period
    with pytest.raises(ValueError):
        ms.period(t, v, 0.5, t_stop=0.9 / F0)      # one crossing in the window
    with pytest.raises(ValueError):
        ms.period(t, v, 0.5, t_start=2e-10, t_stop=1e-10)   # empty window
    with pytest.raises(ValueError):
        ms.period(t, v, 0.5, t_start="0")


@pytest.mark.parametrize("duty", [0.30, 0.45, 0.50, 0.55, 0.70])
def test_duty_of_clocks(duty):
    t = np.arange(0, 30 / F0, 0.5 * PS)
    v = clock(t, F0, duty=duty)
    assert ms.duty_pct(t, v, 0.5) == pytest.approx(100 * duty, abs=0.02)


def test_duty_of_a_trapezoid_depends_on_the_level():
    # period 120 ps: rise 10, top 40, fall 10, bottom 60 (ps)
    t, v = trapezoid(120 * PS, 10 * PS, 40 * PS, 10 * PS, 8, 0.25 * PS)
    assert ms.duty_pct(t, v, 0.5) == pytest.approx(100 * 50 / 120, abs=1e-6)
    assert ms.duty_pct(t, v, 0.75) == pytest.approx(100 * 45 / 120, abs=1e-6)
    assert ms.duty_pct(t, 1.0 - v, 0.5) == pytest.approx(100 * 70 / 120, abs=1e-6)


def test_duty_reads_only_its_window():
    t = np.arange(0, 60 / F0, 0.5 * PS)
    v = np.where(t < 30 / F0, clock(t, F0, duty=0.45), clock(t, F0, duty=0.55))
    assert ms.duty_pct(t, v, 0.5, t_stop=29 / F0) == pytest.approx(45, abs=0.02)
    assert ms.duty_pct(t, v, 0.5, t_start=31 / F0) == pytest.approx(55, abs=0.02)


def test_duty_failures():
    t = np.arange(0, 3 / F0, 1 * PS)
    v = clock(t, F0, phase=-1.0)
    with pytest.raises(ValueError):
        ms.duty_pct(t, v, 0.5, t_stop=1.0 / F0)    # no whole cycle
    with pytest.raises(ValueError):
        ms.duty_pct(t, v, 1.5)                     # never crosses
    for tt, vv in GARBLED_TV.values():
        with pytest.raises(ValueError):
            ms.duty_pct(tt, vv, 0.5)


# ---- spur -------------------------------------------------------------------------------

def pm(t, b, f0=F0, fm=FM):
    return np.sin(2 * np.pi * f0 * t + b * np.sin(2 * np.pi * fm * t))


T_SPUR = np.arange(0, 40e-9, 1 * PS)               # 10 reference periods


def test_spur_of_a_clean_clock_is_low():
    assert ms.spur_dbc(T_SPUR, np.sin(2 * np.pi * F0 * T_SPUR), F0, FM) < -80
    assert ms.spur_dbc(T_SPUR, clock(T_SPUR, F0), F0, FM) < -80
    assert ms.spur_dbc(T_SPUR, clock(T_SPUR, F0, duty=0.45), F0, FM) < -80


def test_spur_of_a_clean_clock_on_uneven_steps_is_low():
    # steps of 0.3 to 1.5 ps, like a simulator's, fixed seed
    rng = np.random.default_rng(7)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.3, 1.5, 40000) * PS)])
    assert ms.spur_dbc(t, clock(t, F0), F0, FM) < -80


@pytest.mark.parametrize("b", [0.004, 0.02, 0.1, 0.3])
def test_spur_of_a_phase_modulation(b):
    want = 20 * np.log10(b / 2)
    assert ms.spur_dbc(T_SPUR, pm(T_SPUR, b), F0, FM) == pytest.approx(want, abs=0.5)
    # through a clock's edges (tanh of the sine) the sideband is the same
    sq = 0.5 + 0.5 * np.tanh(6 * pm(T_SPUR, b))
    assert ms.spur_dbc(T_SPUR, sq, F0, FM) == pytest.approx(want, abs=0.5)


def test_spur_at_another_carrier_and_offset():
    t = np.arange(0, 60e-9, 1 * PS)
    got = ms.spur_dbc(t, pm(t, 0.05, f0=4.0e9, fm=500e6), 4.0e9, 500e6)
    assert got == pytest.approx(20 * np.log10(0.025), abs=0.5)


@pytest.mark.parametrize("a_lo,a_hi", [(0.01, 0.003), (0.003, 0.01), (0.01, 0.0), (0.0, 0.01)])
def test_spur_picks_the_larger_sideband_either_side(a_lo, a_hi):
    w0, wm = 2 * np.pi * F0, 2 * np.pi * FM
    x = (np.sin(w0 * T_SPUR) + a_lo * np.sin((w0 - wm) * T_SPUR)
         + a_hi * np.sin((w0 + wm) * T_SPUR))
    want = 20 * np.log10(max(a_lo, a_hi))
    assert ms.spur_dbc(T_SPUR, x, F0, FM) == pytest.approx(want, abs=0.1)


def test_spur_reads_only_its_span():
    t = np.arange(0, 80e-9, 1 * PS)
    x = np.where(t < 40e-9, np.sin(2 * np.pi * F0 * t), pm(t, 0.02))
    assert ms.spur_dbc(t, x, F0, FM, t_stop=39e-9) < -80
    assert ms.spur_dbc(t, x, F0, FM, t_start=41e-9) == pytest.approx(-40, abs=0.5)


def test_spur_failures():
    x = pm(T_SPUR, 0.02)
    with pytest.raises(ValueError):
        ms.spur_dbc(T_SPUR, x, 2 * F0, FM)         # no carrier there
    with pytest.raises(ValueError):
        ms.spur_dbc(T_SPUR, x, F0 / 3, FM)         # nor a third of it
    with pytest.raises(ValueError):
        ms.spur_dbc(T_SPUR, np.zeros_like(T_SPUR), F0, FM)     # flat
    with pytest.raises(ValueError):
        ms.spur_dbc(T_SPUR, x, F0, FM, t_stop=20e-9)           # span < 8 / f_offset
    with pytest.raises(ValueError):
        ms.spur_dbc(T_SPUR, x, F0, 2 * F0)         # offset beyond the carrier
    with pytest.raises(ValueError):
        ms.spur_dbc(T_SPUR, x, F0, -FM)
    with pytest.raises(ValueError):
        ms.spur_dbc(T_SPUR, x, F0, FM, t_stop=50e-9)           # past the waveform
    coarse = np.arange(0, 40e-9, 40 * PS)          # 3 points a carrier period
    with pytest.raises(ValueError):
        ms.spur_dbc(coarse, pm(coarse, 0.02), F0, FM)
    for tt, vv in GARBLED_TV.values():
        with pytest.raises(ValueError):
            ms.spur_dbc(tt, vv, F0, FM)
    with pytest.raises(ValueError):
        ms.spur_dbc(T_SPUR, x, "7.75e9", FM)


# ---- phase errors, cycles ---------------------------------------------------------------

def test_phase_errors_sign_and_nearest():
    cross = np.arange(10) * 4e-9 + 1e-9
    edges = cross[[1, 3, 5, 8]] + np.array([3, -2, 0, 7]) * PS
    assert ms.phase_errors(edges, cross) == pytest.approx(np.array([3, -2, 0, 7]) * PS,
                                                         abs=1e-18)
    # an edge just before a crossing reads negative, against that crossing, not the last
    assert ms.phase_errors([4.99e-9], cross) == pytest.approx([-0.01e-9], abs=1e-18)
    # before the first and after the last crossing, the end crossings count
    assert ms.phase_errors([0.0, 40e-9], cross) == pytest.approx([-1e-9, 3e-9], abs=1e-18)
    # equally near (exactly, in binary): the earlier crossing
    assert ms.phase_errors([0.5], [0.25, 0.75]).tolist() == [0.25]


def test_phase_errors_from_crossings_of_a_sine():
    # the sampler: a 7.75 GHz input, edges 2 ps after its rises, 1 ps before its falls
    t = np.arange(0, 12 / F0, 0.5 * PS)
    v = np.sin(2 * np.pi * F0 * t)
    cross = ms.crossings(t, v, 0.0, "both")
    edges = np.concatenate([cross[0::2][1:5] + 2 * PS, cross[1::2][1:5] - 1 * PS])
    want = np.r_[np.full(4, 2 * PS), np.full(4, -1 * PS)]
    assert ms.phase_errors(edges, cross) == pytest.approx(want, abs=0.01 * PS)


@pytest.mark.parametrize("edges,cross", [
    ([], [1.0, 2.0]), ([1.0], []), ([np.nan], [1.0]), ([1.0], [1.0, np.nan]),
    ([1.0], [2.0, 1.0]), ([1.0], [1.0, 1.0]), (["1"], [1.0]), ([[1.0]], [1.0]),
    (None, [1.0]),
])
def test_phase_errors_garbled_fails(edges, cross):
    with pytest.raises(ValueError):
        ms.phase_errors(edges, cross)


def test_cycles_between_counts_each_period():
    ref = np.arange(5) * 4e-9
    out = np.concatenate([np.arange(31) * 4e-9 / 31,            # 31 in the first
                          4e-9 + np.arange(30) * 4e-9 / 30,     # 30 in the second
                          8e-9 + np.arange(32) * 4e-9 / 32,     # 32 in the third
                          [12.5e-9]])                           # 1 in the fourth
    assert ms.cycles_between(ref, out).tolist() == [31, 30, 32, 1]
    # an edge on a reference edge counts in the period that it starts
    assert ms.cycles_between([0, 1, 2], [0, 1, 1.5]).tolist() == [1, 2]
    assert ms.cycles_between([0, 1, 2], [2.5]).tolist() == [0, 0]


@pytest.mark.parametrize("ref,out", [
    ([1.0], [0.5]), ([0, 1], []), ([1, 0], [0.5]), ([0, 0, 1], [0.5]), ([0, 1], [0.7, 0.2]),
    ([0, np.nan], [0.5]), (["0", "1"], [0.5]), ([[0, 1]], [0.5]), ([0, 1], None),
])
def test_cycles_between_garbled_fails(ref, out):
    with pytest.raises(ValueError):
        ms.cycles_between(ref, out)


# ---- mismatch_pct, worst ----------------------------------------------------------------

def test_mismatch_pct_known_values():
    # 10.5 against 9.5 uA: 1 uA over a 10 uA mean is 10 %
    assert ms.mismatch_pct([10e-6, 10.5e-6], [10e-6, 9.5e-6]) == pytest.approx(10.0)
    assert ms.mismatch_pct([10e-6, 9.5e-6], [10e-6, 10.5e-6]) == pytest.approx(10.0)
    # the mean of each point: 1 over 9.5 beats 1 over 10.5
    assert ms.mismatch_pct([9e-6, 10e-6], [10e-6, 11e-6]) == pytest.approx(100 / 9.5)
    assert ms.mismatch_pct([10e-6, 9e-6], [11e-6, 10e-6]) == pytest.approx(100 / 9.5)
    assert ms.mismatch_pct(20e-6, 20e-6) == 0.0
    assert ms.mismatch_pct(1.0, 3.0) == pytest.approx(100.0)
    assert ms.mismatch_pct(0.0, 5e-6) == pytest.approx(200.0)   # a dead path reads 200 %


@pytest.mark.parametrize("iup,idn", [
    ([10e-6], [-10e-6]),                 # sign convention error
    ([10e-6], [-1e-6]),                  # the same with a positive mean
    ([10e-6, 10e-6], [10e-6, -0.5e-6]),  # at one point only
    ([-10e-6], [-9e-6]),                 # negative mean
    ([0.0], [0.0]),                      # zero mean
    ([1e-6, 2e-6], [1e-6]),              # lengths differ
    ([], []),
    ([np.nan], [1e-6]),
    ([np.inf], [1e-6]),
    (["1e-6"], ["1e-6"]),
    ([[1e-6, 2e-6]], [[1e-6, 2e-6]]),    # 2-D
    (None, 1e-6),
])
def test_mismatch_pct_garbled_fails(iup, idn):
    with pytest.raises(ValueError):
        ms.mismatch_pct(iup, idn)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_worst_in_every_order(values):
    assert ms.worst(values, "max") == 3.0
    assert ms.worst(values, "min") == 1.0


def test_worst_is_signed_not_absolute():
    assert ms.worst([-5.0, -1.0], "max") == -1.0
    assert ms.worst([-1.0, -5.0], "max") == -1.0
    assert ms.worst([-1.0, -5.0], "min") == -5.0
    assert ms.worst([-45.0, -38.0, -41.0], "max") == -38.0      # spur: -38 dBc is worst
    assert ms.worst([49.1, 48.7, 50.2], "min") == 48.7
    assert ms.worst([7.0], "min") == 7.0


@pytest.mark.parametrize("values,sense", [
    ([], "max"), ([1.0, np.nan], "max"), (["1", "2"], "min"), ([[1.0, 2.0]], "max"),
    (None, "max"), ([1.0, 2.0], "abs"), ([1.0, 2.0], "MAX"), ([1.0, 2.0], None),
])
def test_worst_garbled_fails(values, sense):
    with pytest.raises(ValueError):
        ms.worst(values, sense)


# ---- mismatch sampler -------------------------------------------------------------------

SIGVT = 0.012
DELVT = re.compile(r"delvtrand=(\S+)")


def draws(text):
    return np.array([float(x) for x in DELVT.findall(text)])


def test_with_mismatch_repeats_for_a_seed():
    cell = (CASES / "mismatch_cell.sp").read_text()
    a = ms.with_mismatch(cell, 3, SIGVT)
    assert a == ms.with_mismatch(cell, 3, SIGVT)
    assert a != ms.with_mismatch(cell, 4, SIGVT)
    assert draws(ms.with_mismatch(cell, 3, 2 * SIGVT)) == pytest.approx(2 * draws(a),
                                                                        rel=1e-5)


def test_with_mismatch_touches_only_devices():
    cell = (CASES / "mismatch_cell.sp").read_text()
    out = ms.with_mismatch(cell, 1, SIGVT)
    before, after = cell.splitlines(), out.splitlines()
    assert len(before) == len(after)
    changed = [b.split()[0] for b, a in zip(before, after) if a != b]
    assert changed == ["Nref", "Nout", "Nfold", "Ninv", "Npinv"]   # the commented one stays
    for b, a in zip(before, after):
        if a != b:
            body, _, comment = b.partition(";")
            assert a.startswith(body.rstrip() + " delvtrand=")
            assert a.count(";") == b.count(";") and a.endswith(comment)
    assert len(draws(out)) == 5


def test_vt_sigma_follows_pelgrom():
    s = SIGVT
    assert ms.vt_sigma("Na d g s b nmos_lvt L=20n nfin=1", s) == pytest.approx(s)
    assert ms.vt_sigma("Na d g s b nmos_lvt L=80n nfin=1", s) == pytest.approx(s / 2)
    assert ms.vt_sigma("Na d g s b nmos_lvt L=20n nfin=4", s) == pytest.approx(s / 2)
    assert ms.vt_sigma("Na d g s b nmos_lvt L=20n nfin=2 m=2", s) == pytest.approx(s / 2)
    assert ms.vt_sigma("Na d g s b nmos_lvt L=20n nfin=2 nf=2", s) == pytest.approx(s / 2)
    assert ms.vt_sigma("Na d g s b nmos_lvt L=1u nfin=40 m=2", s) == pytest.approx(
        s * np.sqrt(20e-9 / 1e-6) / np.sqrt(80))


@pytest.mark.parametrize("size,fins_lengths", [
    ("L=20n nfin=1", (20e-9, 1)),
    ("L=80n nfin=4 nf=2", (80e-9, 8)),
    ("L=1u nfin=40 m=2", (1e-6, 80)),
])
def test_with_mismatch_sigma_statistically(size, fins_lengths):
    length, fins = fins_lengths
    count = 8000                         # std read to ~0.8 % (1 sigma)
    netlist = "\n".join(f"N{k} d g s b nmos_lvt {size} ; case" for k in range(count))
    dv = draws(ms.with_mismatch(netlist, 11, SIGVT))
    want = SIGVT * np.sqrt(20e-9 / length) / np.sqrt(fins)
    assert dv.size == count
    assert np.std(dv) == pytest.approx(want, rel=0.03)
    assert abs(np.mean(dv)) < 4 * want / np.sqrt(count)


@pytest.mark.parametrize("line", [
    "Nbad d g s b nmos_lvt nfin=2 ; no L",
    "Nbad d g s b nmos_lvt L=20n ; no nfin",
    "Nbad d g s b nmos_lvt L=20n nfin=0",
    "Nbad d g s b nmos_lvt L={lsrc} nfin=2",
    "Nbad d g s b nmos_lvt L=20n nfin=2 delvtrand=1m",
    "  nbad d g s b nmos_lvt L=20n nfin=2 DELVTRAND=0",
])
def test_with_mismatch_rejects_bad_devices(line):
    with pytest.raises(ValueError):
        ms.with_mismatch(f".subckt c d g s b\n{line}\n.ends c\n", 1, SIGVT)


def test_with_mismatch_takes_a_comment_that_names_delvtrand():
    out = ms.with_mismatch("Na d g s b nmos_lvt L=20n nfin=2 ; no delvtrand yet\n", 1, SIGVT)
    assert len(draws(out)) == 1 and out.rstrip().endswith("; no delvtrand yet")


@pytest.mark.parametrize("seed", [0, -1])
def test_with_mismatch_rejects_seeds_below_one(seed):
    with pytest.raises(ValueError):
        ms.with_mismatch("Na d g s b nmos_lvt L=20n nfin=2\n", seed, SIGVT)


# ---- cycles_per_period and locked_window (loop bench) ------------------------------------


def test_cycles_per_period_counts_31_with_edges_on_the_reference():
    # Output edges every T/31, reference edges exactly on every 31st output edge, with
    # +-0.1 ps of jitter either side: a count between edges would flip 30/32, this must not.
    T = 4e-9
    out = np.arange(0, 31 * 12 + 1) * T / 31
    ref = np.arange(1, 12) * T + np.array([1e-13, -1e-13] * 5 + [1e-13])
    assert np.all(ms.cycles_per_period(ref, out) == 31)


def test_cycles_per_period_sees_a_missing_and_a_doubled_cycle():
    T = 4e-9
    out = np.arange(0, 16 * 10 + 1) * T / 16 + T / 40
    out = np.delete(out, 40)                       # one output cycle lost in period 2
    ref = np.arange(1, 9) * T
    counts = ms.cycles_per_period(ref, out)
    assert counts[1] == 15 and np.all(np.delete(counts, 1) == 16)
    out2 = np.sort(np.append(np.arange(0, 16 * 10 + 1) * T / 16 + T / 40, 2.5 * T + T / 64))
    counts2 = ms.cycles_per_period(ref, out2)
    assert counts2[1] == 17 and np.all(np.delete(counts2, 1) == 16)


@pytest.mark.parametrize("ref, out", [
    ([1e-9], [0.0, 1e-9, 2e-9]),                # one reference edge
    ([1e-9, 2e-9], [1.5e-9, 2e-9, 3e-9]),       # reference edge before the outputs
    ([2e-9, 1e-9], [0.0, 1e-9, 3e-9]),          # not increasing
    ([1e-9, np.nan], [0.0, 1e-9, 3e-9]),
    ("12", [0.0, 1e-9, 3e-9]),
])
def test_cycles_per_period_refuses_bad_input(ref, out):
    with pytest.raises(ValueError):
        ms.cycles_per_period(ref, out)


def test_locked_window_takes_the_longest_settled_tail():
    pe = np.array([20.0, 10.0, 3.0, 0.4, -0.3, 0.2, 0.1, -0.2]) * 1e-12
    ok = np.ones(pe.size, dtype=bool)
    assert ms.locked_window(pe, ok, 1e-12) == 5
    # narrower tolerances: 0.5 ps still holds the last five, 0.27 ps only the last four
    assert ms.locked_window(pe, ok, 0.5e-12) == 5
    assert ms.locked_window(pe, ok, 0.27e-12) == 4


def test_locked_window_stops_at_a_failed_cycle_and_at_the_last_one():
    pe = np.zeros(10)
    ok = np.ones(10, dtype=bool)
    ok[6] = False
    assert ms.locked_window(pe, ok, 1e-12) == 3
    ok[-1] = False
    assert ms.locked_window(pe, ok, 1e-12) == 0


def test_locked_window_in_both_orders_of_a_drift():
    ramp = np.linspace(0, 3e-12, 31)             # 0.1 ps a cycle
    ok = np.ones(ramp.size, dtype=bool)
    n_up = ms.locked_window(ramp, ok, 1.05e-12)
    n_down = ms.locked_window(ramp[::-1], ok, 1.05e-12)
    assert n_up == n_down == 21                    # 2 ps of span: +-1 ps about the mean


@pytest.mark.parametrize("pe, ok, tol", [
    ([0.0, 0.0], [1, 1], 1e-12),                  # flags not booleans
    ([0.0, 0.0], [True], 1e-12),                  # lengths differ
    ([0.0, np.nan], [True, True], 1e-12),
    ([0.0, 0.0], [True, True], 0.0),
    ([], [], 1e-12),
])
def test_locked_window_refuses_bad_input(pe, ok, tol):
    with pytest.raises(ValueError):
        ms.locked_window(pe, np.asarray(ok), tol)


def test_cycles_per_period_with_edges_half_a_period_off_the_reference():
    # Output edges half an output period after each reference edge, drifting by 0.1 ps a
    # period: nearest-edge counting flips 30/32 where the drift crosses the midpoint; this
    # count must stay 31.
    T = 4e-9
    tout = T / 31
    ref = np.arange(1, 40) * T
    drift = np.arange(ref.size) * 1e-13
    out = np.sort(np.concatenate([r + tout / 2 + d + np.arange(-15, 16) * tout
                                  for r, d in zip(ref, drift)]))
    out = np.unique(np.round(out, 16))
    assert np.all(ms.cycles_per_period(ref[1:-1], out) == 31)

"""Tests of the readers in autssp.kick on crossings and waveforms with known answers, and
garbled input that must fail."""
import json

import numpy as np
import pytest

from autssp import blocks, kick

PS = 1e-12
NS = 1e-9
VDD = 0.7
T = 100 * PS


# ---- pairing and shifts -------------------------------------------------------------------

def test_paired_differences_known():
    twin = 50 * PS + T * np.arange(20)
    offsets = np.linspace(-3, 4, 20) * PS
    times, d = kick.paired_differences(twin + offsets, twin, T)
    assert d == pytest.approx(offsets, abs=1e-18)
    assert times == pytest.approx(twin + offsets)
    # swapped rings: the sign turns
    _, back = kick.paired_differences(twin, twin + offsets, T)
    assert back == pytest.approx(-offsets, abs=1e-18)


def test_paired_differences_pairs_across_a_missing_crossing():
    twin = T * np.arange(1, 20)
    main = np.delete(twin, 7) + 1 * PS
    _, d = kick.paired_differences(main, twin, T)
    assert d == pytest.approx(np.full(18, 1 * PS), abs=1e-18)


@pytest.mark.parametrize("main, twin", [
    (T * np.arange(10)[::-1], T * np.arange(10)),              # not increasing
    (T * np.arange(10) + 30 * PS, T * np.arange(10)),          # a third of a period apart
    (np.array([1 * NS]), T * np.arange(10)),                    # too few
    (np.append(T * np.arange(9), np.nan), T * np.arange(10)),  # not finite
])
def test_paired_differences_garbled_raises(main, twin):
    with pytest.raises(ValueError):
        kick.paired_differences(main, twin, T)


def _series(n, instant_index, step, before_slope=0.0, after_slope=0.0, spike=0.0):
    """Crossings T apart and their differences from a twin: a line of `before_slope` up to
    the instant, half a period before crossing `instant_index`, and from there a line of
    `after_slope` that starts `step` away from it; `spike` on the first crossing after."""
    times = T * np.arange(n)
    instant = times[instant_index] - T / 2
    d = np.where(times < instant, before_slope * (times - instant),
                 step + after_slope * (times - instant))
    d[instant_index] += spike
    return times, d, instant


def test_edge_step_known_and_sign():
    times, d, instant = _series(30, 12, -0.3 * PS, spike=2 * PS)
    step, before, after, residual = kick.edge_step(times, d, instant)
    assert step == pytest.approx(-0.3 * PS, abs=1e-18)
    assert before == pytest.approx(0.0, abs=1e-12) and residual < 1e-18
    times, d, instant = _series(30, 12, 0.7 * PS)
    assert kick.edge_step(times, d, instant)[0] == pytest.approx(0.7 * PS, abs=1e-18)


def test_edge_step_with_slopes_takes_both_lines_at_the_instant():
    times, d, instant = _series(30, 12, 0.2 * PS, before_slope=1e-4, after_slope=-3e-4)
    step, before, after, _ = kick.edge_step(times, d, instant)
    assert step == pytest.approx(0.2 * PS, abs=1e-18)
    assert before == pytest.approx(1e-4) and after == pytest.approx(-3e-4)


def test_edge_step_reads_the_stated_crossings():
    times, d, instant = _series(30, 12, 1 * PS)
    d[12 + kick.AFTER[1]:] = 5 * PS          # beyond the last crossing read
    d[:12 - kick.BEFORE] = -5 * PS           # before the first one read
    assert kick.edge_step(times, d, instant)[0] == pytest.approx(1 * PS, abs=1e-18)


def test_edge_step_guard_moves_a_crossing_just_ahead_of_the_edge():
    times, d, instant = _series(30, 12, 1 * PS)
    d[11] = 3 * PS                            # 1 ps ahead of the edge: disturbed
    assert kick.edge_step(times, d, times[11] + 1 * PS)[0] == pytest.approx(1 * PS,
                                                                            abs=1e-18)


def test_edge_step_too_few_crossings_raises():
    times, d, _ = _series(30, 12, 1 * PS)
    with pytest.raises(ValueError):
        kick.edge_step(times, d, times[2] + 50 * PS)
    with pytest.raises(ValueError):
        kick.edge_step(times, d, times[-3] + 50 * PS)
    with pytest.raises(ValueError):
        kick.edge_step(times, d[:-1], times[12])


def test_line_residual_and_window():
    times, d, instant = _series(30, 12, 1 * PS)
    d[14] += 0.2 * PS                         # the second of the five crossings 2..6
    slope, at, residual = kick.line(times, d, instant, 2, 6)
    # a free line takes 1/5 of it in its mean and 1/10 in its slope
    assert residual == pytest.approx(0.14 * PS, abs=1e-17)
    with pytest.raises(ValueError):
        kick.line(times, d, instant, -2, 3)


def test_extrapolated_shift_keeps_the_ring_period():
    times = 7 * PS + 130 * PS * np.arange(30)
    late = times.copy()
    late[13:] -= 0.25 * PS                    # the ring runs early from the second crossing
    instant = times[12] - 40 * PS
    assert kick.extrapolated_shift(late, instant) == pytest.approx(-0.25 * PS, abs=1e-17)
    assert kick.extrapolated_shift(times, instant) == pytest.approx(0.0, abs=1e-17)


def test_extrapolated_shift_garbled_raises():
    times = 130 * PS * np.arange(30)
    with pytest.raises(ValueError):
        kick.extrapolated_shift(times[::-1], times[12])
    with pytest.raises(ValueError):
        kick.extrapolated_shift(times, times[1])


def test_frequency_offset_known_and_sign():
    # 0.5 ps early every 4 ns at 7.75 GHz: 0.97 MHz fast
    assert kick.frequency_offset(-0.5 * PS, 7.75e9) == pytest.approx(0.96875e6)
    assert kick.frequency_offset(0.5 * PS, 7.75e9) == pytest.approx(-0.96875e6)
    assert kick.frequency_offset(-0.5 * PS, 4e9, 125e6) == pytest.approx(0.25e6)


# ---- readings from waveforms ----------------------------------------------------------------

def _wave(t, falls):
    """A waveform that falls through vdd/2 at each time in `falls` (and rises between)."""
    phase = np.interp(t, falls, np.pi / 2 + 2 * np.pi * np.arange(len(falls)))
    return VDD / 2 * (1 + np.cos(phase))


HOLD = 7.3 * T


def _ring_run(offsets, kicks, track_kicks, hold_slope=0.0, track_slope=0.0):
    """A ring of period T seen at n1 and at OBI (30 ps later), with a twin that no sample
    touches; SMP 20 ps after n1, its sampled crossing pulled 1.5 ps towards the edge. The
    sampling edges fall `offsets` after SMP's crossings, 14 cycles apart, and the track
    starts HOLD after each. Against the twin the ring steps by `kicks` at each edge and by
    `track_kicks` at each track start, and drifts at `hold_slope` while it holds and at
    `track_slope` while it tracks."""
    base = 35 * PS + T * np.arange(60)
    instants = []

    def shift(x):
        o = track_slope * x
        for s, step, back in zip(instants, kicks, track_kicks):
            r = s + HOLD
            o = o + np.where(x > s, step + (hold_slope - track_slope) * (np.minimum(x, r) - s),
                             0.0)
            o = o + np.where(x > r, back, 0.0)
        return o

    for k, dt in enumerate(offsets):
        n1 = base + shift(base)
        instants.append(n1[10 + 14 * k] + 20 * PS + dt)
    ring, obi = base + shift(base), base + 30 * PS + shift(base + 30 * PS)
    smp = ring + 20 * PS
    for s in instants:
        j = int(np.argmin(np.abs(smp - s)))
        smp[j] += 1.5 * PS * np.sign(s - smp[j])
    t = np.arange(0, 6 * NS, 0.1 * PS)
    cks = np.full_like(t, VDD)
    for s in instants:
        cks = np.minimum(cks, VDD * np.clip(np.maximum(s - t, t - s - HOLD) / PS + 0.5, 0, 1))
    w = {"v(smp)": _wave(t, smp), "v(cks)": cks,
         "v(xvco.n1)": _wave(t, ring), "v(xvcou.n1)": _wave(t, base),
         "v(obi)": _wave(t, obi), "v(obiu)": _wave(t, base + 30 * PS)}
    edges = [s - 60 * PS for s in instants]
    return t, w, edges


def test_readings_known():
    offsets = [-19 * PS, 0.5 * PS, 25 * PS]
    kicks = [-0.4 * PS, 0.2 * PS, 0.0]
    track = [0.1 * PS, -0.3 * PS, 0.0]
    t, w, edges = _ring_run(offsets, kicks, track, hold_slope=-2e-4, track_slope=5e-5)
    rows = kick.readings(t, w, VDD, edges, T)
    tol = 0.01 * PS
    assert [r["dt"] for r in rows] == pytest.approx(offsets, abs=0.02 * PS)
    assert [r["kick"] for r in rows] == pytest.approx(kicks, abs=tol)
    assert [r["obi_kick"] for r in rows] == pytest.approx(kicks, abs=tol)
    assert [r["track_kick"] for r in rows[:2]] == pytest.approx(track[:2], abs=tol)
    assert np.isnan(rows[2]["track_kick"])
    assert [r["hold_slope"] for r in rows] == pytest.approx([-2e-4] * 3, abs=2e-6)
    assert [r["track_slope"] for r in rows] == pytest.approx([5e-5] * 3, abs=2e-6)
    assert [r["track_start"] - r["instant"] for r in rows] == pytest.approx([HOLD] * 3,
                                                                           abs=0.05 * PS)


def test_readings_lone_ring_without_drift():
    t, w, edges = _ring_run([-10 * PS, 5 * PS], [-0.4 * PS, 0.2 * PS], [0.1 * PS, 0.0])
    rows = kick.readings(t, w, VDD, edges, T)
    assert [r["lone_kick"] for r in rows] == pytest.approx([-0.4 * PS, 0.2 * PS],
                                                           abs=0.01 * PS)
    assert rows[0]["lone_period"] == pytest.approx(-0.3 * PS, abs=0.01 * PS)


def test_readings_twin_swapped_turns_the_sign():
    t, w, edges = _ring_run([0.0, 5 * PS], [0.3 * PS, 0.3 * PS], [0.0, 0.0])
    w["v(xvco.n1)"], w["v(xvcou.n1)"] = w["v(xvcou.n1)"], w["v(xvco.n1)"]
    rows = kick.readings(t, w, VDD, edges, T)
    assert [r["kick"] for r in rows] == pytest.approx([-0.3 * PS, -0.3 * PS], abs=0.01 * PS)


def test_readings_at_given_instants():
    t, w, edges = _ring_run([-19 * PS, 0.5 * PS], [-0.4 * PS, 0.2 * PS], [0.1 * PS, 0.0])
    instants = list(kick.readers.crossings(t, w["v(cks)"], VDD / 2, "fall")[:2])
    del w["v(cks)"]
    rows = kick.readings(t, w, VDD, edges, T, instants, HOLD)
    assert [r["kick"] for r in rows] == pytest.approx([-0.4 * PS, 0.2 * PS], abs=0.01 * PS)
    assert rows[0]["track_kick"] == pytest.approx(0.1 * PS, abs=0.01 * PS)
    with pytest.raises(ValueError):
        kick.readings(t, w, VDD, edges, T, instants)


def test_readings_edge_without_sample_raises():
    t, w, edges = _ring_run([0.0, 5 * PS], [0.3 * PS, 0.3 * PS], [0.0, 0.0])
    with pytest.raises(ValueError):
        kick.readings(t, w, VDD, edges + [edges[-1] + 0.5 * NS], T)


def test_readings_short_hold_raises():
    t, w, edges = _ring_run([0.0, 5 * PS], [0.3 * PS, 0.3 * PS], [0.0, 0.0])
    instants = list(kick.readers.crossings(t, w["v(cks)"], VDD / 2, "fall")[:2])
    with pytest.raises(ValueError):
        kick.readings(t, w, VDD, edges, T, instants, 4 * T)


def test_readings_lost_twin_raises():
    t, w, edges = _ring_run([0.0, 5 * PS], [0.3 * PS, 0.3 * PS], [0.0, 0.0])
    w["v(xvcou.n1)"] = np.full_like(t, VDD)
    with pytest.raises(ValueError):
        kick.readings(t, w, VDD, edges, T)


def test_curve_rows_loop_period():
    row = {"instant": 0.0, "track_start": 1 * NS, "dt": 2 * PS, "kick": -0.01 * PS,
           "track_kick": 0.004 * PS, "hold_slope": -1e-4, "track_slope": 2e-5,
           "residual": 0.0, "obi_kick": -0.01 * PS, "lone_kick": 0.0,
           "lone_period": float("nan")}
    other = dict(row, dt=-2 * PS, hold_slope=-3e-4, track_slope=4e-5, track_kick=float("nan"))
    rows = kick.curve_rows([row, other, dict(row, dt=5 * PS)], 7.75e9)
    assert [r["dt_ps"] for r in rows] == pytest.approx([-2, 2, 5])
    # 2 ns at the median -1e-4 and 2 ns at the median 2e-5, with both steps
    shift = -0.01 + 0.004 + (-1e-4 * 2e-9 + 2e-5 * 2e-9) / PS
    assert rows[1]["loop_shift_ps"] == pytest.approx(shift)
    assert rows[1]["loop_mhz"] == pytest.approx(-shift * PS * 250e6 * 7.75e9 / 1e6)
    assert rows[1]["hold_mhz"] == pytest.approx(1e-4 * 7.75e9 / 1e6)
    assert rows[0]["loop_shift_ps"] is None and rows[0]["track_kick_ps"] is None
    assert rows[1]["kick_mhz"] == pytest.approx(0.01 * PS * 250e6 * 7.75e9 / 1e6)


# ---- curve --------------------------------------------------------------------------------

def test_curve_at_known_and_unsorted():
    x = [5 * PS, -5 * PS, 0.0]
    y = [3.0, 1.0, 0.0]
    assert kick.curve_at(x, y, 2.5 * PS) == pytest.approx(1.5)
    assert kick.curve_at(x, y, -2.5 * PS) == pytest.approx(0.5)


@pytest.mark.parametrize("x, y, at", [
    ([0.0, 1 * PS], [0.0, 1.0], 2 * PS),                 # outside
    ([0.0, 0.0, 1 * PS], [0.0, 1.0, 2.0], 0.5 * PS),     # one offset twice
    ([0.0, 1 * PS], [0.0, np.nan], 0.5 * PS),            # not finite
    ([0.0], [0.0], 0.0),                                 # too few
])
def test_curve_at_garbled_raises(x, y, at):
    with pytest.raises(ValueError):
        kick.curve_at(x, y, at)


def _row(dt_ps, kick_ps, loop_ps):
    return {"dt_ps": dt_ps, "kick_ps": kick_ps, "kick_mhz": -kick_ps * 1.9375,
            "obi_kick_ps": kick_ps, "track_kick_ps": 0.0, "hold_mhz": 0.5, "track_mhz": -0.1,
            "loop_shift_ps": loop_ps,
            "loop_mhz": None if loop_ps is None else -loop_ps * 1.9375,
            "residual_ps": 0.001, "lone_kick_ps": 0.0, "lone_period_ps": None}


def test_curve_figures_known():
    rows = [_row(-30, 0.02, 0.01), _row(0, -0.05, -0.04), _row(30, 0.01, 0.0),
            _row(40, 0.0, None)]
    half = [_row(-10, 0.0, 0.0)]
    got = dict(kick.curve_figures(rows, half))
    assert got["points"] == 4
    assert got["kick_peak_ps"] == pytest.approx(-0.05)
    assert got["loop_peak_ps"] == pytest.approx(-0.04)
    # the normal curve at -10 ps: 0.02 - 0.07 * 2 / 3
    assert got["halving_kick_ps"] == pytest.approx(abs(0.02 - 0.07 * 2 / 3))
    assert got["kick_zero_ps"] == pytest.approx(-0.05)
    assert got["kick_zero_mhz"] == pytest.approx(0.096875)
    assert got["kick_m27_ps"] == pytest.approx(0.02 - 0.07 * 3 / 30)
    assert got["loop_m27_ps"] == pytest.approx(0.01 - 0.05 * 3 / 30)
    assert got["kick_spread_mhz"] == pytest.approx(0.07 * 1.9375)
    assert got["hold_median_mhz"] == pytest.approx(0.5)


def test_curve_figures_peak_in_both_orders():
    a = [_row(-30, 0.08, 0.0), _row(0, -0.05, 0.0), _row(30, 0.01, 0.0)]
    b = [_row(-30, -0.05, 0.0), _row(0, 0.08, 0.0), _row(30, 0.01, 0.0)]
    for rows in (a, b):
        assert dict(kick.curve_figures(rows, rows))["kick_peak_ps"] == 0.08


def test_curve_figures_half_outside_raises():
    rows = [_row(-30, 0.0, 0.0), _row(30, 0.0, 0.0)]
    with pytest.raises(ValueError):
        kick.curve_figures(rows, [_row(40, 0.0, 0.0)])


def _curve_file(tmp_path, **change):
    data = {"corner": "tt", "band": 15, "vctrl": 0.3196, "f_out": 7.75e9, "f_ref": 250e6,
            "source": "test", "rows": [_row(-10, 0.01, 0.0), _row(10, -0.03, 0.0)]}
    data.update(change)
    path = tmp_path / "kick_curve.json"
    kick.write_curve(path, data)
    return path


def test_read_curve_round_trip_and_offset(tmp_path):
    data = kick.read_curve(_curve_file(tmp_path))
    assert data["band"] == 15
    assert kick.offset_mhz_at(data, 0.0, "kick_mhz") == pytest.approx(-(0.01 - 0.03) / 2
                                                                     * 1.9375)
    assert kick.offset_mhz_at(data, 0.0) == pytest.approx(0.0)


@pytest.mark.parametrize("change", [
    {"rows": [_row(10, 0.0, 0.0), _row(-10, 0.0, 0.0)]},     # offsets not increasing
    {"rows": [_row(0, 0.0, 0.0)]},                          # one row
    {"rows": [{"dt_ps": 0.0}, _row(10, 0.0, 0.0)]},         # a row without its keys
    {"rows": [_row(0, float("nan"), 0.0), _row(10, 0.0, 0.0)]},
    {"f_out": 0.0},
    {"source": None, "corner": None},
])
def test_read_curve_garbled_raises(tmp_path, change):
    path = _curve_file(tmp_path, **change)
    if change.get("corner", 0) is None:
        text = json.loads(path.read_text())
        del text["corner"]
        path.write_text(json.dumps(text))
    with pytest.raises(ValueError):
        kick.read_curve(path)


def test_read_curve_not_json_raises(tmp_path):
    path = tmp_path / "kick_curve.json"
    path.write_text("dt_ps shift_ps\n0 0.1\n")
    with pytest.raises(ValueError):
        kick.read_curve(path)
    with pytest.raises(ValueError):
        kick.read_curve(tmp_path / "missing.json")


# ---- deck ---------------------------------------------------------------------------------

def test_twin_renames_its_own_nodes_only():
    text = kick.twin(kick.RING + blocks.RING_LOADS + kick.DIVIDER + kick.TRACKING)
    lines = text.splitlines()
    assert lines[0] == "Xvcou VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMPU DVIU OBIU vco"
    assert "Xobu VDD 0 OBIU VTRIMU VTRIMU CLKU outbuf" in lines
    assert "Xd0u VDD 0 DVIU P0 VDD F1U M0U div23" in lines
    assert "Xsamu VDD 0 SMPU VDD 0 VSAMU sampler" in lines
    nodes = {w for ln in lines for w in ln.split()[1:] if not w.startswith("{")}
    shared = {"VDD", "0", "VCTRL", "P0"} | {f"B{k}" for k in range(6)}
    models = {"vco", "outbuf", "div23", "sampler", "INVx3_ASAP7_75t_L", "INVx8_ASAP7_75t_L"}
    assert nodes - shared - models == {n + "U" for n in kick.TWIN_NODES}
    names = [ln.split()[0] for ln in lines]
    assert all(n.endswith("u") for n in names) and len(set(names)) == len(names)


def test_twin_initial_renames_and_skips():
    ic = (".ic v(cks)=0.7 v(smp)=0 v(xvco.bb0)=0.7 v(xd0.ab)=0.7\n"
          "+ v(xpfd.xu)=0.7 v(xvco.n1)=0 v(clk)=1e-6 v(xob.x1)=0.35")
    out = kick.twin_initial(ic)
    items = out.replace("\n+", " ").split()[1:]
    assert items == ["v(smpu)=0", "v(xvcou.bb0)=0.7", "v(xd0u.ab)=0.7", "v(xvcou.n1)=0",
                     "v(clku)=1e-6", "v(xobu.x1)=0.35"]


@pytest.mark.parametrize("ic", [".ic v(smp)=0 v(xvco.bb0)=0.7",        # the ring not started
                                ".ic v(xvco.n1)=0 smp=0"])              # not an item
def test_twin_initial_garbled_raises(ic):
    with pytest.raises(ValueError):
        kick.twin_initial(ic)


def test_hold_time_ends_at_the_loop_phase():
    t_osc = 1 / 7.75e9
    high = kick.hold_time(t_osc)
    cycles = (kick.LOOP_HIGH - high) / t_osc
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert abs(high - kick.PERIOD / 2) <= t_osc / 2


def test_planned_edges_place_the_instants():
    t_osc, origin, d_sample = 129 * PS, 2.4 * NS, 61 * PS
    targets = [-3 * PS, 0.0, 12 * PS]
    edges = kick.planned_edges(targets, [0.0, 1 * PS, 0.0], d_sample, t_osc, origin)
    for k, (e, dt, moved) in enumerate(zip(edges, targets, [0.0, 1 * PS, 0.0])):
        phase = (e + d_sample - origin - dt - moved) / t_osc
        assert phase == pytest.approx(round(phase), abs=1e-9)
        assert abs(e + d_sample - kick.FIRST - k * kick.PERIOD) < t_osc


def test_lock_point(monkeypatch):
    monkeypatch.delenv("AUTSSP_KICK_BAND", raising=False)
    monkeypatch.delenv("AUTSSP_KICK_VCTRL", raising=False)
    assert kick.lock_point("slow") == (2, 0.3420)
    with pytest.raises(kick.SimError):
        kick.lock_point("slow_cold")
    monkeypatch.setenv("AUTSSP_KICK_BAND", "20")
    with pytest.raises(kick.SimError):
        kick.lock_point("tt")
    monkeypatch.setenv("AUTSSP_KICK_VCTRL", "0.33")
    assert kick.lock_point("slow_cold") == (20, 0.33)


def test_twin_copies_the_sampler_deck():
    body = blocks._sampler_body(None, 15, 0.32, [1 * NS], 0.5 * NS)
    assert kick.copies(body)
    moved = body.replace("Xd0 VDD 0 DVI P0 VDD F1 M0 div23", "Xd0 VDD 0 DVI P0 0 F1 M0 div23")
    assert not kick.copies(moved)

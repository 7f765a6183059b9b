"""Tests of the redesign's pump, gain code, hold and pull-in figures and re-shaped jitter."""
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from autssp import linear, noise, route
from autssp.cosim import ColdStart
from autssp.loop import Params

CASES = Path(__file__).resolve().parent / "cases"
PLAN = Params.from_json(CASES / "plan_params.json")
F_OUT = 7.75e9
BAND, _ = linear.mid_range_band(PLAN, F_OUT)


def steep(params):
    """The plan case with a pump that saturates within 0.15 V of VREF, as the measured
    pumps do, and 12 fC a pulse."""
    v = np.asarray(params.cp_vsam)
    q = 12e-15 * np.tanh((v - 0.35) / 0.05)
    return replace(params, cp_q=np.repeat(q[:, None], len(params.cp_vctrl), axis=1).tolist())


PARAMS = steep(PLAN)


def lock(params):
    g = linear.gains(params, BAND, F_OUT)
    return g, linear.hold_range(params, g)


# ---- the compressed pump ------------------------------------------------------------------

@pytest.mark.parametrize("q_scale", [1.0, 1.5])
def test_the_reshaped_pump_keeps_its_lock_and_moves_its_curve_out(q_scale):
    cut, width = 6, 0.1
    p = route.compressed_pump(PARAMS, cut, linear_range=width, q_scale=q_scale)
    for vctrl in (0.1, 0.25, 0.37, 0.6):
        def measured(v):
            return PARAMS.charge(v, vctrl)
        v0 = route.column_lock(PARAMS.cp_vsam, [measured(v) for v in PARAMS.cp_vsam],
                               PARAMS.i_leak / PARAMS.f_ref)
        q0 = measured(v0)
        knee = 240e-15 / cut * width            # the tanh's slope at VREF, cut
        assert p.charge(v0, vctrl) == pytest.approx(q0, abs=1e-21)
        for end, side in ((0.0, -1), (0.7, 1)):
            expected = side * knee + q_scale * (measured(end - side * width) - q0)
            assert p.charge(end, vctrl) - q0 == pytest.approx(expected, rel=1e-3)
        # continuous at both knees
        for v in (v0 - width, v0 + width):
            assert p.charge(v - 1e-7, vctrl) == pytest.approx(p.charge(v + 1e-7, vctrl),
                                                              abs=1e-19)


@pytest.mark.parametrize("cut", [2, 4, 8])
def test_cut_divides_the_charge_slope_and_the_gain_per_cycle(cut):
    g, _ = lock(PARAMS)
    p = route.compressed_pump(PARAMS, cut)
    g_cut, _ = lock(p)
    assert g.k_cp / g_cut.k_cp == pytest.approx(cut, rel=1e-6)
    assert linear.cycle_gain(PARAMS, g) / linear.cycle_gain(p, g_cut) == \
        pytest.approx(cut, rel=1e-6)
    # the lock point itself stays
    assert g_cut.vsam == pytest.approx(g.vsam, abs=1e-6)
    assert g_cut.dt == pytest.approx(g.dt, abs=1e-16)


def test_cut_keeps_the_saturated_charge_and_adds_the_knee():
    _, hold = lock(PARAMS)
    _, held = lock(route.compressed_pump(PARAMS, 8))
    # the held value's extremes lie past the moved curve's saturation: 12 fC, and the
    # line's 3 fC at the knee (240 fC/V / 8 x 0.1 V)
    assert held.q_plateau == pytest.approx(hold.q_plateau + 3e-15, rel=0.02)
    assert held.q_floor == pytest.approx(hold.q_floor - 3e-15, rel=0.02)
    assert held.df_hold / hold.df_hold == pytest.approx(15 / 12, rel=0.02)


def test_larger_saturated_charge():
    _, held = lock(route.compressed_pump(PARAMS, 8, q_scale=2))
    assert held.q_plateau == pytest.approx(24e-15 + 3e-15, rel=0.02)
    assert held.q_floor == pytest.approx(-24e-15 - 3e-15, rel=0.02)


def test_the_line_runs_within_the_linear_range_only():
    p = route.compressed_pump(PARAMS, 8, linear_range=0.1)
    g, _ = lock(p)
    slope = g.k_cp / PARAMS.f_ref
    inside = p.charge(g.vsam + 0.09, g.vctrl) - p.charge(g.vsam, g.vctrl)
    beyond = p.charge(g.vsam + 0.12, g.vctrl) - p.charge(g.vsam + 0.1, g.vctrl)
    assert inside == pytest.approx(slope * 0.09, rel=1e-3)
    # past the knee the pump's own slope is back, 8 times the line's
    assert beyond == pytest.approx(8 * slope * 0.02, rel=0.05)


def test_degenerated_over_the_whole_swing_loses_the_hold_range():
    _, held = lock(route.compressed_pump(PARAMS, 8, linear_range=None))
    # an eighth of 240 fC/V over the 0.33 V to the held value's floor is about 10 fC
    assert held.q_sat == pytest.approx(240e-15 / 8 * (0.35 - 0.0176), rel=0.05)
    # the plan's pump at an eighth of its 39 fC/V keeps under a fifth of its 9.5 fC
    assert lock(route.compressed_pump(PLAN, 8, linear_range=None))[1].q_sat < \
        0.2 * lock(PLAN)[1].q_sat


@pytest.mark.parametrize("offset", [0.2e-15, -0.2e-15])
def test_offset_charge_moves_the_lock_by_offset_over_the_cut_slope(offset):
    pump = route.compressed_pump(PARAMS, 8)
    g, _ = lock(pump)
    g_off, _ = lock(route.compressed_pump(PARAMS, 8, offset=offset))
    q_slope = linear.charge_slope(pump, g)
    # 0.2 fC at an eighth of 240 fC/V and the held value's 20 mV/ps is about 0.33 ps
    assert abs(offset / q_slope) == pytest.approx(0.33e-12, rel=0.05)
    # more charge in each pulse must be met by a later sample, which holds a lower value
    assert g_off.dt - g.dt == pytest.approx(offset / q_slope, rel=0.02)


def test_an_offset_beyond_the_linear_range_brings_the_full_slope_back():
    pump = route.compressed_pump(PARAMS, 8, offset=-4e-15)
    g, _ = lock(pump)
    assert g.k_cp * 4e-9 == pytest.approx(240e-15 * (1 - np.tanh(
        (g.vsam - 0.1 - 0.35) / 0.05) ** 2), rel=0.05)
    assert g.k_cp * 4e-9 > 2 * 240e-15 / 8


@pytest.mark.parametrize("changes", [dict(cut=0.5), dict(cut=True), dict(cut="4"),
                                     dict(q_scale=0.5), dict(linear_range=0.0),
                                     dict(linear_range=-0.1), dict(offset=math.nan)])
def test_compressed_pump_refuses_garbled_settings(changes):
    settings = dict(cut=4, **{k: v for k, v in changes.items() if k != "cut"})
    settings["cut"] = changes.get("cut", 4)
    with pytest.raises(ValueError):
        route.compressed_pump(PARAMS, **settings)


def test_a_pump_that_cannot_cancel_the_leakage_is_refused():
    with pytest.raises(ValueError, match="cannot cancel"):
        route.compressed_pump(replace(PARAMS, i_leak=1e-3), 4)


def test_a_pump_that_crosses_the_lock_level_twice_is_refused():
    q = np.asarray(PARAMS.cp_q)
    q[2, :] = q[-1, :]
    with pytest.raises(ValueError, match="more than once"):
        route.compressed_pump(replace(PARAMS, cp_q=q.tolist()), 4)


def test_column_lock_of_a_straight_line():
    assert route.column_lock([0.0, 1.0], [-1e-15, 3e-15], 0.0) == pytest.approx(0.25)
    # a leak that takes 1 fC a period out moves the lock up the line
    assert route.column_lock([0.0, 1.0], [-1e-15, 3e-15], -1e-15) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        route.column_lock([0.0, 1.0], [-1e-15, 3e-15], 1e-15)


# ---- gain code ----------------------------------------------------------------------------

CODE = [route.CodeRange(0, 15, 4.0), route.CodeRange(16, 47, 6.0), route.CodeRange(48, 63, 5.0)]


@pytest.mark.parametrize("band, cut", [(0, 4.0), (15, 4.0), (16, 6.0), (47, 6.0), (48, 5.0),
                                       (63, 5.0)])
def test_cut_for_picks_the_range(band, cut):
    assert route.cut_for(CODE, band) == cut


@pytest.mark.parametrize("table", [[], [route.CodeRange(1, 63, 4)],
                                   [route.CodeRange(0, 30, 4), route.CodeRange(30, 63, 5)],
                                   [route.CodeRange(0, 30, 4), route.CodeRange(32, 63, 5)],
                                   [route.CodeRange(0, 62, 4)],
                                   [route.CodeRange(0, 63, 0.5)]])
def test_garbled_code_tables_are_refused(table):
    with pytest.raises(ValueError):
        route.check_code(table)


def test_band_outside_the_bank_is_refused():
    with pytest.raises(ValueError):
        route.cut_for(CODE, 64)


def test_size_code_centres_each_range():
    points = [(2, 1.0), (5, 4.0), (40, 2.0), (41, 0.5)]
    table = route.size_code(points, [32], centre=0.5)
    assert [(r.first, r.last) for r in table] == [(0, 31), (32, 63)]
    assert table[0].cut == pytest.approx(4.0)       # sqrt(1 x 4) / 0.5
    assert table[1].cut == pytest.approx(2.0)       # sqrt(2 x 0.5) / 0.5


def test_size_code_fills_an_empty_range_from_its_neighbour():
    table = route.size_code([(2, 1.0), (60, 3.0)], [16, 48], centre=0.5)
    assert [r.cut for r in table] == [2.0, 2.0, 6.0]


@pytest.mark.parametrize("points, edges", [([], [32]), ([(3, -1.0)], [32]), ([(3, 1.0)], [32, 16]),
                                           ([(3, 1.0)], [64])])
def test_size_code_refuses_garbled_input(points, edges):
    with pytest.raises(ValueError):
        route.size_code(points, edges)


def test_parse_code():
    assert route.parse_code("0-15:4,16-47:6,48-63:5") == CODE
    for text in ("0-15:4,16-47:6", "0-15,16-63:5", "0-63:x", ""):
        with pytest.raises(ValueError):
            route.parse_code(text)


# ---- hold, pull-in and hand-over ----------------------------------------------------------

def figures(**changes):
    base = dict(n_div=31, band=16, cut=6.0, vctrl=0.35, k_vco=2e9, q_slope=0.5e-3, a=0.3,
                f_c=12e6, margin=60.0, pole=0.9, q_plateau=8e-15, q_floor=-10e-15,
                df_hold=8e-15 * 1.3e3 * 2e9 * 250e6)
    base.update(changes)
    return route.Figures(**base)


def test_measured_figures_are_the_model_benchs():
    bands = {31: BAND, 30: linear.mid_range_band(PARAMS, 30 * PARAMS.f_ref)[0]}
    for fig in route.evaluate(PARAMS, bands, None):
        g, f_c, margin = linear.bandwidth(PARAMS, fig.band, fig.n_div * PARAMS.f_ref)
        assert (fig.f_c, fig.margin, fig.cut) == (f_c, margin, 1.0)
        assert fig.a == linear.cycle_gain(PARAMS, g)
        assert fig.df_hold == linear.hold_range(PARAMS, g).df_hold


def test_evaluate_cuts_each_ratio_by_its_band():
    bands = {31: BAND, 16: linear.mid_range_band(PARAMS, 16 * PARAMS.f_ref)[0]}
    code = [route.CodeRange(0, bands[31], 4.0), route.CodeRange(bands[31] + 1, 63, 8.0)]
    plain = {f.n_div: f for f in route.evaluate(PARAMS, bands, None)}
    for fig in route.evaluate(PARAMS, bands, code):
        assert plain[fig.n_div].a / fig.a == pytest.approx(fig.cut, rel=1e-6)
    assert sorted(f.cut for f in route.evaluate(PARAMS, bands, code)) == [4.0, 8.0]


def test_required_hold_is_twice_both_errors():
    assert route.required_hold(-3e6, 0.9e6) == pytest.approx(7.8e6)
    assert route.required_hold(3e6, -3.5e6) == pytest.approx(13e6)


def test_pull_in_adds_the_integral_ramp():
    p = replace(PARAMS, c1=50e-12, c2=2.5e-12)
    f = figures()
    ramp = 2e9 * 8e-15 * 250e6 / 52.5e-12       # the plateau, the smaller charge
    assert route.pull_in(p, f) == pytest.approx(f.df_hold + math.sqrt(ramp))
    swapped = figures(q_plateau=10e-15, q_floor=-8e-15)
    assert route.pull_in(p, swapped) == pytest.approx(route.pull_in(p, f))
    with pytest.raises(ValueError):
        route.pull_in(p, figures(q_plateau=0.0))


def test_quiet_cycles_of_the_plan_example():
    # 16 quiet cycles inside +-52 ps at 7.75 GHz bound the residual to about 12.6 MHz
    residual = 2 * 52e-12 * 7.75e9 * 250e6 / 16
    assert route.quiet_cycles(52e-12, 7.75e9, 250e6, residual) == 16
    assert route.quiet_cycles(52e-12, 7.75e9, 250e6, residual / 2) == 32
    with pytest.raises(ValueError):
        route.quiet_cycles(52e-12, 7.75e9, 250e6, 0.0)


def test_read_starts(tmp_path):
    data = {str(n): {"lock_time": 2e-6, "vctrl": 0.35, "band": 70 - 2 * n, "cal_fail": False,
                     "handover": {"ssen": 1e6 * (n - 20), "dzw": -2e6}} for n in route.RATIOS}
    path = tmp_path / "cold_starts.json"
    path.write_text(json.dumps(data))
    starts = route.read_starts(path)
    assert starts[16] == (38, pytest.approx(-4e6))
    assert starts[31] == (8, pytest.approx(11e6))
    assert starts[21] == (28, pytest.approx(-2e6))
    data["25"]["handover"]["dzw"] = None
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="never handed over"):
        route.read_starts(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        route.read_starts(path)


def test_cold_starts_group_ratios_by_cut(monkeypatch, tmp_path):
    calls = []

    def fake(params_json, folder, ratios, seed=1):
        p = Params.from_json(params_json)
        calls.append((Path(params_json).parent.name, list(ratios), p.source))
        return ({n: ColdStart(n, 2e-6, 0.35, 5, False, 1e6, 1e6) for n in ratios},
                {n: [] for n in ratios})

    monkeypatch.setattr(route, "traced_starts", fake)
    bands = {16: 50, 17: 40, 30: 10, 31: 12}
    starts, traces, cuts = route.cold_starts(PARAMS, bands, CODE, tmp_path)
    assert sorted(starts) == [16, 17, 30, 31]
    assert cuts == {16: 5.0, 17: 6.0, 30: 4.0, 31: 4.0}
    assert {(name, tuple(r)) for name, r, _ in calls} == {
        ("cut_5", (16,)), ("cut_6", (17,)), ("cut_4", (30, 31))}
    assert all("cut" in source for _, _, source in calls)


def test_settling_of_a_decaying_error():
    f_out = 7.75e9
    k = np.arange(80)
    errors = 3e-12 + 20e-12 * 0.8 ** k
    trace = [{"phase_error": e} for e in errors]
    s = route.settling(trace, f_out)
    # 20 ps x 0.8^k falls under 1 ps at k = 14
    assert s.cycles == 14
    assert s.final == pytest.approx(3e-12, abs=1e-15)
    assert s.first == pytest.approx(23e-12)
    assert s.largest == pytest.approx(23e-12)
    assert s.slips == 0


def test_settling_counts_a_slip_and_picks_the_largest_of_either_sign():
    f_out = 7.75e9
    errors = [-50e-12, 30e-12, 10e-12] + [2e-12] * 40
    s = route.settling([{"phase_error": e} for e in errors], f_out)
    assert s.slips == 1                 # -50 to +30 ps is more than half of 129 ps
    assert s.largest == pytest.approx(-50e-12)
    assert s.cycles == 3


@pytest.mark.parametrize("errors", [[1e-12] * 10, [1e-12] * 40 + [math.nan]])
def test_settling_refuses_short_or_broken_traces(errors):
    with pytest.raises(ValueError):
        route.settling([{"phase_error": e} for e in errors], 7.75e9)


# ---- jitter re-shaped by a new loop -------------------------------------------------------

def estimate_of(loop, f):
    """A saved estimate of the model bench's form, made by `loop` from known sources."""
    open_ring = 1e-1 / f ** 2 + 1e-18
    ring = loop.disturbance(f, lambda x: 1e-1 / np.maximum(np.asarray(x), 1e3) ** 2 + 1e-18)
    sampled = 1e-13 * np.abs(loop.sampled_gain(f)) ** 2
    pump = 1e-12 * np.abs(loop.sampled_gain(f)) ** 2 / (loop.k_pd / loop.f_ref) ** 2 * 1e-30
    sources = []
    for name in route.DISTURBANCES:
        sources.append({"name": name, "psd": ring.tolist(), "open_psd": open_ring.tolist()})
    for name in route.SAMPLED:
        sources.append({"name": name, "psd": sampled.tolist(), "open_psd": None})
    sources.append({"name": route.PUMP[0], "psd": pump.tolist(), "open_psd": None})
    sources.append({"name": route.OUTSIDE[0], "psd": (1e-14 * np.ones(f.size)).tolist(),
                    "open_psd": (1e-14 * np.ones(f.size)).tolist()})
    return {"f": f.tolist(), "sources": sources}


def hand_loop(k_pd):
    return noise.SampledLoop(k_pd, 2e9, 1.3e3, 50e-12, 2.5e-12, 250e6, 300e-12)


F_GRID = np.unique(np.concatenate([np.geomspace(1e4, 1e9, 251), noise.band_grid()]))


def test_jitter_of_the_same_loop_is_the_saved_one():
    old = hand_loop(4e-6)
    est = estimate_of(old, F_GRID)
    out = route.reshaped_jitter(est, old, old)
    band = (F_GRID >= 1e6 * (1 - 1e-9)) & (F_GRID <= 125e6 * (1 + 1e-9))
    for s in est["sources"]:
        direct = noise.rms_jitter(F_GRID[band], np.asarray(s["psd"])[band], noise.F_OUT)
        assert out[s["name"]] == pytest.approx(direct, rel=1e-9)


def test_jitter_follows_the_new_loop():
    old, new = hand_loop(8e-6), hand_loop(2e-6)
    out = route.reshaped_jitter(estimate_of(old, F_GRID), old, new)
    direct = estimate_of(new, F_GRID)
    band = (F_GRID >= 1e6 * (1 - 1e-9)) & (F_GRID <= 125e6 * (1 + 1e-9))
    for s in direct["sources"]:
        expected = noise.rms_jitter(F_GRID[band], np.asarray(s["psd"])[band], noise.F_OUT)
        assert out[s["name"]] == pytest.approx(expected, rel=1e-6), s["name"]
    # the narrower loop leaves more of the ring's noise
    assert out["ring, thermal"] > route.reshaped_jitter(estimate_of(old, F_GRID), old,
                                                        old)["ring, thermal"]


def test_pump_noise_reads_as_more_phase_at_a_lower_gain():
    old, new = hand_loop(8e-6), hand_loop(4e-6)
    est = estimate_of(old, F_GRID)
    same_shape = route.reshaped_jitter(est, old, new)
    doubled = route.reshaped_jitter(est, old, new, pump_noise=4.0)
    assert doubled[route.PUMP[0]] == pytest.approx(2 * same_shape[route.PUMP[0]], rel=1e-9)


@pytest.mark.parametrize("garble", ["missing", "open", "below", "nan"])
def test_reshaped_jitter_refuses_garbled_estimates(garble):
    old = hand_loop(4e-6)
    est = estimate_of(old, F_GRID)
    if garble == "missing":
        est["sources"].pop()
    elif garble == "open":
        est["sources"][0]["open_psd"] = None
    elif garble == "below":
        est["sources"][0]["psd"] = (0.5 * np.asarray(est["sources"][0]["open_psd"])).tolist()
    else:
        est["sources"][3]["psd"][10] = math.nan
    with pytest.raises(ValueError):
        route.reshaped_jitter(est, old, hand_loop(2e-6))


# ---- the command --------------------------------------------------------------------------

def starts_file(tmp_path, bands=None):
    bands = bands or {n: linear.mid_range_band(PARAMS, n * PARAMS.f_ref)[0]
                      for n in route.RATIOS}
    data = {str(n): {"lock_time": 2e-6, "vctrl": 0.35, "band": bands[n], "cal_fail": False,
                     "handover": {"ssen": 2e6, "dzw": -3e6}} for n in route.RATIOS}
    path = tmp_path / "cold_starts.json"
    path.write_text(json.dumps(data))
    return path


def test_main_prints_every_ratio_and_sizes_the_code(tmp_path, capsys):
    params = tmp_path / "params.json"
    PARAMS.to_json(params)
    assert route.main(["--run", "plan", str(params), str(starts_file(tmp_path)),
                       "--edges", "32"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("code: 0-31:")
    rows = [line.split() for line in out.splitlines() if line.startswith("  ")
            and line.split()[0].isdigit()]
    assert [int(r[0]) for r in rows] == list(route.RATIOS)
    # the residual of 3 MHz and the plan's kicks: twice 3.9 and 6.5 MHz
    assert {r[-2] for r in rows} == {"7.80/13.00"}


def test_main_fails_on_a_garbled_code(tmp_path, capsys):
    params = tmp_path / "params.json"
    PARAMS.to_json(params)
    assert route.main(["--run", "plan", str(params), str(starts_file(tmp_path)),
                       "--code", "0-31:4"]) == 1
    assert "route failed" in capsys.readouterr().err


def test_main_fails_on_a_band_that_cannot_reach_its_ratio(tmp_path, capsys):
    params = tmp_path / "params.json"
    PARAMS.to_json(params)
    bands = {n: 0 for n in route.RATIOS}
    assert route.main(["--run", "plan", str(params), str(starts_file(tmp_path, bands)),
                       "--code", "0-63:4"]) == 1
    assert "route failed" in capsys.readouterr().err

"""Tests of the linearised loop against the hand case and the measured-curve readers."""
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from autssp import linear
from autssp.loop import Params

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = Params.from_json(CASES / "plan_params.json")
HAND = dict(k_pd=4e-6, k_vco=2e9, r1=1.3e3, c1=50e-12, c2=2.5e-12, f_ref=250e6)


def hand_margin(f_c, r1, c1, c2, f_ref):
    """Phase margin by the asymptotic formula: zero, pole and half-period delay."""
    f_zero = 1 / (2 * math.pi * r1 * c1)
    f_pole = 1 / (2 * math.pi * r1 * c1 * c2 / (c1 + c2))
    return (math.degrees(math.atan(f_c / f_zero) - math.atan(f_c / f_pole))
            - 360 * f_c / (2 * f_ref))


def test_hand_case():
    f_c, margin = linear.crossover(**HAND)
    assert f_c == pytest.approx(10.0e6, rel=0.02)
    assert margin == pytest.approx(58.0, abs=0.5)
    assert margin == pytest.approx(hand_margin(f_c, 1.3e3, 50e-12, 2.5e-12, 250e6), abs=1e-6)


def test_unity_gain_at_crossover():
    f_c, _ = linear.crossover(**HAND)
    assert abs(linear.open_loop(f_c, **HAND)) == pytest.approx(1.0, rel=1e-8)


@pytest.mark.parametrize("name", ["k_pd", "k_vco"])
def test_gain_doubled_moves_crossover(name):
    f_c, _ = linear.crossover(**HAND)
    f_c2, margin2 = linear.crossover(**dict(HAND, **{name: 2 * HAND[name]}))
    # above the zero the loop falls at 20 dB/decade: about twice the frequency
    assert f_c2 / f_c == pytest.approx(1.9, abs=0.1)
    assert margin2 < 50


def test_c2_half_of_c1_loses_the_margin():
    _, margin = linear.crossover(**dict(HAND, c2=25e-12))
    assert margin < 45


def test_delay_is_half_a_reference_period():
    g = linear.open_loop(10e6, **HAND)
    no_delay = linear.open_loop(10e6, **dict(HAND, f_ref=1e30))
    assert math.degrees(np.angle(no_delay / g)) == pytest.approx(360 * 10e6 / 500e6, rel=1e-9)


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        linear.crossover(**dict(HAND, k_pd=-4e-6))
    with pytest.raises(ValueError):
        linear.crossover(**dict(HAND, k_pd=1e-3))


def test_gains_from_the_plan_curves():
    f_out = 31 * PARAMS.f_ref
    band, vctrl = linear.mid_range_band(PARAMS, f_out)
    g = linear.gains(PARAMS, band, f_out)
    assert g.vctrl == pytest.approx(vctrl)
    assert PARAMS.frequency(band, vctrl) == pytest.approx(f_out, rel=1e-9)
    assert g.k_sam == pytest.approx(20e-3 / 1e-12 / (2 * math.pi * f_out), rel=0.01)
    assert g.k_pd == pytest.approx(4e-6, rel=0.01)
    assert g.k_vco == pytest.approx(2e9, rel=0.01)
    # 1 nA of leakage into VCTRL is cancelled by a held value a hair below vdd/2
    assert g.vsam - PARAMS.vdd / 2 == pytest.approx(-PARAMS.i_leak / g.k_cp, rel=0.01)
    assert g.dt > 0
    _, f_c, margin = linear.bandwidth(PARAMS, band, f_out)
    assert f_c == pytest.approx(10.0e6, rel=0.03)
    assert margin == pytest.approx(58.0, abs=1.0)


def test_gains_follow_a_doubled_pump():
    f_out = 31 * PARAMS.f_ref
    band, _ = linear.mid_range_band(PARAMS, f_out)
    doubled = replace(PARAMS, cp_q=(2 * np.array(PARAMS.cp_q)).tolist())
    assert linear.gains(doubled, band, f_out).k_pd == pytest.approx(
        2 * linear.gains(PARAMS, band, f_out).k_pd, rel=1e-6)


def test_band_out_of_reach_raises():
    with pytest.raises(ValueError):
        linear.gains(PARAMS, 0, 4e9)
    with pytest.raises(ValueError):
        linear.mid_range_band(PARAMS, 20e9)


def test_leakage_beyond_the_pump_raises():
    leaky = replace(PARAMS, i_leak=1e-3)
    with pytest.raises(ValueError):
        linear.gains(leaky, 16, 31 * PARAMS.f_ref)


def test_mid_range_band_prefers_mid_range():
    f_out = 20 * PARAMS.f_ref
    band, vctrl = linear.mid_range_band(PARAMS, f_out)
    others = [linear.lock_vctrl(PARAMS, b, f_out) for b in (band - 1, band + 1)]
    assert all(v is None or abs(v - 0.35) >= abs(vctrl - 0.35) for v in others)


# ---- the model bench's figures ----

class FakeCorner:
    def __init__(self, folder):
        self.dir = folder


def run_bench(monkeypatch, tmp_path, capsys, starts):
    from autssp import bench_model, blocks, cosim, noise
    monkeypatch.setattr(blocks, "measure", lambda c, folder, bands=None: PARAMS)
    monkeypatch.setattr(noise, "jitter", lambda c, folder, params, band, gains, log: 1e-12)
    monkeypatch.setattr(cosim, "cold_starts", lambda path, folder, ratios, seed=1: starts)
    error = None
    try:
        bench_model.main(FakeCorner(tmp_path))
    except Exception as e:          # the figures printed before a failure still count
        error = e
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures.setdefault(name, []).append(float(value))
    return figures, error


def cold_starts(lock_time=2.5e-6, vctrl=None):
    from autssp.cosim import ColdStart
    out = {}
    for n in range(16, 32):
        band, v = linear.mid_range_band(PARAMS, n * PARAMS.f_ref)
        out[n] = ColdStart(n_div=n, lock_time=lock_time, vctrl=v if vctrl is None else vctrl,
                           band=band, cal_fail=False)
    return out


def test_bench_prints_every_ratio(monkeypatch, tmp_path, capsys):
    figures, error = run_bench(monkeypatch, tmp_path, capsys, cold_starts())
    assert error is None
    assert len(figures["bw_mhz"]) == 16 and len(figures["pm_deg"]) == 16
    assert figures["bw_mhz"][-1] == pytest.approx(9.96, abs=0.05)     # N = 31
    assert figures["lock_us"] == [2.5] * 16 and figures["locked_n"] == [16]
    assert (tmp_path / "params.json").is_file()


def test_bench_counts_only_settled_locks(monkeypatch, tmp_path, capsys):
    starts = cold_starts()
    starts[20].vctrl = 0.55
    starts[21].cal_fail = True
    starts[22].lock_time = None
    figures, error = run_bench(monkeypatch, tmp_path, capsys, starts)
    assert error is None and figures["locked_n"] == [13]


def test_bench_prints_the_lock_time_of_every_ratio(monkeypatch, tmp_path, capsys):
    starts = cold_starts()
    starts[23].lock_time = 3.3e-6
    figures, error = run_bench(monkeypatch, tmp_path, capsys, starts)
    assert error is None and max(figures["lock_us"]) == pytest.approx(3.3)
    assert len(figures["lock_us"]) == 16


@pytest.mark.parametrize("ratio", [16, 27, 31])
def test_bench_leaves_out_lock_us_when_a_ratio_never_locks(monkeypatch, tmp_path, capsys,
                                                           ratio):
    starts = cold_starts()
    starts[ratio].lock_time = None
    figures, error = run_bench(monkeypatch, tmp_path, capsys, starts)
    assert error is None and "lock_us" not in figures
    assert figures["locked_n"] == [15] and len(figures["pm_deg"]) == 16


def test_bench_fails_on_a_band_that_cannot_reach_its_ratio(monkeypatch, tmp_path, capsys):
    starts = cold_starts()
    starts[16].band = 0
    figures, error = run_bench(monkeypatch, tmp_path, capsys, starts)
    assert error is not None and len(figures["bw_mhz"]) == 15


def test_held_slope_fits_through_scatter():
    # +-20 mV of alternating scatter on the measured points: a single segment's slope
    # would be off by 80 mV/ps, the fit stays within 10%
    rows = np.array(PARAMS.sam_v)
    rows[:, 1::2] += 0.02
    rows[:, ::2] -= 0.02
    scattered = replace(PARAMS, sam_v=rows.tolist())
    f_out = 31 * PARAMS.f_ref
    assert linear.held_slope(scattered, f_out, 0.0) == pytest.approx(20e-3 / 1e-12, rel=0.1)
    assert linear.held_slope(PARAMS, f_out, 0.0) == pytest.approx(20e-3 / 1e-12, rel=0.01)
    with pytest.raises(ValueError):
        linear.held_slope(replace(PARAMS, sam_dt=(np.array(PARAMS.sam_dt) * 10).tolist()),
                          f_out, 0.0)


def test_pooled_wiggle_gives_one_lock_point_and_a_positive_gain():
    # held values near the crossing out of order by up to 60 mV, as the block runs give
    # them, made monotone as autssp.blocks does: one lock offset, and a slope near the
    # curve's own 20 mV/ps
    from autssp.blocks import monotone_falling
    rng = np.random.default_rng(3)
    dts = np.concatenate([np.array(PARAMS.sam_dt), rng.uniform(-1.5e-12, 1.5e-12, 40)])
    values = np.array([PARAMS.held(x, PARAMS.sam_f[0]) for x in dts])
    near = np.abs(dts) < 1.5e-12
    values[near] += rng.uniform(-0.03, 0.03, np.count_nonzero(near))
    dt, v = monotone_falling(dts, values)
    pooled = replace(PARAMS, sam_dt=dt.tolist(), sam_v=[v.tolist()] * len(PARAMS.sam_f))
    f_out = 31 * PARAMS.f_ref
    band, _ = linear.mid_range_band(pooled, f_out)
    g = linear.gains(pooled, band, f_out)
    assert pooled.held(g.dt, f_out) == pytest.approx(g.vsam, abs=1e-6)
    assert abs(g.dt) < 1.5e-12
    assert g.k_sam * 2 * math.pi * f_out == pytest.approx(20e-3 / 1e-12, rel=0.25)


def test_held_slope_of_a_flat_curve_raises():
    flat = replace(PARAMS, sam_v=np.full(np.shape(PARAMS.sam_v), 0.35).tolist())
    with pytest.raises(ValueError):
        linear.held_slope(flat, 31 * PARAMS.f_ref, 0.0)

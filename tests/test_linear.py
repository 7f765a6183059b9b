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


# ---- the sampled loop ----

def sampled(**changes):
    values = dict(HAND, tau_p=300e-12)
    values.update(changes)
    return linear.SampledLoop(**values)


def test_sampled_loop_agrees_with_the_continuous_one_at_low_gain():
    # a quarter of the hand case's pump: 3.1 MHz, where the sampling hardly shows
    f_c, margin = sampled(k_pd=1e-6).crossover()
    f_cont, margin_cont = linear.crossover(**dict(HAND, k_pd=1e-6))
    assert f_c == pytest.approx(3.14e6, rel=0.01)
    assert f_c == pytest.approx(f_cont, rel=0.01)
    assert margin == pytest.approx(margin_cont, abs=2.5)


def test_a_pulse_as_long_as_the_period_is_the_half_period_delay():
    # a pulse filling the period is the zero-order hold, whose lag the delay stands for
    f_c, margin = sampled(tau_p=0.999 / HAND["f_ref"]).crossover()
    f_cont, margin_cont = linear.crossover(**HAND)
    assert f_c == pytest.approx(f_cont, rel=0.01)
    assert margin == pytest.approx(margin_cont, abs=0.3)


def test_a_short_pulse_lags_by_half_its_width():
    # 300 ps: the lag falls from half the period to about half the pulse, 6.7 deg at
    # 10 MHz, and the loop's aliases take about a degree back
    f_c, margin = sampled().crossover()
    assert f_c == pytest.approx(10.09e6, rel=0.01)
    assert margin == pytest.approx(63.6, abs=0.3)
    _, margin_cont = linear.crossover(**HAND)
    assert margin - margin_cont == pytest.approx(360 * f_c * (2e-9 - 150e-12), abs=1.5)


def test_sampled_crossover_is_unity_gain_with_its_margin():
    loop = sampled(k_pd=16e-6)
    f_c, margin = loop.crossover()
    gain = loop.open_loop(f_c)[0]
    assert abs(gain) == pytest.approx(1.0, rel=1e-5)
    assert margin == pytest.approx(180 + math.degrees(np.angle(gain)), abs=1e-6)
    # at high gain the two forms part: 46 deg sampled, 29 deg continuous
    assert margin == pytest.approx(45.9, abs=0.3)
    assert linear.crossover(**dict(HAND, k_pd=16e-6))[1] == pytest.approx(28.8, abs=0.3)


def test_closed_loop_poles_are_the_roots_of_one_plus_l():
    loop = sampled(k_pd=16e-6)
    t = 1 / HAND["f_ref"]
    for z in loop.poles():
        l_z = 16e-6 * t * loop.c @ np.linalg.solve(z * np.eye(3) - loop.phi,
                                                                loop.gamma)
        assert abs(1 + l_z) < 1e-6
    assert np.all(np.diff(np.abs(loop.poles())) <= 0)


@pytest.mark.parametrize("k_pd", [1e-6, 4e-6, 16e-6])
def test_step_response_follows_the_poles(k_pd):
    # the response obeys the characteristic polynomial of the poles
    loop = sampled(k_pd=k_pd)
    step = linear.step_response(**dict(HAND, k_pd=k_pd), tau_p=300e-12, step=1.0, cycles=60)
    poly = np.real(np.poly(loop.poles()))
    residual = np.convolve(step, poly, mode="valid")
    assert np.max(np.abs(residual)) < 1e-9


def test_step_response_decays_at_the_largest_pole():
    loop = sampled()
    largest = loop.poles()[0]
    assert largest.imag == 0 and abs(largest) == pytest.approx(0.911, abs=0.001)
    step = loop.step(1.0, 200)
    assert step[199] / step[198] == pytest.approx(largest.real, rel=1e-6)


def test_an_unstable_sampled_loop_has_no_crossing():
    # 15x the hand case: a pole at -1.10, and the gain above one up to f_ref / 2
    loop = sampled(k_pd=60e-6)
    assert not loop.stable()
    assert loop.poles()[0].real == pytest.approx(-1.10, abs=0.01)
    with pytest.raises(ValueError):
        loop.crossover()


@pytest.mark.parametrize("changes", [dict(k_pd=-4e-6), dict(k_vco=0.0), dict(c2=math.nan),
                                     dict(tau_p=4e-9), dict(tau_p=0.0), dict(r1="1.3k")])
def test_sampled_loop_refuses_garbled_values(changes):
    with pytest.raises(ValueError):
        sampled(**changes)


# ---- hold range and gain per cycle ----

def clipped(params, top, floor, charge_per_volt=40e-15):
    """The plan's curves with a held value that falls 20 mV/ps and clips at top and floor,
    and a pump linear in VSAM around vdd/2."""
    dt = np.asarray(params.sam_dt)
    row = np.clip(params.vdd / 2 - 20e-3 / 1e-12 * dt, floor, top).tolist()
    q = [[charge_per_volt * (v - params.vdd / 2)] * len(params.cp_vctrl)
         for v in params.cp_vsam]
    return replace(params, sam_v=[row] * len(params.sam_f), cp_q=q)


@pytest.mark.parametrize("top, floor, side, q_sat", [
    (0.60, 0.05, "plateau", 10e-15),     # +10 fC against -12 fC
    (0.65, 0.15, "floor", 8e-15)])       # +12 fC against -8 fC
def test_hold_range_takes_the_smaller_sign(top, floor, side, q_sat):
    params = clipped(PARAMS, top, floor)
    f_out = 31 * params.f_ref
    band, _ = linear.mid_range_band(params, f_out)
    g = linear.gains(params, band, f_out)
    hold = linear.hold_range(params, g)
    assert hold.q_plateau == pytest.approx(40e-15 * (top - 0.35), rel=2e-3)
    assert hold.q_floor == pytest.approx(40e-15 * (floor - 0.35), rel=2e-3)
    assert hold.side == side and hold.q_sat == pytest.approx(q_sat, rel=2e-3)
    # Q_sat R1 K_vco f_ref with K_vco 2 GHz/V: 6.5 MHz a 10 fC
    assert hold.df_hold == pytest.approx(q_sat / 10e-15 * 6.5e6, rel=0.01)


def test_hold_range_of_the_plan_curves():
    f_out = 31 * PARAMS.f_ref
    band, _ = linear.mid_range_band(PARAMS, f_out)
    g = linear.gains(PARAMS, band, f_out)
    hold = linear.hold_range(PARAMS, g)
    # the held value a quarter period early and late, 0.66 and 0.04 V: +-9.5 fC
    assert hold.q_plateau == pytest.approx(9.52e-15, rel=0.01)
    assert hold.q_floor == pytest.approx(-9.51e-15, rel=0.01)
    assert hold.df_hold == pytest.approx(6.16e6, rel=0.01)


def test_hold_range_refuses_a_lock_level_off_the_curve():
    f_out = 31 * PARAMS.f_ref
    band, _ = linear.mid_range_band(PARAMS, f_out)
    g = linear.gains(PARAMS, band, f_out)
    with pytest.raises(ValueError):
        linear.hold_range(PARAMS, replace(g, vsam=0.69))
    with pytest.raises(ValueError):
        linear.hold_range(replace(PARAMS, sam_v=np.full(np.shape(PARAMS.sam_v),
                                                         0.35).tolist()), g)


def test_hold_range_refuses_a_pump_without_a_sign_change():
    f_out = 31 * PARAMS.f_ref
    band, _ = linear.mid_range_band(PARAMS, f_out)
    g = linear.gains(PARAMS, band, f_out)
    reversed_pump = replace(PARAMS, cp_q=(-np.array(PARAMS.cp_q)).tolist())
    with pytest.raises(ValueError):
        linear.hold_range(reversed_pump, g)


def test_gain_per_cycle_of_the_hand_case():
    f_out = 31 * PARAMS.f_ref
    band, _ = linear.mid_range_band(PARAMS, f_out)
    g = linear.gains(PARAMS, band, f_out)
    # Q' = K_pd T_ref 2 pi f_out: 4 uA/rad x 4 ns x 48.7 Grad/s = 0.78 fC/ps
    assert linear.charge_slope(PARAMS, g) * 1e-12 == pytest.approx(0.779e-15, rel=0.01)
    # a = 2 pi T_ref K_pd R1 K_vco C1 / (C1 + C2) = 0.249, 2 pi f_c T_ref at 10 MHz
    a = linear.cycle_gain(PARAMS, g)
    assert a == pytest.approx(0.249, rel=0.01)
    f_c, _ = linear.crossover(g.k_pd, g.k_vco, PARAMS.r1, PARAMS.c1, PARAMS.c2, PARAMS.f_ref)
    assert a == pytest.approx(2 * math.pi * f_c / PARAMS.f_ref, rel=0.02)
    doubled = replace(g, k_vco=2 * g.k_vco)
    assert linear.cycle_gain(PARAMS, doubled) == pytest.approx(2 * a, rel=1e-9)


@pytest.mark.parametrize("values", [[1.0, 2.5, 1.5], [2.5, 1.5, 1.0], [1.5, 1.0, 2.5]])
def test_spread_is_largest_over_smallest(values):
    assert linear.spread(values) == pytest.approx(2.5)


@pytest.mark.parametrize("values", [[], [1.0, 0.0], [1.0, -2.0], [1.0, math.nan],
                                    [[1.0, 2.0]], ["x"]])
def test_spread_refuses_garbled_values(values):
    with pytest.raises(ValueError):
        linear.spread(values)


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
    # the sampled loop: a 300 ps pulse lags less than the half-period delay
    _, f_c, margin = linear.bandwidth(PARAMS, band, f_out)
    assert f_c == pytest.approx(10.0e6, rel=0.03)
    assert margin == pytest.approx(63.6, abs=1.0)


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
                           band=band, cal_fail=False, handover_ssen=1e6, handover_dzw=-0.5e6)
    return out


def test_bench_prints_every_ratio(monkeypatch, tmp_path, capsys):
    figures, error = run_bench(monkeypatch, tmp_path, capsys, cold_starts())
    assert error is None
    assert len(figures["bw_mhz"]) == 16 and len(figures["pm_deg"]) == 16
    assert figures["bw_mhz"][-1] == pytest.approx(10.04, abs=0.05)    # N = 31, sampled
    assert figures["pm_deg"][-1] == pytest.approx(63.6, abs=0.2)
    assert figures["lock_us"] == [2.5] * 16 and figures["locked_n"] == [16]
    assert (tmp_path / "params.json").is_file()
    for name in ("pole_magnitude", "df_hold_mhz", "loop_gain_per_cycle"):
        assert len(figures[name]) == 16
    assert figures["pole_magnitude"][-1] == pytest.approx(0.911, abs=0.002)
    assert figures["df_hold_mhz"][-1] == pytest.approx(6.16, rel=0.01)
    assert figures["loop_gain_per_cycle"][-1] == pytest.approx(0.247, rel=0.01)
    gains = figures["loop_gain_per_cycle"]
    assert figures["gain_spread"] == [pytest.approx(max(gains) / min(gains), rel=1e-5)]
    assert figures["handover_mhz"] == [pytest.approx(1.0)]


@pytest.mark.parametrize("ssen, dzw", [(-3.2e6, 1.5e6), (1.5e6, -3.2e6)])
def test_bench_prints_the_worst_handover(monkeypatch, tmp_path, capsys, ssen, dzw):
    starts = cold_starts()
    starts[19].handover_ssen, starts[19].handover_dzw = ssen, dzw
    starts[27].handover_ssen, starts[27].handover_dzw = dzw / 2, ssen / 2
    figures, error = run_bench(monkeypatch, tmp_path, capsys, starts)
    assert error is None and figures["handover_mhz"] == [pytest.approx(3.2)]


@pytest.mark.parametrize("event", ["handover_ssen", "handover_dzw"])
def test_bench_leaves_out_handover_when_a_start_never_reaches_it(monkeypatch, tmp_path,
                                                                  capsys, event):
    starts = cold_starts()
    setattr(starts[24], event, None)
    figures, error = run_bench(monkeypatch, tmp_path, capsys, starts)
    assert error is None and "handover_mhz" not in figures
    assert len(figures["df_hold_mhz"]) == 16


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

"""Tests of the jitter estimate: the ISF from kicks, the sampled loop and the source shaping."""
import math

import numpy as np
import pytest

from autssp import linear, noise
from autssp.sim import SimError

LOOP = dict(k_pd=4e-6, k_vco=2e9, r1=1.3e3, c1=50e-12, c2=2.5e-12, f_ref=250e6,
            tau_p=290e-12)
VDD = 0.7
PERIOD = 1 / 7.75e9


def ring_isf(x):
    return 3e14 * (np.sin(2 * math.pi * x) + 0.2)


def rail_isf(x):
    return 1e14 * np.cos(6 * math.pi * x)


def kicked_ring(charge_scale=1.0, isf=ring_isf):
    """Three ideal ring nodes whose phase steps by ISF(x) q at each kick, x the kick's
    phase after n1's falling crossing."""
    kicks = noise.kick_times(PERIOD, noise.LEAD_CYCLES * PERIOD)
    charges = [q * charge_scale for q in noise.kick_charges(kicks)]
    t = np.arange(0, kicks[-1][0] + noise.SLOT_CYCLES * PERIOD, PERIOD / 400)
    phase = np.zeros(t.size)
    step = 0.0
    for (tk, node), q in zip(kicks, charges):
        # n1 falls where 2 pi t / T + phase = pi / 2 (mod 2 pi)
        x = ((tk / PERIOD + step / (2 * math.pi)) - 0.25) % 1.0
        gamma = isf(x) if node == "n1" else rail_isf(x)
        step += gamma * q
        phase[t >= tk] = step
    waves = {}
    for i, node in enumerate(("n1", "n2", "n3")):
        waves[node] = VDD / 2 * (1 + np.cos(2 * math.pi * t / PERIOD + phase
                                            - 2 * math.pi * i / 3))
    return t, waves, kicks, charges


def test_isf_of_known_waveform():
    t, waves, kicks, charges = kicked_ring()
    isf = noise.isf_from_run(t, waves, kicks, charges, VDD, PERIOD * 1.001)
    assert isf.period == pytest.approx(PERIOD, rel=1e-6)
    x = np.asarray(isf.phase["n1"])
    assert np.asarray(isf.value["n1"]) == pytest.approx(ring_isf(x), rel=2e-3, abs=2e12)
    assert len(x) == noise.PHASES
    # the kicks cover the cycle
    assert np.max(np.diff(np.sort(x))) < 2.0 / noise.PHASES
    # n2 falls a third of a cycle after n1 here, so its ISF is n1's shifted
    assert isf.at("n2", 0.1) == pytest.approx(float(isf.at("n1", (0.1 - 1 / 3) % 1)),
                                              rel=1e-5)
    # the rails' functions repeat every third of a cycle
    xv = np.asarray(isf.phase["vp"])
    assert np.asarray(isf.value["vp"]) == pytest.approx(rail_isf(xv), rel=2e-3, abs=2e12)


def test_isf_with_a_period_guess_two_percent_off():
    t, waves, kicks, charges = kicked_ring()
    for guess in (0.98 * PERIOD, 1.02 * PERIOD):
        isf = noise.isf_from_run(t, waves, kicks, charges, VDD, guess)
        x = np.asarray(isf.phase["n1"])
        assert np.asarray(isf.value["n1"]) == pytest.approx(ring_isf(x), rel=2e-3, abs=2e12)
        xv = np.asarray(isf.phase["vp"])
        assert np.asarray(isf.value["vp"]) == pytest.approx(rail_isf(xv), rel=2e-3, abs=2e12)


def test_isf_does_not_scale_with_the_kick():
    for scale in (0.5, 2.0):
        isf = noise.isf_from_run(*kicked_ring(scale), VDD, PERIOD)
        x = np.asarray(isf.phase["n1"])
        assert np.asarray(isf.value["n1"]) == pytest.approx(ring_isf(x), rel=2e-3, abs=2e12)


def test_isf_sign_follows_the_phase():
    isf = noise.isf_from_run(*kicked_ring(isf=lambda x: -ring_isf(x)), VDD, PERIOD)
    x = np.asarray(isf.phase["n1"])
    assert np.asarray(isf.value["n1"]) == pytest.approx(-ring_isf(x), rel=2e-3, abs=2e12)


def test_isf_refuses_a_run_without_clean_crossings():
    t, waves, kicks, charges = kicked_ring()
    stop = kicks[5][0]
    short = {k: v[t < stop] for k, v in waves.items()}
    with pytest.raises(ValueError):
        noise.isf_from_run(t[t < stop], short, kicks, charges, VDD, PERIOD)


def test_white_source_through_known_transfer():
    loop = noise.SampledLoop(**LOOP)
    f = np.geomspace(1e4, 1e6, 5)
    # far inside the loop the sampled input reaches the output whole
    variance = 1e-6
    out = loop.sampled(f, variance)
    assert out == pytest.approx(2 * variance / LOOP["f_ref"], rel=1e-2)
    # far outside it a disturbance passes untouched
    f = np.array([100e3, 2e9])
    flat = loop.disturbance(np.array([2e9]), lambda x: np.full(np.size(x), 1e-14),
                            aliases=0)
    assert flat[0] == pytest.approx(1e-14, rel=1e-2)


def test_sampled_loop_matches_the_alias_sum():
    loop = noise.SampledLoop(**LOOP)
    f = np.array([1e6, 10e6, 60e6, 120e6])
    k = np.arange(-4000, 4001)
    alias = np.array([np.sum(loop.continuous(x - k * LOOP["f_ref"])) for x in f])
    assert loop.open_loop(f) == pytest.approx(alias, rel=2e-3)
    # at low offsets the continuous loop of autssp/linear.py
    g = linear.open_loop(1e6, LOOP["k_pd"], LOOP["k_vco"], LOOP["r1"], LOOP["c1"],
                         LOOP["c2"], LOOP["f_ref"])
    assert abs(loop.open_loop(1e6)[0]) == pytest.approx(abs(g), rel=1e-2)


def test_closed_loop_step_matches_linear():
    loop = noise.SampledLoop(**LOOP)
    step = linear.step_response(LOOP["k_pd"], LOOP["k_vco"], LOOP["r1"], LOOP["c1"],
                                LOOP["c2"], LOOP["f_ref"], LOOP["tau_p"], 1.0, 30)
    t = 1 / LOOP["f_ref"]
    closed = loop.phi - LOOP["k_pd"] * t * np.outer(loop.gamma, loop.c)
    x = np.array([0.0, 0.0, 1.0])
    ours = []
    for _ in range(30):
        ours.append(x[2])
        x = closed @ x
    assert np.array(ours) == pytest.approx(step, abs=1e-9)
    assert loop.stable()


def test_unstable_loop_is_reported():
    loop = noise.SampledLoop(**dict(LOOP, k_pd=200e-6))
    assert not loop.stable()
    assert np.max(np.abs(loop.poles())) > 1


def test_pump_white_noise_is_its_charge_variance():
    loop = noise.SampledLoop(**LOOP)
    level = 1e-22                                           # A^2/Hz
    f = np.array([1e6, 30e6, 110e6])
    ours = loop.pump(f, lambda x: np.full(np.size(x), level))
    t = 1 / LOOP["f_ref"]
    variance = level / 2 * LOOP["tau_p"] / (LOOP["k_pd"] * t) ** 2
    assert ours == pytest.approx(loop.sampled(f, variance), rel=1e-2)


def test_filter_resistor_inside_its_pole():
    loop = noise.SampledLoop(**LOOP)
    f = np.array([1e5])
    share = LOOP["c1"] / (LOOP["c1"] + LOOP["c2"])
    expect = 4 * noise.BOLTZMANN * 300 * LOOP["r1"] * (share * LOOP["k_vco"] / f) ** 2
    assert loop.filter_resistor(f, 300) == pytest.approx(expect, rel=1e-3)


def test_rms_jitter_of_a_flat_spectrum():
    f = noise.band_grid()
    level = 1e-13
    expect = math.sqrt(level * (noise.BAND[1] - noise.BAND[0])) / (2 * math.pi * 7.75e9)
    assert noise.rms_jitter(f, np.full(f.size, level), 7.75e9) == pytest.approx(expect,
                                                                                rel=1e-4)
    # four times the power, twice the jitter
    assert noise.rms_jitter(f, np.full(f.size, 4 * level), 7.75e9) == pytest.approx(
        2 * expect, rel=1e-4)


def test_rms_jitter_refuses_short_grid_and_bad_values():
    f = np.geomspace(2e6, 125e6, 50)
    with pytest.raises(ValueError):
        noise.rms_jitter(f, np.ones(f.size), 7.75e9)
    f = noise.band_grid()
    bad = np.ones(f.size)
    bad[10] = np.nan
    with pytest.raises(ValueError):
        noise.rms_jitter(f, bad, 7.75e9)


def test_split_psd_white_and_flicker():
    f = np.geomspace(1e3, 1e11, 41)
    psd = 1e-24 + 1e-17 / f
    white, flicker = noise.split_psd(f, psd, 7.75e9)
    assert white == pytest.approx(1e-24 + 1e-17 / 7.75e9, rel=1e-3)
    assert flicker(np.array([1e5]))[0] == pytest.approx(1e-22, rel=2e-2)
    # below the sweep the 1/f slope continues
    assert flicker(np.array([1e2]))[0] == pytest.approx(1e-19, rel=5e-2)


def test_ring_spectrum_of_a_flat_isf():
    isf = noise.Isf(period=PERIOD, phase={"n1": [0.0, 0.5]}, value={"n1": [2e14, 2e14]},
                    folds={"n1": 1.0}, residual=0.0)
    device = noise.Device("n1", "n1", "n3", "vss", "vss", "nmos_lvt", "L=40n nfin=24")
    reps = [noise.Replica(f"ring/n1/{j}", device, 0, 0, 0, 0)
            for j in range(noise.BIAS_POINTS)]
    f = np.geomspace(1e3, 1e11, 41)
    psd = {j: np.full(f.size, 1e-23) for j in range(noise.BIAS_POINTS)}
    grid = np.array([1e6])
    white, flicker, _ = noise.ring_spectrum(isf, reps, {"n1": ("n1", "vss")}, f, psd,
                                            7.75e9, grid)
    assert white[0] == pytest.approx(4e28 * 1e-23 / (2 * math.pi * 1e6) ** 2, rel=1e-9)
    assert flicker[0] == pytest.approx(0.0, abs=1e-30)


NETLIST = """* two cells
.subckt inv A Y VDD VSS
Np Y A VDD VDD pmos_lvt L=20n nfin=2 ; pull-up
Nn Y A mid VSS nmos_lvt L=20n
+ nfin=2
Nt mid B VSS VSS nmos_lvt L=20n nfin=4
C1 Y VSS 1f
.ends inv
"""


def test_devices_and_exposed_ports():
    devs = noise.devices(NETLIST, "inv")
    assert [d.name for d in devs] == ["np", "nn", "nt"]
    assert devs[1].params == "L=20n nfin=2"
    assert (devs[1].drain, devs[1].gate, devs[1].source) == ("y", "a", "mid")
    drivers, series = noise.buffer_members(devs, "y")
    assert [d.name for d in drivers] == ["np", "nn"]
    assert [d.name for d in series] == ["nt"]
    text = noise.exposed_subckt(NETLIST, "inv", "inv_x", ["mid"])
    assert text.splitlines()[0] == ".subckt inv_x A Y VDD VSS mid"
    with pytest.raises(SimError):
        noise.devices(NETLIST, "nand")


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tnoise
\t2\tonoise_nr0\tnoise
Values:
 0\t1.000000e+03
\t2.0e-12
\t1.0e-12
 1\t1.000000e+04
\t3.0e-12
\t1.5e-12
"""


def test_read_raw(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW)
    v = noise.read_raw(path)
    assert v["frequency"] == pytest.approx([1e3, 1e4])
    assert v["onoise_nr0"] == pytest.approx([1e-12, 1.5e-12])


def test_read_raw_refuses_garbled_input(tmp_path):
    path = tmp_path / "b.raw"
    path.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises((SimError, IndexError)):
        noise.read_raw(path)
    path.write_text("garbage\n")
    with pytest.raises(SimError):
        noise.read_raw(path)


def test_buffer_edge_jitter_of_a_constant_current():
    device = noise.Device("np", "y", "a", "vdd", "vdd", "pmos_lvt", "L=20n nfin=2")
    reps = [noise.Replica(f"out/y/np/{j}", device, 0, 0, 0, 0)
            for j in range(noise.EDGE_POINTS)]
    f = np.geomspace(1e3, 1e11, 41)
    level = 4e-23
    psd = {j: np.full(f.size, level) for j in range(noise.EDGE_POINTS)}
    current = {j: -50e-6 for j in range(noise.EDGE_POINTS)}
    ramp = 10e-12
    edges = {("out", "y"): (ramp, 0.0, ["np"])}
    out = noise.buffer_jitter(reps, f, psd, current, edges, 7.75e9, np.array([1e6]))
    white, flicker = out["out"]
    assert white == pytest.approx(level / 2 * ramp / 50e-6 ** 2, rel=1e-9)
    assert flicker[0] == pytest.approx(0.0, abs=1e-40)
    # twice the current, a quarter of the variance
    current = {j: -100e-6 for j in range(noise.EDGE_POINTS)}
    out = noise.buffer_jitter(reps, f, psd, current, edges, 7.75e9, np.array([1e6]))
    assert out["out"][0] == pytest.approx(white / 4, rel=1e-9)


def test_model_bench_prints_the_jitter_only_from_a_stable_loop(monkeypatch, tmp_path,
                                                                 capsys):
    from pathlib import Path
    from types import SimpleNamespace
    from autssp import bench_model, blocks, cosim
    from autssp.cosim import ColdStart
    from autssp.loop import Params
    params = Params.from_json(Path(__file__).resolve().parent / "cases" / "plan_params.json")
    starts = {}
    for n in range(16, 32):
        band, v = linear.mid_range_band(params, n * params.f_ref)
        starts[n] = ColdStart(n_div=n, lock_time=2.5e-6, vctrl=v, band=band, cal_fail=False)
    monkeypatch.setattr(blocks, "measure", lambda c, folder, bands=None: params)
    monkeypatch.setattr(cosim, "cold_starts", lambda path, folder, ratios, seed=1: starts)
    seen = []

    def fake(c, folder, p, band, gains, log):
        seen.append((band, gains.f_out))
        return result

    monkeypatch.setattr(noise, "jitter", fake)
    for result, expect in ((2.5e-12, ["jitter_ps = 2.5"]), (None, [])):
        bench_model.main(SimpleNamespace(dir=tmp_path))
        out = capsys.readouterr().out.splitlines()
        assert [x for x in out if x.startswith("jitter_ps")] == expect
    assert seen[0] == (starts[31].band, 31 * params.f_ref)

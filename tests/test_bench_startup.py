import numpy as np
import pytest

from autssp import bench_startup
from autssp.sim import SimError

T = np.linspace(0.0, 1e-6, 20001)
TAU = 40e-9


def approach(start, final, t0, tau=TAU):
    """A first-order approach to `final` from `start`, beginning at t0."""
    return np.where(T < t0, start, final + (start - final) * np.exp(-(T - t0) / tau))


def test_settle_time_of_an_exponential():
    # 1% of a full step takes ln(100) time constants
    y = approach(0.0, 0.35, 100e-9)
    got = bench_startup.settle_time(T, [y], [0.35], [0.0035], 100e-9, 900e-9)
    assert got == pytest.approx(np.log(100) * TAU, rel=2e-3)


def test_settle_time_takes_the_slower_waveform():
    fast = approach(0.0, 0.35, 100e-9)
    slow = approach(0.0, 0.35, 100e-9, tau=2 * TAU)
    got = bench_startup.settle_time(T, [fast, slow], [0.35, 0.35], [0.0035, 0.0035],
                                    100e-9, 900e-9)
    assert got == pytest.approx(np.log(100) * 2 * TAU, rel=2e-3)


def test_settle_time_from_above_and_after_an_overshoot():
    down = approach(0.6, 0.35, 0.0)
    assert bench_startup.settle_time(T, [down], [0.35], [0.0025], 0.0, 900e-9) == \
        pytest.approx(np.log(100) * TAU, rel=2e-3)
    # a late excursion counts, not the first entry into the band
    y = approach(0.0, 0.35, 0.0) + np.where((T > 400e-9) & (T < 410e-9), 0.01, 0.0)
    got = bench_startup.settle_time(T, [y], [0.35], [0.0035], 0.0, 900e-9)
    assert 410e-9 <= got <= 410e-9 + 1e-10


def test_settle_time_counts_from_its_start():
    y = approach(0.0, 0.35, 100e-9)
    a = bench_startup.settle_time(T, [y], [0.35], [0.0035], 100e-9, 900e-9)
    b = bench_startup.settle_time(T, [y], [0.35], [0.0035], 50e-9, 900e-9)
    assert b - a == pytest.approx(50e-9, rel=1e-3)


def test_settle_time_is_zero_when_settled_from_the_start():
    y = np.full_like(T, 0.35)
    assert bench_startup.settle_time(T, [y], [0.35], [0.0035], 0.0, 900e-9) == 0.0


def test_settle_time_fails_when_never_settled():
    y = approach(0.0, 0.35, 100e-9, tau=400e-9)
    with pytest.raises(SimError):
        bench_startup.settle_time(T, [y], [0.35], [0.0035], 100e-9, 500e-9)


@pytest.mark.parametrize("bad", ["short", "nan"])
def test_settle_time_refuses_bad_input(bad):
    y = approach(0.0, 0.35, 100e-9)
    if bad == "short":
        with pytest.raises(SimError):
            bench_startup.settle_time(T, [y], [0.35], [0.0035], 500e-9, 500.01e-9)
    else:
        y[5000] = np.nan
        with pytest.raises(SimError):
            bench_startup.settle_time(T, [y], [0.35], [0.0035], 0.0, 900e-9)


def test_mean_before():
    y = np.where(T < 500e-9, 0.2, 0.4)
    assert bench_startup.mean_before(T, y, 490e-9) == pytest.approx(0.2)
    assert bench_startup.mean_before(T, y, 900e-9) == pytest.approx(0.4)
    with pytest.raises(SimError):
        bench_startup.mean_before(T, y, 0.0)


def test_one_edge_finds_each_hold_edge():
    hold = np.where((T > 500e-9) & (T < 800e-9), 0.7, 0.0)
    rise = bench_startup.one_edge(T, hold, 0.35, "rise")
    fall = bench_startup.one_edge(T, hold, 0.35, "fall")
    assert 500e-9 <= rise <= 500.05e-9
    assert 800e-9 - 0.05e-9 <= fall <= 800e-9
    with pytest.raises(SimError):
        bench_startup.one_edge(T, np.zeros_like(T), 0.35, "rise")
    twice = hold + np.where((T > 850e-9) & (T < 900e-9), 0.7, 0.0)
    with pytest.raises(SimError):
        bench_startup.one_edge(T, twice, 0.35, "rise")


# ---- the bench's runs: a failed one keeps the others' figures and still fails the bench

class FakeCorner:
    name = "tt"
    dir = None
    pdk_root = None

    def describe(self):
        return "corner tt"


RAMP = {"bias": 170e-9, "precharge": 40e-9, "on": 30e-6, "off": 0.01e-6, "step": -0.05e-3,
        "vmid": 0.37, "vmr": 0.371}


def fake_runs(monkeypatch, fail=(), rout=120.0):
    def transient(c):
        if "ramp" in fail:
            raise SimError("startup.log: timestep too small")
        return RAMP

    def dc_runs(c):
        if "dc" in fail:
            raise SimError("startup_dc.log: singular matrix")
        return rout, 0.5e-9

    def from_high(c):
        if "high" in fail:
            raise SimError("startup_high.log: timestep too small")
        return 50e-9

    monkeypatch.setattr(bench_startup, "transient", transient)
    monkeypatch.setattr(bench_startup, "dc_runs", dc_runs)
    monkeypatch.setattr(bench_startup, "from_high", from_high)


def printed(text):
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1])
            for ln in text.splitlines() if " = " in ln}


def test_every_figure_printed_when_every_run_passes(monkeypatch, capsys):
    fake_runs(monkeypatch)
    bench_startup.main(FakeCorner())
    got = printed(capsys.readouterr().out)
    assert got["startup_ns"] == pytest.approx(210.0)
    assert got["vmid_rout_ohm"] == pytest.approx(120.0)
    assert got["precharge_leak_na"] == pytest.approx(0.5)
    assert got["precharge_high_ns"] == pytest.approx(50.0)
    assert len(got) == 9


def test_last_run_failing_keeps_the_earlier_figures(monkeypatch, capsys):
    fake_runs(monkeypatch, fail=("high",))
    with pytest.raises(SimError, match="precharge from vdd.*timestep too small"):
        bench_startup.main(FakeCorner())
    out = capsys.readouterr()
    got = printed(out.out)
    assert got["startup_ns"] == pytest.approx(210.0)
    assert got["vmid_rout_ohm"] == pytest.approx(120.0)
    assert "precharge_high_ns" not in got
    assert "precharge from vdd run failed" in out.err


def test_first_run_failing_still_runs_the_others(monkeypatch, capsys):
    fake_runs(monkeypatch, fail=("ramp", "high"))
    with pytest.raises(SimError, match="2 of 3 runs failed") as e:
        bench_startup.main(FakeCorner())
    assert "supply ramp" in str(e.value) and "precharge from vdd" in str(e.value)
    got = printed(capsys.readouterr().out)
    assert set(got) == {"vmid_rout_ohm", "precharge_leak_na"}


def test_a_figure_that_is_not_finite_fails_its_run(monkeypatch, capsys):
    fake_runs(monkeypatch, rout=float("nan"))
    with pytest.raises(SimError, match="buffer and switches"):
        bench_startup.main(FakeCorner())
    got = printed(capsys.readouterr().out)
    assert "vmid_rout_ohm" not in got and got["precharge_high_ns"] == pytest.approx(50.0)


def test_the_command_exits_nonzero_with_the_reason(monkeypatch, capsys):
    from autssp import bench
    fake_runs(monkeypatch, fail=("high",))
    monkeypatch.setattr(bench, "Corner", FakeCorner)
    monkeypatch.setattr(bench, "write_spiceinit", lambda folder, root: None)
    assert bench.main(["startup"]) == 1
    out = capsys.readouterr()
    assert printed(out.out)["startup_ns"] == pytest.approx(210.0)
    assert "bench startup failed" in out.err and "timestep too small" in out.err


SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    text = text.lower()
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def breakpoints(deck):
    """Every corner of the deck's PULSE sources that start at 0 V."""
    times = []
    for line in deck.splitlines():
        if "PULSE(0 " not in line:
            continue
        args = [number(x) for x in line.split("PULSE(")[1].rstrip(")").split()]
        _, _, delay, rise, fall, width, period, count = args
        for k in range(int(count)):
            start = delay + k * period
            times += [start, start + rise, start + rise + width, start + rise + width + fall]
    return np.unique(times)


def decks_of(monkeypatch, tmp_path):
    decks = {}

    def run(folder, name, deck):
        decks[name] = deck
        raise SimError("stopped before ngspice")

    monkeypatch.setattr(bench_startup, "run", run)
    c = FakeCorner()
    c.dir, c.vdd, c.header, c.netlist = tmp_path, 0.7, "header.spice", "cells.spice"
    for step in (bench_startup.transient, bench_startup.from_high):
        with pytest.raises(SimError, match="stopped"):
            step(c)
    return decks


def gap_after(times, start, span):
    eps = 1e-14
    inside = times[(times >= start - eps) & (times <= start + span + eps)]
    assert inside.size > 1 and inside[0] <= start + eps and inside[-1] >= start + span - eps
    return np.max(np.diff(inside))


def test_the_decks_hold_the_step_short_after_each_hold_rise(monkeypatch, tmp_path):
    decks = decks_of(monkeypatch, tmp_path)
    assert "@" not in decks["startup"]
    span = bench_startup.WAKE_SPAN
    assert span >= 2e-9
    ramp = breakpoints(decks["startup"])
    assert gap_after(ramp, 499.99e-9, 150e-12) <= 4.01e-12
    assert gap_after(ramp, 499.99e-9, span) <= 10.01e-12
    assert gap_after(ramp, 799.99e-9, 150e-12) <= 4.01e-12
    high = breakpoints(decks["startup_high"])
    hold = bench_startup.HIGH_HOLD
    assert gap_after(high, hold - 10e-12, 150e-12) <= 4.01e-12
    assert gap_after(high, hold - 10e-12, span) <= 10.01e-12


def test_the_ramp_deck_carries_every_load_of_the_bias(monkeypatch, tmp_path):
    deck = decks_of(monkeypatch, tmp_path)["startup"]
    core = (bench_startup.ROOT / "spice" / "autssp_core.sp").read_text()
    users = {ln.split()[-1] for ln in core.splitlines()
             if ln.startswith("X") and {"NB", "PB", "VREF"} & set(ln.split()[1:-1])}
    on_bench = {ln.split()[-1] for ln in deck.splitlines() if ln.startswith("X")}
    assert {"lockdet", "sscp", "vmidbuf", "bias"} <= users <= on_bench

import numpy as np
import pytest

from autssp import bench_pump


def square(t, start, width, amplitude, floor=0.0):
    """A current of `amplitude` from start to start + width on a constant floor."""
    return np.where((t >= start) & (t < start + width), amplitude, 0.0) + floor


T = np.linspace(0, 40e-9, 40001)


def test_pulse_charge_known():
    i = square(T, 10e-9, 0.3e-9, 38e-6) + square(T, 20e-9, 0.3e-9, 38e-6)
    q = bench_pump.pulse_charges(T, i, [9.99e-9, 19.99e-9], 1e-9, 1.5e-9)
    assert q == pytest.approx([11.4e-15, 11.4e-15], rel=1e-3)


def test_pulse_charge_scales_and_signs():
    one = bench_pump.pulse_charges(T, square(T, 10e-9, 0.3e-9, 38e-6), [9.99e-9], 1e-9, 1.5e-9)
    two = bench_pump.pulse_charges(T, square(T, 10e-9, 0.6e-9, 38e-6), [9.99e-9], 1e-9, 1.5e-9)
    down = bench_pump.pulse_charges(T, square(T, 10e-9, 0.3e-9, -38e-6), [9.99e-9], 1e-9,
                                    1.5e-9)
    assert two[0] == pytest.approx(2 * one[0], rel=1e-3)
    assert down[0] == pytest.approx(-one[0], rel=1e-3)


def test_pulse_charge_removes_the_floor():
    # a steady leak between pulses is not charge of the pulse
    i = square(T, 10e-9, 0.3e-9, 38e-6, floor=2e-6)
    q = bench_pump.pulse_charges(T, i, [9.99e-9], 1e-9, 1.5e-9)
    assert q[0] == pytest.approx(11.4e-15, rel=1e-3)


@pytest.mark.parametrize("t, i, rises", [
    (T, square(T, 10e-9, 0.3e-9, 1e-6), [39.5e-9]),        # window past the run's end
    (T, square(T, 10e-9, 0.3e-9, 1e-6), [0.5e-9]),         # baseline before the start
    (T, square(T, 10e-9, 0.3e-9, 1e-6)[:-1], [10e-9]),     # lengths differ
    (T, np.full(T.size, np.nan), [10e-9]),                 # not finite
    (T, ["a"] * T.size, [10e-9]),                          # text
    (T[::-1], square(T, 10e-9, 0.3e-9, 1e-6), [10e-9]),    # time running backwards
    (T, square(T, 10e-9, 0.3e-9, 1e-6), []),               # no pulse
])
def test_pulse_charge_refuses(t, i, rises):
    with pytest.raises(ValueError):
        bench_pump.pulse_charges(t, i, rises, 1e-9, 1.5e-9)


def test_pulse_figures(monkeypatch, capsys):
    class Corner:
        mmseeds = 0
        netlist = "cells.sp"

    monkeypatch.setattr(bench_pump, "_session", lambda c, name, cells: (
        ([1.0], [1.0]), ([1.0], [1.0])))
    monkeypatch.setattr(bench_pump, "_pulsed", lambda c, name, cells: (9.0e-15, 10.0e-15))
    bench_pump.main(Corner())
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["pulse_up_fc"]) == pytest.approx(9.0)
    assert float(out["pulse_dn_fc"]) == pytest.approx(10.0)
    assert float(out["pulse_mismatch_pct"]) == pytest.approx(100 * 1.0 / 9.5, rel=1e-4)


def test_breakpoints_cover_every_edge():
    text = bench_pump._breakpoints()
    points = np.array([float(x) for x in text.replace("+", " ").replace("(", " ").replace(")", " ")
                       .split() if x[0].isdigit() and "e" in x])
    starts = bench_pump.PULSE_START + bench_pump.PULSE_PERIOD * np.arange(bench_pump.PULSE_COUNT)
    for edge in np.concatenate((starts, starts + 320e-12)):
        near = points[(points > edge - 1e-12) & (points < edge + 30e-12)]
        assert near.size >= 15

import re

import numpy as np
import pytest

from autssp import bench_det
from autssp.sim import SimError

NETLIST = """\
* one cell
.subckt inv VDD VSS A Y
Np Y A VDD VDD pmos_lvt l=20n nfin=2
Nn Y A VSS VSS nmos_lvt l=20n nfin=1
.ends inv

* another
.subckt buf VDD VSS A Y
Xa VSS VDD A B INVx1_ASAP7_75t_L
Nn Y B VSS VSS nmos_lvt l=40n nfin=4
.ends buf
"""


def test_subckt_takes_one_definition():
    block = bench_det.subckt(NETLIST, "buf")
    assert block.splitlines()[0].startswith(".subckt buf")
    assert block.splitlines()[-1] == ".ends buf"
    assert "Np" not in block


@pytest.mark.parametrize("text", [NETLIST.replace(".subckt inv", ".subckt inx"),
                                  NETLIST + NETLIST])
def test_subckt_missing_or_twice_fails(text):
    with pytest.raises(ValueError):
        bench_det.subckt(text, "inv")


def test_renamed_keeps_ports_and_devices():
    block = bench_det.renamed(bench_det.subckt(NETLIST, "inv"), "inv", "inv_s3")
    lines = block.splitlines()
    assert lines[0] == ".subckt inv_s3 VDD VSS A Y"
    assert lines[-1] == ".ends inv_s3"
    assert lines[1:-1] == bench_det.subckt(NETLIST, "inv").splitlines()[1:-1]


def test_seed_cells_draw_per_seed_and_repeat(tmp_path):
    a = bench_det.seed_cells(NETLIST, ("inv", "buf"), [1, 2], 0.03, tmp_path / "a.sp")
    b = bench_det.seed_cells(NETLIST, ("inv", "buf"), [1, 2], 0.03, tmp_path / "b.sp")
    text = a.read_text()
    assert text == b.read_text()
    for name in ("inv_s1", "buf_s1", "inv_s2", "buf_s2"):
        assert f".subckt {name} " in text
    # every transistor gets its own draw, the kit instance none
    draws = [float(x) for x in re.findall(r"delvtrand=(\S+)", text)]
    assert len(draws) == 6 and len(set(draws)) == 6
    assert "INVx1_ASAP7_75t_L delvtrand" not in text


EDGES = 0.5e-9 + bench_det.T_REF * np.arange(3)


def test_mean_of_a_ramp_and_too_few_points():
    t = np.linspace(0, 1e-9, 11)
    assert bench_det._mean(t, 0.1 + t * 1e8) == pytest.approx(0.15)
    with pytest.raises(SimError):
        bench_det._mean(t[:1], t[:1])


def test_sigma_is_in_millivolts_and_sample_based():
    assert bench_det.sigma_mv([0.001, -0.001]) == pytest.approx(np.sqrt(2))


def _pulses(t, starts, stops):
    v = np.zeros_like(t)
    for a, b in zip(starts, stops):
        v[(t >= a) & (t < b)] = 0.7
    return v


def test_window_reads_switch_and_latch_after_each_edge():
    t = np.linspace(0, 3 * bench_det.T_REF, 40001)
    e = EDGES[:2]
    w = {"v(x0.w)": _pulses(t, e + 0.6e-9, e + 0.9e-9),
         "v(x0.wl)": _pulses(t, e + 0.62e-9, e + 0.92e-9)}
    rows = bench_det._window(t, w, 0.7, e)
    assert rows[:, 0] == pytest.approx([0.62e-9] * 2, abs=2e-12)
    assert rows[:, 1] == pytest.approx([0.9e-9] * 2, abs=2e-12)


def test_window_missing_in_a_cycle_fails():
    t = np.linspace(0, 3 * bench_det.T_REF, 40001)
    e = EDGES[:2]
    w = {"v(x0.w)": _pulses(t, e[:1] + 0.6e-9, e[:1] + 0.9e-9),
         "v(x0.wl)": _pulses(t, e[:1] + 0.62e-9, e[:1] + 0.92e-9)}
    with pytest.raises(SimError):
        bench_det._window(t, w, 0.7, e)


def test_breakpoints_merge_windows_and_rise_in_time():
    text = bench_det._breakpoints([(0.0, 3e-12, 1e-12), (2e-12, 4e-12, 1e-12)])
    values = re.findall(r"(\S+) (\S+)", text.split("PWL(")[1].split(")")[0])
    times = [float(t) for t, _ in values]
    assert times == pytest.approx([0, 1e-12, 2e-12, 3e-12, 4e-12])
    assert all(b > a for a, b in zip(times, times[1:]))


def test_ladder_bracket_is_the_switch():
    levels = [0.01, 0.02, 0.03, 0.04, 0.05]
    assert bench_det.ladder_bracket(levels, [0, 0, 1, 1, 1]) == pytest.approx((0.02, 0.03))
    assert bench_det.ladder_bracket(levels[:2], [False, True]) == pytest.approx((0.01, 0.02))


@pytest.mark.parametrize("levels, high", [
    ([0.01, 0.02, 0.03], [1, 1, 1]),            # no low read
    ([0.01, 0.02, 0.03], [0, 0, 0]),            # no high read
    ([0.01, 0.02, 0.03], [1, 0, 0]),            # switched the wrong way
    ([0.01, 0.02, 0.03, 0.04], [0, 1, 0, 1]),   # switches three times
    ([0.03, 0.02, 0.01], [0, 1, 1]),            # levels falling
    ([0.01, 0.02], [0, 1, 1]),                  # reads and levels differ
])
def test_ladder_bracket_garbled_fails(levels, high):
    with pytest.raises(ValueError):
        bench_det.ladder_bracket(levels, high)


def test_ladder_threshold_narrows_to_the_switch(monkeypatch):
    true = 0.0731
    runs = []

    def fake(c, folder, kit, name, levels, window):
        runs.append(list(levels))
        return [v > true for v in levels]

    monkeypatch.setattr(bench_det, "ladder_run", fake)
    got = bench_det.ladder_threshold(None, None, None, 1e-9)
    width = (bench_det.LADDER_SPAN[1] - bench_det.LADDER_SPAN[0]) / (
        bench_det.LADDER_COPIES + 1) ** bench_det.LADDER_ROUNDS
    assert abs(got - true) <= width / 2
    assert len(runs) == bench_det.LADDER_ROUNDS
    assert runs[0][0] == bench_det.LADDER_SPAN[0] and runs[0][-1] == bench_det.LADDER_SPAN[1]
    assert all(len(r) == bench_det.LADDER_COPIES for r in runs[1:])


def test_ladder_threshold_outside_the_span_fails(monkeypatch):
    monkeypatch.setattr(bench_det, "ladder_run",
                        lambda c, folder, kit, name, levels, window: [True] * len(levels))
    with pytest.raises(SimError):
        bench_det.ladder_threshold(None, None, None, 1e-9)

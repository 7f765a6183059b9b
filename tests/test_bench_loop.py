"""The loop bench's own readers and breakpoint placement, on known inputs."""
from pathlib import Path

import numpy as np
import pytest

from autssp import bench_loop as bl

CASES = Path(__file__).resolve().parent / "cases"
EDGES = {"rise": (50e-12, 54e-12), "fall": (52e-12, 56e-12), "end": (262e-12, 262e-12),
         "back": (278e-12, 278e-12)}


def test_operating_point_reads_the_initial_solution():
    op = bl._operating_point((CASES / "ngspice_clean.log").read_text())
    assert op == {"vdd": 0.7, "xcore.vsam": 0.35012}


def test_operating_point_of_a_log_without_one():
    assert bl._operating_point("No. of Data Rows : 3\n") == {}


def test_nodeset_leaves_the_ic_nets_alone():
    text = bl._nodeset({"vdd": 0.7, "xcore.vctrl": 0.35, "xcore.vsam": 0.1})
    assert "v(vdd)=0.7" in text and "v(xcore.vsam)=0.1" in text
    assert "xcore.vctrl" not in text


def test_windows_cover_every_group_of_every_period():
    tref0, tstop = 6e-9, 6e-9 + 3 * bl.T_REF
    spans = bl._windows(EDGES, tref0, tstop, bl.T_REF, 1.0)
    assert len(spans) == 3 * 4
    for k in range(3):
        rise = tref0 + k * bl.T_REF
        want = (rise + 50e-12 - bl.EDGE_LEAD, rise + 54e-12 + bl.EDGE_TRAIL)
        assert any(np.allclose(s, want, rtol=0, atol=1e-18) for s in spans)
        back = rise + bl.T_REF / 2 + 278e-12
        assert any(a < back < b for a, b in spans)


def test_windows_widen_with_the_scale():
    one = bl._windows(EDGES, 6e-9, 10e-9, bl.T_REF, 1.0)[0]
    two = bl._windows(EDGES, 6e-9, 10e-9, bl.T_REF, 2.0)[0]
    assert two[0] < one[0] and two[1] > one[1]


def test_first_pass_covers_the_period_after_its_pulse():
    assert bl._windows(None, 6e-9, 10.5e-9, 1.0, 1.0) == [(6e-9 - 2e-12, 10e-9)]


def test_breakpoints_every_step_inside_the_spans():
    text = bl._breakpoints([(1e-9, 1.004e-9), (2e-9, 2.002e-9)], 1e-12)
    times = [float(x) for x in text.replace("(", " ").replace(")", " ").split()
             if x[0].isdigit() and "e-" in x]
    assert times == pytest.approx([1e-9 + k * 1e-12 for k in range(5)]
                                  + [2e-9 + k * 1e-12 for k in range(3)], abs=1e-16)
    assert text.startswith("Vbrk BRK 0 PWL(") and "Rbrk BRK 0 1G" in text

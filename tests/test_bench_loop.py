"""The loop bench's own readers, breakpoint placement, reference placement and step
error, on known inputs."""
import os
from pathlib import Path

import numpy as np
import pytest

from autssp import bench_loop as bl
from autssp import linear
from autssp.loop import Params, phase_step
from autssp.sim import SimError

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


def test_analysis_time_in_minutes():
    log = "No. of Data Rows : 3495\nTotal analysis time (seconds) = 64.2999\n\nTransient\n"
    assert bl._analysis_minutes(log) == pytest.approx(64.2999 / 60)
    assert bl._analysis_minutes("No. of Data Rows : 3495\n") is None
    assert bl._analysis_minutes("Total analysis time (seconds) = n/a\n") is None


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


def test_first_pass_covers_both_edges_of_its_pulse():
    spans = bl._windows(None, 6e-9, 10.5e-9, 1.0, 1.0)
    want = [(6e-9 - 2e-12, 6e-9 + bl.FIRST_SPAN), (8e-9 - 2e-12, 8e-9 + bl.FIRST_SPAN)]
    assert np.allclose(spans, want, rtol=0, atol=1e-18)
    # every group of the buffer's edges at the slow corner lies within them
    for delay in (66.8e-12, 73.8e-12, 462.1e-12, 512.6e-12):
        assert any(a < 8e-9 + delay < b for a, b in spans)


def test_breakpoints_every_step_inside_the_spans():
    text = bl._breakpoints([(1e-9, 1.004e-9), (2e-9, 2.002e-9)], 1e-12)
    times = [float(x) for x in text.replace("(", " ").replace(")", " ").split()
             if x[0].isdigit() and "e-" in x]
    assert times == pytest.approx([1e-9 + k * 1e-12 for k in range(5)]
                                  + [2e-9 + k * 1e-12 for k in range(3)], abs=1e-16)
    assert text.startswith("Vbrk BRK 0 PWL(") and "Rbrk BRK 0 1G" in text


# ---- reference placement ----

VDD = 0.7
F_OPEN = 7.74e9            # the open pass runs 0.13% slow
D_SAMP, D_REFD, D_DIV = 61e-12, 60e-12, 160e-12
HALF_RAMP = 0.5e-12        # an edge crosses VDD/2 half its ramp after it starts


def trapezoid(t, rises, falls, ramp=1e-12):
    """0 to VDD at each rise, back at each fall, with linear ramps."""
    corners = [(0.0, 0.0)]
    for a, b in zip(rises, falls):
        corners += [(a, 0.0), (a + ramp, VDD), (b, VDD), (b + ramp, 0.0)]
    x, y = zip(*corners)
    return np.interp(t, x, y)


def open_pass(t_stop=12e-9, phase=0.3):
    """An open-loop pass: the ring at F_OPEN, a divider edge every 31 falling crossings,
    reference edges every 4 ns from T_FIRST."""
    t = np.arange(0.0, t_stop, 0.05e-12)
    smp = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (F_OPEN * t + phase))
    falls = (np.arange(int(F_OPEN * t_stop) + 2) + 0.5 - phase) / F_OPEN
    falls = falls[falls > 0]
    div_rise = falls[3::31] + D_DIV
    sources = bl.T_FIRST + bl.T_REF * np.arange(2)
    cks = VDD - trapezoid(t, sources + D_SAMP, sources + D_SAMP + bl.T_REF / 2)
    refd = trapezoid(t, sources + D_REFD, sources + D_REFD + bl.T_REF / 2)
    div = trapezoid(t, div_rise, div_rise + bl.T_REF / 2)
    w = {"xcore.smp": smp, "xcore.cks": cks, "refd": refd, "div": div}
    return t, w, falls, div_rise


@pytest.mark.parametrize("phase", [0.3, 0.05, 0.8])
def test_place_samples_a_crossing_offset_late(phase):
    t, w, falls, div_rise = open_pass(phase=phase)
    tref0, skew = bl._place(t, w, VDD, F_OPEN)
    assert abs(tref0 - bl.T_FIRST) <= bl.T_REF / 2
    # the closed loop's ring runs at 7.75 GHz: its crossings come F_OPEN / F_OUT as late
    scale = F_OPEN / bl.F_OUT
    sample = tref0 + D_SAMP + HALF_RAMP
    crossing = falls[np.argmin(np.abs(falls * scale - sample))] * scale
    assert sample - crossing == pytest.approx(bl.OFFSET, abs=0.05e-12)
    refd = tref0 + D_REFD + HALF_RAMP
    div = (div_rise + HALF_RAMP) * scale
    assert skew == pytest.approx(refd - div[np.argmin(np.abs(div - refd))], abs=0.05e-12)
    assert abs(skew) <= 0.5 / bl.F_OUT + 1e-13


def test_place_without_divider_edges_raises():
    t, w, _, _ = open_pass()
    w["div"] = np.zeros_like(t)
    with pytest.raises((SimError, ValueError)):
        bl._place(t, w, VDD, F_OPEN)


def test_model_bands_stay_in_the_bank():
    assert bl._model_bands(13) == [12, 13, 14]
    assert bl._model_bands(0) == [0, 1]
    assert bl._model_bands(63) == [62, 63]


# ---- step error ----

PARAMS = Params.from_json(CASES / "plan_params.json")


def model_step(first, cycles=56):
    band, _ = linear.mid_range_band(PARAMS, bl.F_OUT)
    return band, phase_step(PARAMS, band, bl.N_DIV, None, first, cycles)


def test_step_error_of_the_model_against_itself_is_zero():
    band, pe = model_step(20e-12)
    lock = float(np.mean(pe[-32:]))
    pe_model, step, error = bl._step_error(PARAMS, band, pe, lock)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert step == pytest.approx(20e-12 - lock)
    assert pe_model[0] == pytest.approx(20e-12, abs=1e-15)


def test_step_error_reads_a_late_difference_as_a_share_of_the_step():
    band, pe = model_step(20e-12)
    other = pe.copy()
    other[1:] += 2e-12                   # same start, 2 ps apart from the next cycle on
    lock = float(np.mean(other[-32:]))
    _, step, error = bl._step_error(PARAMS, band, other, lock)
    assert error == pytest.approx(100 * 2e-12 / step, rel=1e-6)


def test_step_error_needs_40_cycles():
    band, pe = model_step(20e-12, cycles=30)
    with pytest.raises(ValueError):
        bl._step_error(PARAMS, band, pe, 0.0)


def test_failed_block_runs_fail_the_comparison(tmp_path, monkeypatch):
    # outside signoff the child finds no corner and exits non-zero
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    with pytest.raises(SimError, match="block runs failed"):
        bl._fit(tmp_path, [13])
    assert "not run by signoff" in (tmp_path / "blocks.log").read_text()


# ---- the logic's trace ----
# tests/cases/loop_logic.trace was written by benches/loop_logic_top.sv in Icarus alone
# (preset band 13): REFD rising every 4 ns from 6.001 ns, 49 edges; DIV high 1 ns of every
# 4 ns from 0.5 ns; FLLACT high until 0.3 ns after the logic's first FLLCLR; VSOK high from
# 7 ns, so low only at the first edge.

TRACE = CASES / "loop_logic.trace"
TRACE_EDGES = 6.001e-9 + 4e-9 * np.arange(49)


def test_logic_trace_known_answer():
    trace = bl.read_logic_trace(TRACE, TRACE_EDGES)
    assert len(trace["edge"]) == 49
    assert list(trace["delta"][:4]) == [0, 0, 2, 1]
    figures = bl.logic_figures(trace, 13)
    # the FLLACT read of 1 reaches the detector at edge 3, so its quiet run restarts there
    assert figures["fllact_reads"] == 1
    assert figures["lock_count"] == 45
    assert figures["vsok_high_cycles"] == 48
    assert figures["count_errors"] == 0 and figures["counts_read"] == 46
    assert figures["lock_high"] == 0 and figures["lol_set"] == 0
    assert figures["state_left"] == 0 and figures["band_moved"] == 0
    assert figures["winen_cycles"] == 0


def test_logic_trace_counts_and_reads():
    trace = bl.read_logic_trace(TRACE, TRACE_EDGES)
    trace["delta"][2] = 5          # before the first whole count: not judged
    trace["delta"][10] = 2
    trace["delta"][11] = 0
    trace["read_valid"][20] = 1
    trace["read_value"][20] = 1
    trace["read_valid"][21] = 0    # a read of 1 that is masked does not count
    trace["read_value"][21] = 1
    figures = bl.logic_figures(trace, 13)
    assert figures["count_errors"] == 2
    assert figures["fllact_reads"] == 2
    assert bl.logic_figures(trace, 12)["band_moved"] == 1
    trace["state"][30] = 7         # CHECK
    assert bl.logic_figures(trace, 13)["state_left"] == 1


def test_logic_trace_against_wrong_edges():
    # REFD's falling edges, every other edge, one edge short, one edge too many
    for edges in (TRACE_EDGES + 2e-9, TRACE_EDGES[::2], TRACE_EDGES[:-1],
                  np.append(TRACE_EDGES, TRACE_EDGES[-1] + 4e-9)):
        with pytest.raises(SimError):
            bl.read_logic_trace(TRACE, edges)
    # within the allowed skew of the waveform's crossing
    assert len(bl.read_logic_trace(TRACE, TRACE_EDGES + 5e-12)["edge"]) == 49


@pytest.mark.parametrize("garble", ["missing", "empty", "no header", "letters", "short row",
                                    "negative", "edges swapped", "header only"])
def test_logic_trace_garbled(tmp_path, garble):
    lines = TRACE.read_text().splitlines()
    rows = [ln for ln in lines if ln and ln[0].isdigit()]
    header = lines[1]
    path = tmp_path / "loop.trace"
    edges = TRACE_EDGES
    if garble == "missing":
        path = tmp_path / "none.trace"
    elif garble == "empty":
        path.write_text("")
    elif garble == "no header":
        path.write_text("\n".join(rows) + "\n")
    elif garble == "letters":
        path.write_text("\n".join([header] + rows[:5] + [rows[5].replace(" 1 ", " x ", 1)]
                                  + rows[6:]) + "\n")
    elif garble == "short row":
        path.write_text("\n".join([header] + rows[:7] + [rows[7].rsplit(" ", 1)[0]]
                                  + rows[8:]) + "\n")
    elif garble == "negative":
        path.write_text("\n".join([header] + rows[:3] + [rows[3].replace(" 1 ", " -1 ", 1)]
                                  + rows[4:]) + "\n")
    elif garble == "edges swapped":
        path.write_text("\n".join([header, rows[1], rows[0]] + rows[2:]) + "\n")
    elif garble == "header only":
        path.write_text(header + "\n")
        edges = []
    with pytest.raises(SimError):
        bl.read_logic_trace(path, edges)


def test_logic_switch():
    assert bl.logic_wanted({}) is False
    assert bl.logic_wanted({"AUTSSP_LOOP_LOGIC": "on"}) is True
    assert bl.logic_wanted({"AUTSSP_LOOP_LOGIC": "off"}) is False
    assert bl.logic_wanted({}, default="on") is True
    assert bl.logic_wanted({"AUTSSP_LOOP_LOGIC": "off"}, default="on") is False
    for value in ("1", "yes", "ON", ""):
        with pytest.raises(SimError):
            bl.logic_wanted({"AUTSSP_LOOP_LOGIC": value})

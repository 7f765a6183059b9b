"""Tests of the logic's cosimulation: the harness's PFD events, the readers of cocotb's
results and of the cold starts, and the reset test run on the RTL and on a copy whose read
register has lost its reset."""
import json
import math
import sys
from pathlib import Path

import pytest

from autssp import cosim
from autssp.loop import Controls
from autssp.sim import ROOT

sys.path.insert(0, str(ROOT / "benches" / "logic"))
from cold_start import lock_time  # noqa: E402
from harness import Record, pfd_sets  # noqa: E402

NS = 1e-9
PS = 1e-12
PLAN = ROOT / "tests" / "cases" / "plan_params.json"


# PFD events behind the dead zone
def test_late_div_sets_after_the_dead_zone():
    (start, end), = pfd_sets(10 * NS, 11.1 * NS, 1 * NS, 50 * PS)
    assert start == pytest.approx(11.05 * NS)
    assert end == pytest.approx(11.15 * NS)


def test_early_div_sets_before_refd():
    (start, end), = pfd_sets(10 * NS, 10 * NS - 1010 * PS, 1 * NS, 50 * PS)
    assert start == pytest.approx(10 * NS + 40 * PS)
    assert end == pytest.approx(10 * NS + 50 * PS)


def test_edges_inside_the_dead_zone_set_nothing():
    assert pfd_sets(10 * NS, 10.9 * NS, 1 * NS, 50 * PS) == []
    assert pfd_sets(10 * NS, 9.1 * NS, 1 * NS, 50 * PS) == []


# lock time from the records
def record(k, lock):
    return Record(k=k, t_refd=k * 4 * NS, controls=None, vctrl=0.35, phase_error=0.0,
                  f_out=7.75e9, lock=lock, lol=False, done=True, cal_fail=False)


def test_lock_time_is_the_start_of_the_last_locked_stretch():
    flags = [False, True, True, False, False, True, True, True]
    assert lock_time([record(k, f) for k, f in enumerate(flags)]) == pytest.approx(20 * NS)


def test_lock_time_is_none_unless_locked_at_the_end():
    assert lock_time([record(k, f) for k, f in enumerate([True, True, False])]) is None
    assert lock_time([]) is None


# cocotb results
RESULTS = """<testsuites><testsuite name="all">
<testcase name="good" classname="cases"/>
<testcase name="bad" classname="cases"><failure message="LOL not set&#10;more"/></testcase>
<testcase name="broken" classname="cases"><error message="crash"/></testcase>
<testcase name="left" classname="cases"><skipped/></testcase>
</testsuite></testsuites>"""


def test_results_name_each_miss(tmp_path):
    path = tmp_path / "r.xml"
    path.write_text(RESULTS)
    cases = cosim.read_results(path)
    assert [(c.name, c.passed) for c in cases] == [
        ("good", True), ("bad", False), ("broken", False), ("left", False)]
    assert cases[1].message == "LOL not set"


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites/>"])
def test_garbled_or_empty_results_fail(tmp_path, text):
    path = tmp_path / "r.xml"
    path.write_text(text)
    with pytest.raises(cosim.CosimError):
        cosim.read_results(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_results(tmp_path / "none.xml")


# frequency error at hand-over
F_REF = 250e6


def handover_records(steps, n_div=31):
    """Records of (SSEN, DZW, f - N f_ref) each period."""
    out = []
    for k, (ssen, dzw, error) in enumerate(steps):
        controls = Controls(band=16, n_div=n_div, hold=False, fllen=True, dzw=dzw, ssen=ssen)
        out.append(Record(k=k, t_refd=k * 4 * NS, controls=controls, vctrl=0.35,
                          phase_error=0.0, f_out=n_div * F_REF + error, lock=False, lol=False,
                          done=False, cal_fail=False))
    return out


def test_handover_reads_the_period_before_each_rise():
    steps = [(False, False, 9e6), (False, False, 2.5e6), (True, False, 0.4e6),
             (True, False, -1.5e6), (True, True, 0.1e6), (True, True, 0.0)]
    errors = cosim.handover(handover_records(steps, n_div=17), F_REF)
    assert errors == {"ssen": pytest.approx(2.5e6), "dzw": pytest.approx(-1.5e6)}


@pytest.mark.parametrize("first, second", [(-3e6, 1e6), (1e6, -3e6)])
def test_handover_keeps_the_largest_of_several_rises(first, second):
    steps = [(False, False, first), (True, True, 0.0), (False, False, second),
             (True, True, 0.0)]
    errors = cosim.handover(handover_records(steps), F_REF)
    assert errors == {"ssen": pytest.approx(-3e6), "dzw": pytest.approx(-3e6)}


def test_handover_without_a_rise_is_none():
    steps = [(False, False, 1e6), (False, False, 0.0)]
    assert cosim.handover(handover_records(steps), F_REF) == {"ssen": None, "dzw": None}
    # high from the first record: no period before it
    assert cosim.handover(handover_records([(True, True, 0.0)]), F_REF) == {
        "ssen": None, "dzw": None}


def test_handover_refuses_garbled_records():
    steps = [(False, False, math.nan), (True, True, 0.0)]
    with pytest.raises(ValueError):
        cosim.handover(handover_records(steps), F_REF)
    with pytest.raises(ValueError):
        cosim.handover(handover_records([(False, False, 0.0)]), 0.0)


# cold starts
HANDOVER = {"ssen": 1.2e6, "dzw": -0.4e6}
GOOD = {"lock_time": 2.5e-6, "vctrl": 0.36, "band": 16, "cal_fail": False,
        "handover": HANDOVER}


def test_cold_starts_read_back(tmp_path):
    path = tmp_path / "c.json"
    path.write_text(json.dumps({
        "31": GOOD,
        "16": {"lock_time": None, "vctrl": 0.1, "band": 0, "cal_fail": True,
               "handover": {"ssen": None, "dzw": None}}}))
    starts = cosim.read_cold_starts(path, [31, 16])
    assert starts[31].lock_time == pytest.approx(2.5e-6) and starts[31].band == 16
    assert starts[31].handover_ssen == pytest.approx(1.2e6)
    assert starts[31].handover_dzw == pytest.approx(-0.4e6)
    assert starts[16].lock_time is None and starts[16].cal_fail
    assert starts[16].handover_ssen is None and starts[16].handover_dzw is None


@pytest.mark.parametrize("data", [
    {"31": GOOD},
    {"31": GOOD, "16": {"vctrl": 0.36, "band": 16, "cal_fail": False, "handover": HANDOVER}},
    {"31": dict(GOOD, vctrl="high"),
     "16": {"lock_time": None, "vctrl": 0.1, "band": 0, "cal_fail": True,
            "handover": HANDOVER}},
    {"31": GOOD, "16": {"lock_time": None, "vctrl": 0.1, "band": 0, "cal_fail": True}},
    {"31": GOOD, "16": dict(GOOD, handover={"ssen": 1e6})},
    {"31": GOOD, "16": dict(GOOD, handover={"ssen": "fast", "dzw": 0.0})},
    {"31": GOOD, "16": dict(GOOD, handover={"ssen": 1e6, "dzw": math.inf})},
    {"31": GOOD, "16": dict(GOOD, handover=[1e6, 0.0])},
])
def test_missing_or_garbled_cold_starts_fail(tmp_path, data):
    path = tmp_path / "c.json"
    path.write_text(json.dumps(data))
    with pytest.raises(cosim.CosimError):
        cosim.read_cold_starts(path, [31, 16])


@pytest.mark.parametrize("ratios", [[], [15], [31, 32]])
def test_cold_starts_refuse_ratios_outside_the_range(tmp_path, ratios):
    with pytest.raises(ValueError):
        cosim.cold_starts(PLAN, tmp_path, ratios)


# the reset test in Icarus
def unknown_outputs(folder, rtl):
    build_dir = cosim.build(folder, rtl)
    cosim.run_module(folder, build_dir, "reset", {})
    return json.loads((Path(folder) / "reset.json").read_text())["unknown_outputs"]


def test_reset_leaves_no_unknown_output(tmp_path):
    assert unknown_outputs(tmp_path, cosim.RTL) == []


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in cosim.RTL.glob("*.sv"):
        text = source.read_text()
        if source.name == "autssp_regs.sv":
            cut = text.replace("      REG_RDATA <= '0;\n    end else begin", "    end else begin")
            assert cut != text
            text = cut
        (rtl / source.name).write_text(text)
    assert unknown_outputs(tmp_path / "run", rtl) == ["REG_RDATA"]

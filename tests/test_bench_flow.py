"""The flow bench's readers of the ORFS reports, on excerpts in tests/cases/flow."""
import shutil
from pathlib import Path

import pytest

from autssp import bench_flow
from autssp.bench_flow import ReportError

CASES = Path(__file__).parent / "cases" / "flow"
REPORTS = "reports/asap7/autssp_logic/base"
LOGS = "logs/asap7/autssp_logic/base"


def flow_folder(tmp_path):
    """A finished flow's folder with the case reports in their places."""
    for name, where in (("5_route_drc.rpt", REPORTS), ("6_finish.rpt", REPORTS),
                        ("6_bench.rpt", REPORTS), ("5_2_route.log", LOGS),
                        ("6_report.json", LOGS)):
        (tmp_path / where).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, tmp_path / where / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers

def test_figures_known_answer(tmp_path):
    values = bench_flow.figures(flow_folder(tmp_path))
    assert values["drc_violations"] == 2
    assert values["antenna_violations"] == 3
    assert values["unrouted_violations"] == 1
    assert values["fanout_violations"] == 2
    assert values["slew_violations"] == 0 and values["cap_violations"] == 0
    assert values["violations"] == 8
    assert values["setup_slack_ns"] == pytest.approx(0.2017899)
    assert values["hold_slack_ns"] == pytest.approx(0.0167348)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.321726)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.0550918)
    assert values["area_um2"] == pytest.approx(374.793)
    assert values["cells"] == 3402
    assert values["power_slow_uw"] == pytest.approx(222)
    assert values["power_fast_uw"] == pytest.approx(303)
    assert values["power_uw"] == pytest.approx(303)


def test_drc_clean_report_is_zero(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    assert bench_flow.drc_count(tmp_path / "drc.rpt") == 0


def test_antenna_takes_last_check():
    assert bench_flow.antenna_nets(CASES / "5_2_route.log") == 3


# worst of the corners, in both orders

def test_worst_slack_in_both_orders():
    slack = {("slow", "setup"): 0.2, ("fast", "setup"): 0.3,
             ("slow", "hold"): 0.05, ("fast", "hold"): 0.01}
    assert bench_flow.worst_of(slack) == {"setup": (0.2, "slow"), "hold": (0.01, "fast")}
    swapped = {(("fast" if c == "slow" else "slow"), k): v for (c, k), v in slack.items()}
    assert bench_flow.worst_of(swapped) == {"setup": (0.2, "fast"), "hold": (0.01, "slow")}


def test_negative_slack_is_worst(tmp_path):
    folder = flow_folder(tmp_path)
    edit(folder / REPORTS / "6_bench.rpt", "slack fast hold 16.7348", "slack fast hold -3.5")
    edit(folder / LOGS / "6_report.json", '"finish__timing__hold__ws": 16.7348',
         '"finish__timing__hold__ws": -3.5')
    assert bench_flow.figures(folder)["hold_slack_ns"] == pytest.approx(-0.0035)


def test_power_takes_the_larger_corner(tmp_path):
    folder = flow_folder(tmp_path)
    edit(folder / REPORTS / "6_finish.rpt", "1.63e-06   3.03e-04", "1.63e-06   1.03e-04")
    values = bench_flow.figures(folder)
    assert values["power_fast_uw"] == pytest.approx(103)
    assert values["power_uw"] == pytest.approx(222)


# missing or garbled input fails

@pytest.mark.parametrize("name, where", [
    ("5_route_drc.rpt", REPORTS), ("6_finish.rpt", REPORTS), ("6_bench.rpt", REPORTS),
    ("5_2_route.log", LOGS), ("6_report.json", LOGS)])
def test_missing_report_fails(tmp_path, name, where):
    folder = flow_folder(tmp_path)
    (folder / where / name).unlink()
    with pytest.raises(ReportError):
        bench_flow.figures(folder)


@pytest.mark.parametrize("name, where, old, new", [
    ("6_bench.rpt", REPORTS, "slack fast hold 16.7348\n", ""),
    ("6_bench.rpt", REPORTS, "unrouted nets 1\n", ""),
    ("6_bench.rpt", REPORTS, "slack slow setup 201.7899", "slack slow setup 201.7x99"),
    ("6_bench.rpt", REPORTS, "slack slow setup 201.7899", "slack slow setup nan"),
    ("6_bench.rpt", REPORTS, "unrouted nets 1", "unrouted nets one"),
    ("6_finish.rpt", REPORTS, "max cap violation count 0", "max cap violation count O"),
    ("6_finish.rpt", REPORTS, "max slew violation count 0\n", ""),
    ("6_finish.rpt", REPORTS, "Corner: fast", "Corner: typical"),
    ("6_finish.rpt", REPORTS, "1.63e-06   3.03e-04", "1.63e-06   3.03e-O4"),
    ("5_2_route.log", LOGS, "Found 3 net", "Found three net"),
    ("5_2_route.log", LOGS, "ANT-0002", "ANT-0009"),
    ("5_route_drc.rpt", REPORTS, "  violation type: Short", "violation of some kind"),
    ("5_route_drc.rpt", REPORTS, "    bbox = ( 4.5", "bbox = ( 4.5"),
    ("6_report.json", LOGS, '"finish__design__instance__count": 3402',
     '"finish__design__instance__count": "many"'),
    ("6_report.json", LOGS, '"finish__timing__setup__ws": 201.79,', ""),
    ("6_report.json", LOGS, "374.793\n}", "374.793\n"),
])
def test_garbled_report_fails(tmp_path, name, where, old, new):
    folder = flow_folder(tmp_path)
    edit(folder / where / name, old, new)
    with pytest.raises(ReportError):
        bench_flow.figures(folder)


def test_corner_slack_must_agree_with_the_flow(tmp_path):
    folder = flow_folder(tmp_path)
    edit(folder / REPORTS / "6_bench.rpt", "slack slow setup 201.7899", "slack slow setup 210.0")
    with pytest.raises(ReportError, match="worst setup slack"):
        bench_flow.figures(folder)

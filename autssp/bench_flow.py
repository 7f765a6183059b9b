"""Bench flow: the logic (rtl/) through the stock ORFS flow on ASAP7 (flow/run.sh), read
from the flow's own reports. `python3 -m autssp.bench_flow`, in $SIGNOFF_DIR.

Prints violations (routing DRC, antenna nets, unrouted nets, max slew, capacitance and
fanout), the worst setup and hold slack over the slow and fast corners and at each, the
cell area and count, and the power at each corner. Exits non-zero when the flow fails or
a report is missing or cannot be read.
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
STAGES = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")


class ReportError(RuntimeError):
    """A flow report that is missing or cannot be read."""


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise ReportError(f"{path}: {e}") from e


def drc_count(path):
    """Violations in the detailed router's DRC report (5_route_drc.rpt, empty when clean).

    Each violation is a line 'violation type: NAME' followed by its indented details."""
    count = 0
    for line in _read(path).splitlines():
        if line.strip().startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line.startswith("    ")):
            raise ReportError(f"{path}: unread line: {line!r}")
    return count


def antenna_nets(path):
    """Nets that break the antenna rule, from the last check_antennas of a log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations", _read(path))
    if not found:
        raise ReportError(f"{path}: no check_antennas result")
    if not found[-1].isdigit():
        raise ReportError(f"{path}: antenna count {found[-1]!r}")
    return int(found[-1])


def electrical_counts(path):
    """Max slew, capacitance and fanout violations of report_metrics (6_finish.rpt)."""
    text = _read(path)
    counts = {}
    for name in ("slew", "cap", "fanout"):
        found = re.findall(rf"^max {name} violation count (.*)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].strip().isdigit():
            raise ReportError(f"{path}: max {name} violation count {found!r}")
        counts[name] = int(found[0])
    return counts


def metrics(path):
    """The flow's final metrics (6_report.json)."""
    try:
        found = json.loads(_read(path))
    except json.JSONDecodeError as e:
        raise ReportError(f"{path}: {e}") from e
    if not isinstance(found, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return found


def _metric(table, key, kind=float):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"final metrics: {key} is {value!r}")
    if kind is int and value != int(value):
        raise ReportError(f"final metrics: {key} is {value!r}, not a count")
    return kind(_number(str(value), "final metrics"))


def flow_worst_slack_ps(table):
    """The flow's own worst setup and hold slack over both corners."""
    return {"setup": _metric(table, "finish__timing__setup__ws"),
            "hold": _metric(table, "finish__timing__hold__ws")}


def area(table):
    """Cell area (um^2) and cell count, tap and tie cells in and fill out."""
    return (_metric(table, "finish__design__instance__area"),
            _metric(table, "finish__design__instance__count", int))


def bench_report(path):
    """Slack in ps at each corner and the count of unrouted nets (flow/bench_report.tcl)."""
    slack = {}
    unrouted = None
    for line in _read(path).splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "slack" and words[2] in ("setup", "hold"):
            slack[(words[1], words[2])] = _number(words[3], path)
        elif len(words) == 3 and words[:2] == ["unrouted", "nets"] and words[2].isdigit():
            unrouted = int(words[2])
        elif line.strip():
            raise ReportError(f"{path}: unread line: {line!r}")
    missing = [f"{c} {k}" for c in CORNERS for k in ("setup", "hold") if (c, k) not in slack]
    if missing or unrouted is None:
        raise ReportError(f"{path}: missing {', '.join(missing) or 'unrouted nets'}")
    return slack, unrouted


def worst_of(slack):
    """Worst setup and hold slack over the corners, and the corner that holds each."""
    worst = {}
    for check in ("setup", "hold"):
        corner = min(CORNERS, key=lambda c: slack[(c, check)])
        worst[check] = (slack[(corner, check)], corner)
    return worst


def power_w(path):
    """Total power at each corner from report_power in 6_finish.rpt."""
    text = _read(path)
    power = {}
    for corner in CORNERS:
        found = re.search(rf"^Corner: {corner}\n(?:(?!^Corner:).*\n)*?^Total\s+(\S+)\s+(\S+)"
                          rf"\s+(\S+)\s+(\S+)", text, re.MULTILINE)
        if not found:
            raise ReportError(f"{path}: no report_power total at the {corner} corner")
        power[corner] = _number(found.group(4), path)
    return power


def _number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{path}: not a number: {text!r}")
    return value


def figures(work):
    """Every figure of the bench from a finished flow in the folder work."""
    reports = Path(work) / "reports/asap7/autssp_logic/base"
    logs = Path(work) / "logs/asap7/autssp_logic/base"
    slack, unrouted = bench_report(reports / "6_bench.rpt")
    worst = worst_of(slack)

    # the flow's own worst slack must be the worst of the corners
    table = metrics(logs / "6_report.json")
    flow_worst = flow_worst_slack_ps(table)
    for check, (value, _) in worst.items():
        if abs(flow_worst[check] - value) > 0.05:
            raise ReportError(f"worst {check} slack {value} ps at the corners, "
                              f"{flow_worst[check]} ps in 6_report.json")

    electrical = electrical_counts(reports / "6_finish.rpt")
    counts = {
        "drc": drc_count(reports / "5_route_drc.rpt"),
        "antenna": antenna_nets(logs / "5_2_route.log"),
        "unrouted": unrouted,
        **electrical,
    }
    power = power_w(reports / "6_finish.rpt")
    area_um2, cells = area(table)

    values = {"violations": sum(counts.values())}
    values.update({f"{name}_violations": n for name, n in counts.items()})
    values["setup_slack_ns"] = worst["setup"][0] / 1000
    values["hold_slack_ns"] = worst["hold"][0] / 1000
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slack[(corner, "setup")] / 1000
        values[f"hold_slack_{corner}_ns"] = slack[(corner, "hold")] / 1000
    values["area_um2"] = area_um2
    values["cells"] = cells
    for corner in CORNERS:
        values[f"power_{corner}_uw"] = power[corner] * 1e6
    values["power_uw"] = max(power.values()) * 1e6
    return values


def run_flow(work):
    """Run flow/run.sh afresh in work; a failed flow raises ReportError."""
    work = Path(work)
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    with open(work / "flow.log", "w") as log:
        done = subprocess.run([str(RUN), str(work)], stdout=log, stderr=subprocess.STDOUT,
                              env=env, cwd=ROOT)
    if done.returncode != 0:
        raise ReportError(f"the flow failed (exit {done.returncode}), see {work}/flow.log")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/flow")) / "orfs"
    start = time.monotonic()
    try:
        run_flow(work)
        values = figures(work)
    except ReportError as e:
        print(f"bench flow failed: {e}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench flow: {(used.ru_utime + used.ru_stime) / 60:.1f} CPU-minutes "
              f"(user + sys of the flow), {(time.monotonic() - start) / 60:.1f} minutes",
              flush=True)
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

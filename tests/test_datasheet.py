"""Tests of the datasheet's generators: the row tables from a known report, the area of a
known netlist, the power split's deck and sums, and the plots' readers."""
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from autssp import area, datasheet, plots, power_blocks
from autssp.bench_osc import window
from autssp.sim import SimError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = CASES / "config.toml"


def rows_table(folder=CASES, partial=False):
    corners, rows = datasheet.read_rows(CONFIG)
    report, values, sims = datasheet.load(folder)
    table, defs = datasheet.tables(report, values, sims, corners, rows, partial)
    lines = {ln.split(" | ")[0].lstrip("| ").split(" (own)")[0]: ln.strip("| ").split(" | ")
             for ln in table.splitlines()[2:]}
    return lines, defs


def copy_case(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    return tmp_path / "run"


# ---- row tables ----

def test_rows_known_report():
    lines, defs = rows_table()
    head = ["row", "unit", "limit", "tt", "slow", "fast", "least margin", "source", "bench",
            "status"]
    pick = {name: dict(zip(head, cells)) for name, cells in lines.items()}
    assert list(pick) == ["range_low", "range_high", "pump_mismatch",
                          "pump_mismatch_uncompensated", "power", "static_phase_error",
                          "model_agreement", "duty", "startup_time"]
    # a max row: the largest value is the worst, its margin the limit less it
    assert pick["range_low"]["fast"] == "3.818"
    assert float(pick["range_low"]["least margin"]) == pytest.approx(0.182)
    # a min row: the smallest value is the worst
    assert float(pick["range_high"]["least margin"]) == pytest.approx(8.688 - 7.75)
    assert pick["range_high"]["limit"] == "≥ 7.75"
    # seeds: the worst of each corner, with the count
    assert pick["pump_mismatch"]["tt"] == "1.707 (worst of 3)"
    assert pick["pump_mismatch"]["slow"] == "2.544 (worst of 2)"
    assert float(pick["pump_mismatch"]["least margin"]) == pytest.approx(3 - 2.544)
    # a stretch row without bounds shows its range
    assert pick["pump_mismatch_uncompensated"]["tt"] == "5 to 7.549 (2 values)"
    assert pick["pump_mismatch_uncompensated"]["status"] == "stretch"
    # a row bound at tt alone leaves the other corners blank
    assert (pick["power"]["slow"], pick["power"]["fast"]) == ("", "")
    # unmet and pending; negative margin
    assert pick["static_phase_error"]["status"] == "missed, pending"
    assert float(pick["static_phase_error"]["least margin"]) == pytest.approx(2 - 3.088)
    assert pick["duty"]["status"] == "not measured, pending"
    assert pick["duty"]["slow"] == "none" and pick["duty"]["tt"] == ""
    assert pick["model_agreement"]["source"] == "model and schematic"
    assert pick["range_low"]["source"] == "schematic"
    assert pick["startup_time"]["status"] == "met"
    corners, rows = datasheet.read_rows(CONFIG)
    table, _ = datasheet.tables(*datasheet.load(CASES), corners, rows)
    assert "| startup_time (own) |" in table and "| power |" in table
    # a | in a row's words cannot split the definitions table
    assert "lowest output frequency \\| any band" in defs


def test_sim_folders_fill_unmeasured_rows(tmp_path):
    sim = tmp_path / "sim"
    (sim / "spec").mkdir(parents=True)
    (sim / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "duty,slow,49.5,%,configured\nduty,fast,51.0,%,configured\n"
        "duty,tt,50.2,%,configured\nduty,tt,50.4,%,configured\n"
        "range_low,tt,9.9,GHz,configured\n")
    corners, rows = datasheet.read_rows(CONFIG)
    report, values, sims = datasheet.load(CASES, [sim])
    assert sims == {"duty"}
    table, _ = datasheet.tables(report, values, sims, corners, rows)
    duty = [ln for ln in table.splitlines() if ln.startswith("| duty |")][0]
    # a figure at a corner that the row does not bind stands in parentheses
    assert "| (50.4, worst of 2) | 49.5 | 51 | 1 |" in duty and "not judged (signoff sim)" in duty
    # the run's own figures win over a sim's
    low = [ln for ln in table.splitlines() if ln.startswith("| range_low |")][0]
    assert "9.9" not in low and "| 2.216 |" in low


def test_two_sided_worst_in_both_orders():
    row = datasheet.Row("duty", "dcc.duty_pct", "%", 48, 52)
    assert row.worst([49.0, 51.5]) == 51.5
    assert row.worst([51.5, 49.0]) == 51.5
    assert row.worst([47.0, 51.0]) == 47.0
    assert row.margin(47.0) == pytest.approx(-1.0)
    high = datasheet.Row("x", "a.b", "", max=2)
    assert high.worst([1.0, 3.0]) == high.worst([3.0, 1.0]) == 3.0
    low = datasheet.Row("y", "a.b", "", min=2)
    assert low.worst([1.0, 3.0]) == low.worst([3.0, 1.0]) == 1.0


def test_missing_figure_fails(tmp_path):
    run = copy_case(tmp_path)
    csv = run / "spec/values.csv"
    csv.write_text("".join(ln for ln in csv.read_text().splitlines(keepends=True)
                           if not ln.startswith("range_high,slow")))
    with pytest.raises(datasheet.ReportError, match="range_high at slow"):
        rows_table(run)
    lines, _ = rows_table(run, partial=True)
    assert lines["range_high"][4] == "none"


def test_report_of_another_configuration_fails(tmp_path):
    run = copy_case(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"] = [i for i in report["checks"]["spec"]["items"]
                                         if i["name"] != "power"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.ReportError, match="no item for row power"):
        rows_table(run)


@pytest.mark.parametrize("garble", ["truncated", "no checks", "bad status", "no values",
                                    "bad number", "no header", "nan"])
def test_garbled_report_fails(tmp_path, garble):
    run = copy_case(tmp_path)
    report, csv = run / "report.json", run / "spec/values.csv"
    if garble == "truncated":
        report.write_text(report.read_text()[:200])
    elif garble == "no checks":
        report.write_text(json.dumps({"version": "1.6c"}))
    elif garble == "bad status":
        report.write_text(report.read_text().replace('"status": "pass"', '"status": "ok"', 1))
    elif garble == "no values":
        csv.unlink()
    elif garble == "bad number":
        csv.write_text(csv.read_text().replace("2.216", "2.2x6"))
    elif garble == "no header":
        csv.write_text("\n".join(csv.read_text().splitlines()[1:]))
    else:
        csv.write_text(csv.read_text().replace("2.216", "nan"))
    with pytest.raises(datasheet.ReportError):
        rows_table(run)


def test_write_section(tmp_path):
    doc = tmp_path / "sheet.md"
    doc.write_text("# Sheet\n\nText.\n\n## Rows at each corner\n\nold table\n\n## Next\n\nkept\n")
    datasheet.write_section(doc, "Rows at each corner", "gen cmd", "a run", "| a |\n")
    text = doc.read_text()
    assert "old table" not in text and "| a |" in text and "kept" in text
    assert "Generated by `gen cmd` from a run." in text
    datasheet.write_section(doc, "Rows at each corner", "gen cmd", "a run", "| b |\n")
    assert "| a |" not in doc.read_text() and doc.read_text().count("Generated by") == 1
    with pytest.raises(datasheet.ReportError):
        datasheet.write_section(doc, "Missing", "gen", "run", "x")


# ---- area ----

NETLIST = """
.subckt child VDD VSS A Y
N1 Y A VSS VSS nmos_lvt L=20n nfin=4 m=2 ; eight fins at the gate pitch
N2 Y A VDD VDD pmos_lvt L=40n nfin=3
Cw_y Y VSS {0.15f*wireload*cscale}
.ends child
.subckt autssp_core VDD VSS A Y
Xa VDD VSS A M child
Xb VDD VSS M Y child
Xc VSS VDD Y Z INVx1_ASAP7_75t_L
C1 A VSS {2p*cscale} ; 1000 um2 at 2 fF/um2
R1 A Y {25k*rscale}
.ends autssp_core
"""


def test_area_known_netlist(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "core.sp").write_text(NETLIST)
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO INVx1_ASAP7_75t_L\n  SIZE 0.162 BY 0.27 ;\nEND INVx1_ASAP7_75t_L\n")
    rows = area.blocks(spice, lef)
    assert [(i, s) for i, s, _ in rows] == [("Xa", "child"), ("Xb", "child"),
                                            ("Xc", "INVx1_ASAP7_75t_L")]
    child = rows[0][2]
    one = 8 * 27e-9 * 54e-9 + 3 * 27e-9 * 74e-9
    assert child.transistors == pytest.approx(one)
    assert child.fins == 11
    assert rows[2][2].kit_cells == pytest.approx(0.162 * 0.27e-12)
    cells = area.parse(NETLIST)
    assert cells["autssp_core"].own.capacitors == pytest.approx(1000e-12)
    assert cells["autssp_core"].own.resistors == pytest.approx(1e-12)
    assert cells["child"].own.capacitance == 0      # wire loads are not devices
    text = area.table(rows)
    assert text.splitlines()[-1].startswith("| autssp_core | | 22 |")


@pytest.mark.parametrize("text, where", [
    (".subckt autssp_core A\nN1 a b c d nmos_lvt L=20n\n.ends\n", "nfin"),
    (".subckt autssp_core A\nX1 A nothere\n.ends\n", "neither"),
    (".subckt autssp_core A\nC1 A 0 {2p*foo}\n.ends\n", "evaluate"),
    (".subckt autssp_core A\nR1 A 0 12.5q3\n.ends\n", "number"),
    (".subckt autssp_core A\nL1 A 0 1n\n.ends\n", "unread"),
])
def test_area_garbled_fails(tmp_path, text, where):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "core.sp").write_text(text)
    lef = tmp_path / "cells.lef"
    lef.write_text("")
    with pytest.raises(SimError, match=where):
        area.blocks(spice, lef)


def test_area_numbers():
    assert area.value("{1*0.55f*cscale}") == pytest.approx(0.55e-15)
    assert area.value("{1Meg*rscale}") == pytest.approx(1e6)
    assert area.value("{9.375k*rscale}") == pytest.approx(9375)
    assert area.number("5") == 5.0 and area.number("800n") == pytest.approx(800e-9)


# ---- power by block ----

CORE = """* a core
.subckt autssp_core VDD VSS A Y
Xa VDD VSS A M child
Xb VDD VSS M Y
+ child
Cw VDD VSS 1f
.ends autssp_core
"""
DECK = """* autssp loop bench, pass loop_0, corner tt
.include /x/spice/autssp_core.sp
Vdd VDD 0 {vdd}
Xcore VDD 0 A
+ Y autssp_core
Xld1 0 VDD Y L1 INVx3_ASAP7_75t_L
Xld2 0 VDD L1 L2 INVx8_ASAP7_75t_L
.control
wrdata loop_0.dat v(a) i(vdd)
.endc
"""


def test_power_split_deck():
    core, names = power_blocks.split_core(CORE)
    assert names == ["Xa", "Xb"]
    assert ".subckt autssp_core_split VDD VSS A Y VDD_XA VDD_XB" in core
    assert "Xb VDD_XB VSS M Y child" in core
    deck = power_blocks.split_deck(DECK, "/y/split.sp", names)
    assert ".include /y/split.sp" in deck
    assert "Xcore VDD 0 A Y VDD_XA VDD_XB autssp_core_split" in deck
    assert "Vsup_xa VDD VDD_XA 0" in deck and "Vsup_load VDD VDD_LOAD 0" in deck
    assert "Xld2 0 VDD_LOAD L1 L2" in deck
    assert "wrdata power_blocks.dat v(a) i(vdd) i(vsup_xa) i(vsup_xb) i(vsup_load)" in deck
    with pytest.raises(SimError, match="lacks"):
        power_blocks.split_deck(DECK.replace("Xld2", "Xother"), "/y/split.sp", names)
    with pytest.raises(SimError, match="VDD first"):
        power_blocks.split_core(CORE.replace("Xa VDD VSS", "Xa VSS VDD"))


def test_power_mean_and_sums():
    t = np.linspace(0, 10e-9, 1001)
    # 1 mA with a 0.5 mA ripple, on uneven steps: the mean is taken over time, so the
    # dense points at the ripple's peak count for no more than their span
    t = np.sort(np.concatenate([t, np.linspace(2.2e-9, 2.3e-9, 500)]))
    i = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * t / 1e-9)
    assert power_blocks.mean_power(t, i, 1e-9, 9e-9, 0.7) == pytest.approx(0.7e-3, rel=1e-3)
    assert power_blocks.mean_power(t, -i, 1e-9, 9e-9, 0.7) < 0
    result = {"blocks": [("Xref", 100e-6), ("Xvco", 300e-6)], "load": 100e-6,
              "supply": 500e-6, "bench": 500e-6, "window": (0, 1, 32)}
    text = power_blocks.table(result)
    assert "| vco | Xvco | 300.00 | 60.0 |" in text
    assert "| sum | | 500.00 | 100.0 |" in text
    with pytest.raises(SimError, match="differs"):
        power_blocks.table(dict(result, bench=520e-6))
    with pytest.raises(SimError, match="differs"):
        power_blocks.table(dict(result, supply=480e-6))


def test_power_bench_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("spe_ps = 2.1\npower_mw = 0.518\n")
    assert power_blocks.bench_power(tmp_path) == pytest.approx(0.518)
    log.write_text("power_mw = 0.518\npower_mw = 0.6\n")
    with pytest.raises(SimError):
        power_blocks.bench_power(tmp_path)
    log.unlink()
    with pytest.raises(SimError):
        power_blocks.bench_power(tmp_path)


# ---- plots' readers ----

@pytest.mark.parametrize("code, vc, period", [(0, 0.5, 1 / 13e9), (63, 0.2, 1 / 1.3e9),
                                              (31, 0.35, 1 / 5e9), (0, 0.2, 1 / 1e9)])
def test_osc_window_from_stop(code, vc, period):
    from autssp.bench_osc import step_time
    lo, hi = window(vc, period, step_time(code))
    assert plots.osc_window(hi, vc, code) == pytest.approx((lo, hi), rel=1e-9)


def test_printed_figure(tmp_path):
    (tmp_path / "command.log").write_text("fmin_ghz = 2.216\nfmax_ghz = 13.43\n")
    assert plots.printed(tmp_path, "fmax_ghz") == pytest.approx(13.43)
    with pytest.raises(SimError):
        plots.printed(tmp_path, "overlap_min")


def test_sim_folders_alone(tmp_path):
    sim = tmp_path / "sim"
    (sim / "spec").mkdir(parents=True)
    (sim / "spec/values.csv").write_text("row,where,value,unit,netlist\n"
                                         "power,tt,0.518,mW,configured\n")
    corners, rows = datasheet.read_rows(CONFIG)
    with pytest.raises(datasheet.ReportError):
        datasheet.load(sim)
    report, values, sims = datasheet.load(sim, partial=True)
    assert report is None and sims == {"power"}
    table, _ = datasheet.tables(report, values, sims, corners, rows, partial=True)
    power = [ln for ln in table.splitlines() if ln.startswith("| power |")][0]
    assert "| 0.518 |" in power and "not judged (signoff sim)" in power
    assert "| not run |" in [ln for ln in table.splitlines()
                             if ln.startswith("| range_low |")][0]
    with pytest.raises(datasheet.ReportError, match="no figure"):
        datasheet.tables(report, values, sims, corners, rows)


def test_datasheet_holds_its_generated_sections():
    sheet = Path(__file__).resolve().parent.parent / "doc/datasheet.md"
    text = sheet.read_text()
    for heading in ("Rows at each corner", "Row definitions", "Power at lock, tt",
                    "Device area by block"):
        assert text.count(f"\n### {heading}\n") == 1, heading
    # the area table is the generator's for today's spice/
    body = text.split("\n### Device area by block\n", 1)[1].split("\n### ", 1)[0]
    assert area.table(area.blocks()) in body

"""Wire loads doubled: every bench of signoff/autssp.toml that simulates a corner, run at
the corners of signoff/wireload.toml (CI's tt, slow and fast with wireload 2), and
doc/wireload.md with each row's figure and margin at 1x and at 2x.

`python3 -m autssp.wireload [BENCH ...]` runs `signoff sim signoff/wireload.toml BENCH
--corner CORNER` for each bench and corner and keeps one record a bench in
doc/wireload/BENCH.json (autssp.study). `--report DIR --commit C` takes the 1x figures from
a whole signoff run of signoff/autssp.toml (DIR/report.json, and DIR/spec/values.csv for
each corner's values, read by autssp.datasheet) into doc/wireload/1x.json. `--doc` writes the document from the
records alone. A record that can't be read stops the generator; a missing one shows as
such in the document and fails the run.
"""
import json
import subprocess
import sys
from pathlib import Path

from autssp import datasheet
from autssp.study import (LIMITS, MAIN_CONFIG, ROOT, STATUS_MET, Study, benches, limit_text,
                          load_toml, passed, rows_of, short, specs, summary, corner_table)

ONE_X = "1x.json"
STUDY = Study(config="signoff/wireload.toml", records=ROOT / "doc/wireload",
              doc=ROOT / "doc/wireload.md", out=ROOT / "build/wireload",
              generator="autssp/wireload.py (make wireload)",
              # osc's chains of codes and the model's block runs take a pool of their own
              weight={"osc": 2, "model": 2},
              cost={"loop": 35, "model": 14, "osc": 6, "div": 3.5},
              others=(ONE_X,))
FROM_MODEL = {"model"}
ORDER = ("osc", "div", "pump", "det", "startup", "model", "loop")


# ---- corners -------------------------------------------------------------------------------

def base_corner(spec, ci_corners):
    """The CI corner that a 2x corner doubles: the same process, supply, temperature and
    parameters but for wireload."""
    def key(c):
        params = {k: v for k, v in c["params"].items() if k != "wireload"}
        return (c["process"], c["vdd"], c["temp"], tuple(sorted(params.items())))
    found = [c["name"] for c in ci_corners if key(c) == key(spec)]
    if len(found) != 1:
        raise ValueError(f"corner {spec['name']} of {STUDY.config} doubles "
                         f"{len(found)} of CI's corners")
    return found[0]


def corner_pairs():
    """[(CI corner, 2x corner)] in the configuration's order."""
    ci = load_toml(LIMITS).get("corner", [])
    return [(base_corner(c, ci), c["name"]) for c in STUDY.corners()]


def simulated_benches():
    """The benches of signoff/autssp.toml that simulate a corner."""
    return [n for n, b in benches().items() if "no_corners" not in b]


# ---- the 1x record from a signoff run ---------------------------------------------------------

def import_report(folder, commit, command="signoff run signoff/autssp.toml"):
    """The 1x record from a signoff run's folder (or its report.json): each row's verdict
    from report.json and each corner's values from spec/values.csv beside it, read by
    autssp.datasheet. Raises ValueError on a report or values file it can't read."""
    report, values, _ = datasheet.load(folder)
    table = {}
    for (row, corner), got in values.items():
        table.setdefault(row, {})[corner] = got
    rows = {it["name"]: {"status": it["status"], "text": it.get("text", "")}
            for it in report["checks"]["spec"]["items"]}
    if not rows:
        raise ValueError(f"{folder}: the spec check has no items")
    return {"generator": f"{STUDY.generator} --report; generated, do not edit",
            "commit": commit, "command": command, "source": "report.json and spec/values.csv",
            "signoff": report.get("version", ""), "verdict": report.get("verdict", ""),
            "rows": rows, "values": table}


def short_commit(commit):
    out = subprocess.run(["git", "rev-parse", "--short=7", "--verify", f"{commit}^{{commit}}"],
                         cwd=ROOT, capture_output=True, text=True)
    if out.returncode != 0:
        raise ValueError(f"{commit} is not a commit of this repository")
    return out.stdout.strip()


def load_one_x(study):
    """The 1x record, or None where none is kept yet."""
    path = study.records / ONE_X
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        data["commit"], data["command"], data["rows"]
        if not isinstance(data["values"], dict):
            raise TypeError("values is not a table")
    except (ValueError, KeyError, TypeError) as e:
        what = f"no {e}" if isinstance(e, KeyError) else str(e)
        raise ValueError(f"{path} is not a 1x record: {what}") from e
    return data


# ---- margins -----------------------------------------------------------------------------------

def margin(spec, value):
    """Distance to the limit in the row's unit, negative where missed; None without one."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides) if sides else None


def worst(spec, values):
    """The value of least margin, or the first where the row has no limit."""
    if "min" not in spec and "max" not in spec:
        return values[0]
    return min(values, key=lambda v: margin(spec, v))


def number(x):
    return f"{x:.4g}"


def signed(x):
    return "" if x is None else f"{x:+.4g}"


def binds(spec, corner):
    return corner in spec.get("corners", [corner])


def one_x_cell(one_x, spec, corner):
    """(text, value) of a row at a CI corner in the 1x record."""
    if one_x is None:
        return "not recorded", None
    values = one_x["values"].get(spec["name"], {}).get(corner)
    if not values:
        return ("not in the report" if binds(spec, corner) else "not judged"), None
    value = worst(spec, values)
    return number(value), value


def two_x_cell(result, spec):
    """(text, value) of a row in a 2x run: the worst value with signoff's verdict."""
    if result is None:
        return "**not run**", None
    verdict = result["rows"].get(spec["name"])
    if verdict is None:
        return "**not reported**", None
    status = verdict["status"].replace(" on the schematic", "")
    if "min" not in spec and "max" not in spec:
        value = result["figures"].get(spec["figure"].split(".", 1)[1])
        if passed(verdict["status"]) and value is not None:
            return short(value), None
        return f"**{status}**", None
    value = None
    if verdict["status"].startswith((STATUS_MET, "missed")):
        try:
            value = float(verdict["detail"].split(" ")[0])
        except ValueError:
            return f"**{status}, unread value**", None
    text = f"{number(value)} {status}" if value is not None else status
    return (text if passed(verdict["status"]) else f"**{text}**"), value


# ---- the document ----------------------------------------------------------------------------



def render(study=STUDY):
    """doc/wireload.md from the records. Returns the list of what failed or is missing."""
    pairs = corner_pairs()
    records = study.load_records()
    one_x = load_one_x(study)
    listed = benches()
    simulated = simulated_benches()
    order = [b for b in ORDER if b in simulated] + sorted(set(simulated) - set(ORDER))
    order += sorted(set(records) - set(order))
    bad = []

    out = ["# Wire loads doubled", "",
           "This file is generated by autssp/wireload.py (`make wireload`) from the run "
           "records in doc/wireload/. Edit the generator, never this file.", "",
           "There is no analog layout of autssp, so its wire loads are estimates. Every net "
           "of the cells and benches carries a capacitor of 0.15 fF times the corner "
           "parameter wireload (more on the longer nets), scaled with the other capacitors "
           "by cscale, and wireload is 1 at CI's corners. Here every bench that simulates a "
           "corner runs again at tt, slow and fast with wireload 2, so each row shows how "
           "far its margin moves when every wire load doubles. The 2x runs are "
           "`signoff sim signoff/wireload.toml BENCH --corner CORNER` and their verdicts are "
           "signoff's own. Each row there is judged at all three corners, also where CI "
           "binds it at fewer. The 1x figures come from a whole signoff run of "
           "signoff/autssp.toml (its report.json and spec/values.csv).", "",
           "The figures of osc, div, pump, det, startup and loop are from the schematic "
           "(pre-layout). The model bench measures its blocks on the schematic at the corner "
           "and its figures are from the model fitted to those block runs. No figure comes "
           "from an extracted layout.", "",
           "The margin is the distance to the limit in the row's unit, negative where the "
           "row is missed, and the move is the 2x margin less the 1x margin. Where a row "
           "takes one value a seed, the value shown is the seed of least margin.", "",
           "## Corners", ""]
    out += corner_table(study.corners(), ("doubles", {name: base for base, name in pairs}))
    out += ["", "Every run reads its corner back: the process, temperature, supply, passives "
            "and wireload in signoff's header for the decks, and the same values in the line "
            "that the bench prints from its environment. A difference fails the run.", "",
            "## Runs", ""]
    if one_x is None:
        out.append("No 1x record is kept yet, so the 1x columns read \"not recorded\".")
        bad.append("no 1x record")
    else:
        out.append(f"The 1x figures are from `{one_x['command']}` on commit "
                   f"{one_x['commit']} ({one_x['source']}, signoff {one_x['signoff']}, "
                   f"verdict {one_x['verdict']}).")
    out += ["", "| bench | commit | CPU-minutes | " + " | ".join(n for _, n in pairs) + " |",
            "|---|---|---|" + "---|" * len(pairs)]
    total = 0.0
    for bench in order:
        data = records.get(bench)
        rows = rows_of(bench)
        if data is None:
            out.append(f"| {bench} | | | " + " | ".join("**no record**" for _ in pairs) + " |")
            bad.append(f"{bench}: no record")
            continue
        cpu = sum(r["cpu_minutes"] for r in data["corners"].values())
        total += cpu
        out.append(f"| {bench} | {data['commit']} | {cpu:.1f} | "
                   + " | ".join(summary(data["corners"].get(n), rows, "**no record**")
                               for _, n in pairs) + " |")
    out += ["", f"The 2x runs took {total:.1f} CPU-minutes in all (signoff, the bench and "
            "its simulations, user and system time)."]

    not_run = []
    for name, b in listed.items():
        if "no_corners" in b:
            not_run.append((name, "it simulates no transistors and no corner: "
                            + b["no_corners"]))
    for bench in sorted({s["figure"].split(".")[0] for s in specs()} - set(listed)):
        not_run.append((bench, "signoff/autssp.toml has no such bench"))
    if not_run:
        out += ["", "Not run at 2x:", "",
                "| bench | rows | reason |", "|---|---|---|"]
        out += [f"| {b} | {', '.join(rows_of(b))} | {why} |" for b, why in not_run]

    misses = []
    sections = []
    for bench in order:
        data = records.get(bench)
        if data is None:
            continue
        results = data["corners"]
        source = "model" if bench in FROM_MODEL else "schematic"
        sections += [f"## {bench}", "",
                     f"The 2x figures are from `{data['command']} --corner CORNER` on commit "
                     f"{data['commit']}, from the {source}.", "",
                     "| row | limit | unit | corner | 1x | margin 1x | 2x | margin 2x | move |",
                     "|---|---|---|---|---|---|---|---|---|"]
        for name, spec in rows_of(bench).items():
            for base, corner in pairs:
                text1, v1 = one_x_cell(one_x, spec, base)
                text2, v2 = two_x_cell(results.get(corner), spec)
                m1 = None if v1 is None else margin(spec, v1)
                m2 = None if v2 is None else margin(spec, v2)
                move = signed(m2 - m1) if m1 is not None and m2 is not None else ""
                where = base if binds(spec, base) else f"{base} (not bound)"
                sections.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | "
                                f"{where} | {text1} | {signed(m1)} | {text2} | {signed(m2)} | "
                                f"{move} |")
                if (binds(spec, base) and not spec.get("stretch")
                        and (text2.startswith("**") or (m2 is not None and m2 < 0))):
                    misses.append(f"{name} at {base}: {text2.strip('*')}"
                                  + (f", margin {signed(m2)} {spec.get('unit', '')}"
                                     if m2 is not None else "")
                                  + (f" (missed at 1x too, margin {signed(m1)})"
                                     if m1 is not None and m1 < 0 else ""))
        problems = [(n, p) for _, n in pairs for p in (results.get(n) or {}).get("problems", [])]
        if problems:
            sections += ["", "Failures of the run itself:", ""]
            sections += [f"- {n}: {p}" for n, p in problems]
        sections.append("")
        bad += [f"{bench} at {n}: {p}" for n, p in problems]

    out += ["", "## Rows missed at 2x", ""]
    if misses:
        out.append("These rows bind at the corner in CI and are missed, or not measured, "
                   "with every wire load doubled:")
        out += [""] + [f"- {m}" for m in misses]
    else:
        out.append("Every row that binds at a corner in CI is met there at 2x.")
    notes = sorted((ROOT / "doc/notes").glob("wireload-*.md"))
    if notes:
        out += ["", "Their causes are traced in "
                + ", ".join(f"[{p.name}](notes/{p.name})" for p in notes) + "."]
    out.append("")
    bad += [f"missed at 2x: {m}" for m in misses]

    study.doc.write_text("\n".join(out + sections).rstrip("\n") + "\n")
    return bad


def main(argv):
    parser = STUDY.parser()
    parser.add_argument("--report", metavar="DIR",
                        help="keep the 1x record from this signoff run of signoff/autssp.toml")
    parser.add_argument("--commit", help="the commit that the --report run was made on")
    parser.add_argument("--command", default="signoff run signoff/autssp.toml",
                        help="the command that made the --report run")
    args = parser.parse_args(argv)

    try:
        if args.report:
            if not args.commit:
                parser.error("--report needs the --commit that the run was made on")
            data = import_report(args.report, short_commit(args.commit), args.command)
            STUDY.records.mkdir(parents=True, exist_ok=True)
            (STUDY.records / ONE_X).write_text(json.dumps(data, indent=1) + "\n")
        elif not args.doc:
            chosen = args.benches or simulated_benches()
            unknown = [b for b in chosen if b not in simulated_benches()]
            if unknown:
                print(f"wireload: not a bench of {MAIN_CONFIG.relative_to(ROOT)} that "
                      f"simulates a corner: {unknown}", file=sys.stderr)
                return 2
            if args.reread:
                STUDY.reread(chosen)
            else:
                STUDY.run_all(chosen, max(1, args.jobs), render)
        bad = render()
    except ValueError as e:
        print(f"wireload: {e}", file=sys.stderr)
        return 2
    print(f"wireload: wrote {STUDY.doc.relative_to(ROOT)}; {len(bad)} failed, missed or "
          "missing")
    for line in bad:
        print(f"  {line}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Benches of signoff/autssp.toml run at corners outside CI, one bench at one corner at a
time, each kept as a record for a generated document (autssp.crossings, autssp.wireload).

A study names its configuration (a file that includes signoff/autssp.toml and adds its own
corners), its records folder, its document and its run folder. Each run is
`signoff sim CONFIG BENCH --corner CORNER`, and its record keeps the commit, signoff's
figures and row verdicts, the corner read back from the run, and the CPU time. A run that
fails, a row that signoff does not report, a line of its output that is not read and a
corner that the run did not see all count as failures of the run.
"""
import argparse
import json
import os
import re
import subprocess
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAIN_CONFIG = ROOT / "signoff/autssp.toml"
LIMITS = ROOT / "signoff/autssp.limits.toml"

STATUS_MET, STATUS_SHOWN = "met", "measured"


# ---- configuration ----------------------------------------------------------------------

def load_toml(path):
    with open(path, "rb") as f:
        return tomllib.load(f)


def benches():
    """The [[bench]] tables of signoff/autssp.toml, by name."""
    return {b["name"]: b for b in load_toml(MAIN_CONFIG).get("bench", [])}


def bench_names():
    return list(benches())


def specs():
    """Every row, the locked ones first."""
    return load_toml(LIMITS).get("spec", []) + load_toml(MAIN_CONFIG).get("spec", [])


def rows_of(bench):
    """{row: spec} for every row that the bench's figures feed."""
    return {s["name"]: s for s in specs() if s["figure"].split(".")[0] == bench}


def passed(status):
    return status.startswith((STATUS_MET, STATUS_SHOWN))


def short(value):
    """A value as signoff printed it, to four significant digits; a range keeps both ends."""
    try:
        return " to ".join(f"{float(x):.4g}" for x in value.split(".."))
    except ValueError:
        return value


def limit_text(spec):
    if spec.get("stretch") and "min" not in spec and "max" not in spec:
        return "shown"
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts)
    return text + (" (stretch)" if spec.get("stretch") else "")

def summary(result, rows, missing="not run"):
    """A run at one corner in a few words: its judged rows met and missed."""
    if result is None:
        return missing
    judged = [v for name, v in result["rows"].items()
              if not rows.get(name, {}).get("stretch")]
    met = sum(v["status"].startswith(STATUS_MET) for v in judged)
    missed = len(judged) - met
    if result["problems"]:
        return "**failed**" + (f" ({met} met, {missed} not)" if judged else "")
    if not judged:
        return "ran, no row"
    return f"ran, {met} met" + (f", **{missed} missed**" if missed else "")


def corner_table(corners, first=None):
    """The corners as a table, with an optional column after the name ({name: text})."""
    extra = f" {first[0]} |" if first else ""
    lines = [f"| corner |{extra} process | vdd (V) | temp (C) | rscale | cscale | wireload |",
             "|---|" + ("---|" if first else "") + "---|---|---|---|---|---|"]
    for c in corners:
        p = c["params"]
        cell = f" {first[1][c['name']]} |" if first else ""
        lines.append(f"| {c['name']} |{cell} {c['process']} | {c['vdd']:g} | {c['temp']:g} | "
                     f"{p['rscale']:g} | {p['cscale']:g} | {p['wireload']:g} |")
    return lines


# ---- reading a run back ------------------------------------------------------------------

_ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
_VALUE = re.compile(r"^(\w+)=([-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)$")
_NOTE = re.compile(r"^(Not a sign-off\.|note:)")
_CORNER_LINE = re.compile(r"^corner (\S+): process (\w+), vdd (\S+) V, temp (\S+) C, "
                          r"rscale (\S+), cscale (\S+), wireload (\S+)$")


def read_output(bench, corner, text):
    """signoff's summary of a run: (figures, {row: (status, text)}, errors, unread lines)."""
    figures, rows, errors, unread = {}, {}, [], []
    head = f"{bench} {corner}: "
    for line in text.splitlines():
        if not line.strip() or _NOTE.match(line):
            continue
        m = _ROW.match(line)
        if m:
            rows[m.group(1)] = (m.group(2), m.group(3))
            continue
        if line.startswith(head):
            items = line[len(head):].split(", ")
            parsed = [_VALUE.match(x) for x in items]
            if all(parsed):
                figures.update(p.groups() for p in parsed)
            else:
                errors.append(line[len(head):])
            continue
        unread.append(line)
    return figures, rows, errors, unread


def same(a, b):
    try:
        return abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(b)))
    except ValueError:
        return False


# ---- a study ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Study:
    config: str                     # relative to the root, as signoff takes it
    records: Path
    doc: Path
    out: Path
    generator: str                  # the module and its make target, for the records
    weight: dict = field(default_factory=dict)      # ngspice processes a run keeps busy
    cost: dict = field(default_factory=dict)        # CPU-minutes a corner: longest first
    others: tuple = ()              # files of the records folder that are no bench's record

    @property
    def tag(self):
        return self.generator.split("/")[-1].split(".")[0]

    def corners(self):
        """The corners of the study's own configuration, in its order."""
        return load_toml(ROOT / self.config).get("corner", [])

    def commit(self):
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout
        own = (str(self.records.relative_to(ROOT)), str(self.doc.relative_to(ROOT)))
        changed = [ln for ln in changed.splitlines() if not any(p in ln for p in own)]
        return head + (" with uncommitted changes" if changed else "")

    # ---- one run

    def command(self, bench, corner):
        return ["signoff", "sim", self.config, bench, "--corner", corner, "--out",
                str((self.out / bench / corner).relative_to(ROOT))]

    def weight_of(self, bench, jobs):
        return min(self.weight.get(bench, 1), jobs)

    def run(self, bench, corner, jobs, made_at):
        """One bench at one corner. Returns (exit code, CPU-minutes of signoff and its
        children), which also go beside the run's folder for reread()."""
        folder = self.out / bench
        folder.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, AUTSSP_OSC_WORKERS=str(self.weight_of(bench, jobs)))
        with open(folder / f"{corner}.out", "w") as out:
            proc = subprocess.Popen(self.command(bench, corner), cwd=ROOT, stdout=out,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=env)
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = (usage.ru_utime + usage.ru_stime) / 60
        (folder / f"{corner}.run.json").write_text(json.dumps(
            {"exit": proc.returncode, "cpu_minutes": cpu, "commit": made_at}) + "\n")
        return proc.returncode, cpu

    def read_back(self, bench, spec):
        """What the run saw of its corner: signoff's header for the decks, and the bench's
        own corner line for its scripts. Returns a list of differences (empty when both
        agree)."""
        folder = self.out / bench / spec["name"] / "spec" / bench / spec["name"]
        want = dict(process=spec["process"], vdd=spec["vdd"], temp=spec["temp"],
                    rscale=spec["params"]["rscale"], cscale=spec["params"]["cscale"],
                    wireload=spec["params"]["wireload"])
        wrong = []

        header = folder / "header.spice"
        if not header.is_file():
            return [f"no header in {header.relative_to(ROOT)}"]
        text = header.read_text()
        model = re.search(r"7nm_(\w+)\.pm", text)
        if not model or model.group(1).lower() != spec["process"]:
            wrong.append(f"header's models {model.group(0) if model else 'missing'}")
        temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
        if not temp or not same(temp.group(1), want["temp"]):
            wrong.append(f"header's .temp {temp.group(1) if temp else 'missing'}")
        for name in ("vdd", "rscale", "cscale", "wireload"):
            value = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE)
            if not value or not same(value.group(1), want[name]):
                wrong.append(f"header's {name} {value.group(1) if value else 'missing'}")

        log = folder / "command.log"
        lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
        seen = [m for m in map(_CORNER_LINE.match, lines) if m]
        if not seen:
            wrong.append("the bench's log has no corner line")
        else:
            got = dict(zip(("name", "process", "vdd", "temp", "rscale", "cscale", "wireload"),
                           seen[0].groups()))
            if got["name"] != spec["name"]:
                wrong.append(f"the bench saw corner {got['name']}")
            if got["process"] != spec["process"]:
                wrong.append(f"the bench saw process {got['process']}")
            for name in ("vdd", "temp", "rscale", "cscale", "wireload"):
                if not same(got[name], want[name]):
                    wrong.append(f"the bench saw {name} {got[name]}")
        return wrong

    def record(self, bench, spec, exit_code, cpu_minutes):
        corner = spec["name"]
        out = self.out / bench / f"{corner}.out"
        text = out.read_text(errors="replace") if out.is_file() else ""
        figures, rows, errors, unread = read_output(bench, corner, text)
        expected = rows_of(bench)
        verdicts = {}
        for name in expected:
            status, detail = rows.get(name, ("not in signoff's output", ""))
            verdicts[name] = {"status": status, "detail": detail}
        for name in rows.keys() - expected.keys():
            verdicts[name] = {"status": rows[name][0], "detail": rows[name][1]}

        problems = [e.replace(f"{ROOT}/", "") for e in errors]
        # signoff quotes the last line of a failed command, which is often the CPU time:
        # the bench's own failure line says more
        log = self.out / bench / corner / "spec" / bench / corner / "command.log"
        if errors and log.is_file():
            said = " ".join(problems)
            for line in log.read_text(errors="replace").splitlines():
                line = line.replace(f"{ROOT}/", "")
                if re.match(rf"bench {bench}\b.* failed", line) and line[:60] not in said:
                    problems.append(line)
        missed = any(not passed(v["status"]) for v in verdicts.values())
        if not errors and (exit_code not in (0, 1) or (exit_code == 1 and not missed)):
            problems.append(f"signoff sim exited {exit_code}")
        if not figures and not errors:
            problems.append("signoff printed no figures")
        problems += [f"unread line: {ln}" for ln in unread]
        problems += self.read_back(bench, spec) if figures else []
        return {"exit": exit_code, "cpu_minutes": round(cpu_minutes, 2), "figures": figures,
                "rows": verdicts, "problems": problems}

    # ---- the runs

    def write_record(self, bench, made_at, corners, results):
        self.records.mkdir(parents=True, exist_ok=True)
        data = {
            "generator": f"{self.generator}; generated, do not edit",
            "bench": bench,
            "commit": made_at,
            "command": " ".join(self.command(bench, "CORNER")[:4]),
            "corners": {c["name"]: results[c["name"]] for c in corners},
        }
        (self.records / f"{bench}.json").write_text(json.dumps(data, indent=1) + "\n")

    def run_all(self, benches, jobs, render):
        """Every bench at every corner, at most `jobs` ngspice processes at once by the
        weights; a bench's record and the document are written as its last corner ends."""
        corners = self.corners()
        if not corners:
            raise SystemExit(f"{self.config} has no corners")
        made_at = self.commit()
        if "uncommitted" in made_at:
            print(f"{self.tag}: the tree has uncommitted changes; the records say so",
                  flush=True)
        queue = [(b, c) for b in benches for c in corners]
        if self.cost:
            queue.sort(key=lambda x: -self.cost.get(x[0], 0))
        else:
            # the short benches first, so that their records come early
            queue.sort(key=lambda x: self.weight.get(x[0], 1))
        results = {b: {} for b in benches}
        lock = threading.Condition()
        busy = [0]

        def worker(bench, spec, weight):
            try:
                code, cpu = self.run(bench, spec["name"], jobs, made_at)
                result = self.record(bench, spec, code, cpu)
            except Exception as e:      # any failure to run or read is a failure in the table
                result = {"exit": None, "cpu_minutes": 0.0, "figures": {}, "rows": {},
                          "problems": [f"{type(e).__name__}: {e}"]}
            print(f"{self.tag}: {bench} at {spec['name']}: exit {result['exit']}, "
                  f"{result['cpu_minutes']:.1f} CPU-minutes"
                  + "".join(f"; {p}" for p in result["problems"]), flush=True)
            with lock:
                results[bench][spec["name"]] = result
                try:
                    if len(results[bench]) == len(corners):
                        self.write_record(bench, made_at, corners, results[bench])
                        render()
                finally:
                    busy[0] -= weight
                    lock.notify_all()

        threads = []
        while queue:
            with lock:
                pick = next((k for k, (b, _) in enumerate(queue)
                             if busy[0] + self.weight_of(b, jobs) <= jobs), None)
                if pick is None:
                    lock.wait()
                    continue
                bench, spec = queue.pop(pick)
                weight = self.weight_of(bench, jobs)
                busy[0] += weight
            print(f"{self.tag}: {' '.join(self.command(bench, spec['name']))}", flush=True)
            t = threading.Thread(target=worker, args=(bench, spec, weight))
            t.start()
            threads.append(t)
        for t in threads:
            t.join()
        return results

    def reread(self, benches):
        """The records again from the runs' folders, without running: for a change in how
        a run is read. Exit code, CPU time and commit come from beside each run, or else
        from the bench's current record."""
        corners = self.corners()
        for bench in benches:
            path = self.records / f"{bench}.json"
            old = json.loads(path.read_text()) if path.is_file() else {"corners": {}}
            results, commits = {}, set()
            for spec in corners:
                meta = self.out / bench / f"{spec['name']}.run.json"
                if meta.is_file():
                    meta = json.loads(meta.read_text())
                elif spec["name"] in old["corners"]:
                    meta = dict(old["corners"][spec["name"]], commit=old["commit"])
                else:
                    raise SystemExit(f"{self.tag}: no run of {bench} at {spec['name']} "
                                     "to read")
                commits.add(meta["commit"])
                results[spec["name"]] = self.record(bench, spec, meta["exit"],
                                                    meta["cpu_minutes"])
            if len(commits) != 1:
                raise SystemExit(f"{self.tag}: the runs of {bench} are from commits {commits}")
            self.write_record(bench, commits.pop(), corners, results)

    def parser(self):
        """The command line that every study takes: benches, --jobs, --doc, --reread."""
        parser = argparse.ArgumentParser(prog=f"python3 -m autssp.{self.tag}")
        parser.add_argument("benches", nargs="*")
        parser.add_argument("--jobs", type=int, default=3)
        parser.add_argument("--doc", action="store_true", help="the document from the records")
        parser.add_argument("--reread", action="store_true",
                            help=f"the records from the runs in {self.out.relative_to(ROOT)}, "
                            "then the document")
        return parser

    # ---- the records

    def load_records(self, names=None):
        """{bench: record} from the records folder (or those of `names`). A record that
        can't be read, names another bench or lacks a corner of the configuration raises
        ValueError."""
        corners = [c["name"] for c in self.corners()]
        paths = (sorted(self.records.glob("*.json")) if names is None
                 else [self.records / f"{n}.json" for n in names
                       if (self.records / f"{n}.json").is_file()])
        records = {}
        for path in paths:
            if path.name in self.others:
                continue
            try:
                data = json.loads(path.read_text())
                bench, results = data["bench"], data["corners"]
                data["commit"], data["command"]
                if bench != path.stem:
                    raise ValueError(f"it is the record of {bench}")
                for corner in corners:
                    r = results[corner]
                    r["rows"], r["figures"], r["problems"], r["cpu_minutes"]
            except (ValueError, KeyError, TypeError) as e:
                what = f"no {e}" if isinstance(e, KeyError) else str(e)
                raise ValueError(f"{path} is not a record: {what}") from e
            records[bench] = data
        return records

    def open_items(self):
        """Runs and rows that failed, over every record."""
        bad = []
        for bench, data in self.load_records().items():
            for corner, r in data["corners"].items():
                bad += [f"{bench} at {corner}: {p}" for p in r["problems"]]
                bad += [f"{bench} at {corner}: {row} {v['status']}"
                        for row, v in r["rows"].items() if not passed(v["status"])]
        return bad

"""The logic (rtl/) in Icarus, driven by cocotb around autssp.loop.Loop.

Anything that stops Icarus or cocotb from running, or leaves no result, raises CosimError
(a SimError), so a bench that uses it fails."""
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from autssp.loop import Params
from autssp.sim import ROOT, SimError

RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
TOP = "autssp_logic"
RATIOS = range(16, 32)


class CosimError(SimError):
    """Icarus or cocotb did not run, or left no usable result."""


@dataclass
class ColdStart:
    n_div: int
    lock_time: float | None      # s from reset release; None if LOCK never rose and stayed
    vctrl: float                 # V, at the end of the run
    band: int                    # code in use at the end
    cal_fail: bool
    handover_ssen: float | None = None   # Hz, f - N f_ref over the period before SSEN rose
    handover_dzw: float | None = None    # Hz, the same before DZW rose


@dataclass
class Case:
    name: str
    passed: bool
    message: str


def _runner():
    try:
        from cocotb_tools.runner import get_runner
        return get_runner("icarus")
    except Exception as e:               # cocotb missing or Icarus not found
        raise CosimError(f"cocotb with Icarus cannot run: {e}") from e


def _search_path():
    # The simulator's Python gets the runner's sys.path: the project root and the
    # harness must be on it as absolute paths.
    for path in (str(BENCH), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)


def build(folder, rtl=RTL):
    """Compile every module of `rtl` into folder/sim_build; returns the build folder."""
    folder = Path(folder)
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise CosimError(f"no SystemVerilog sources in {rtl}")
    build_dir = folder / "sim_build"
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1ps"), log_file=folder / "build.log")
    except (Exception, SystemExit) as e:
        raise CosimError(f"Icarus did not compile {rtl} "
                         f"(see {folder / 'build.log'}): {e}") from e
    return build_dir


def read_results(path):
    """Cases of a cocotb results file; a missing or garbled file raises CosimError."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as e:
        raise CosimError(f"no readable cocotb results in {path}: {e}") from e
    cases = []
    for case in root.iter("testcase"):
        bad = [child for child in case if child.tag in ("failure", "error", "skipped")]
        message = ""
        if bad:
            message = (bad[0].get("message") or bad[0].text or bad[0].tag).strip()
        first_line = message.splitlines()[0] if message else ""
        cases.append(Case(case.get("name", "?"), not bad, first_line))
    if not cases:
        raise CosimError(f"{path} lists no test case")
    return cases


def run_module(folder, build_dir, module, env, only=None):
    """Run one cocotb module of benches/logic on a build (only the named cases, if given);
    returns its cases."""
    folder = Path(folder).resolve()   # cocotb runs in its own working folder
    _search_path()
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    runner = _runner()
    environment = {"AUTSSP_LOGIC_OUT": str(folder), **env}
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                    build_dir=build_dir, test_dir=folder, seed=1, extra_env=environment,
                    results_xml=str(results), log_file=folder / f"{module}.log",
                    testcase=list(only) if only else None)
    except (Exception, SystemExit) as e:
        # Under pytest the runner exits on a failed case, results written.
        if not results.is_file():
            raise CosimError(f"cocotb module {module} did not run "
                             f"(see {folder / (module + '.log')}): {e}") from e
    return read_results(results)


def cold_starts(params_json, folder, ratios, seed=1):
    """One cold start from reset for each ratio (N = 16..31), the logic around the model
    with the parameters of params_json. Returns {N: ColdStart}."""
    ratios = [int(n) for n in ratios]
    if not ratios or any(n not in RATIOS for n in ratios):
        raise ValueError(f"ratios must lie in 16..31: {ratios}")
    Params.from_json(params_json)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = build(folder)
    env = {"AUTSSP_PARAMS": str(Path(params_json).resolve()),
           "AUTSSP_RATIOS": ",".join(map(str, ratios)),
           "AUTSSP_SEED": str(int(seed))}
    cases = run_module(folder, build_dir, "cold_start", env)
    failed = [c for c in cases if not c.passed]
    if failed:
        raise CosimError(f"cold starts did not finish: {failed[0].message}")
    return read_cold_starts(folder / "cold_starts.json", ratios)


def handover(records, f_ref):
    """The oscillator's frequency error f - N f_ref (Hz) over the last period before SSEN
    rises and before DZW rises, from a cold start's records: {"ssen": error, "dzw": error}.
    Each is the error of largest magnitude over that control's rises, None if it never
    rose."""
    if not f_ref > 0:
        raise ValueError(f"reference frequency must be positive: {f_ref!r}")
    out = {}
    for name in ("ssen", "dzw"):
        worst = None
        for before, after in zip(records, records[1:]):
            if getattr(after.controls, name) and not getattr(before.controls, name):
                error = before.f_out - before.controls.n_div * f_ref
                if not math.isfinite(error):
                    raise ValueError(f"no frequency in the period before {name.upper()} "
                                     f"rose (record {before.k})")
                if worst is None or abs(error) > abs(worst):
                    worst = float(error)
        out[name] = worst
    return out


def read_cold_starts(path, ratios):
    """The cold starts written by benches/logic/cold_start.py, one for every ratio."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise CosimError(f"no readable cold starts in {path}: {e}") from e
    starts = {}
    for n in ratios:
        entry = data.get(str(n))
        if not isinstance(entry, dict):
            raise CosimError(f"{path}: no cold start for N = {n}")
        try:
            lock_time = entry["lock_time"]
            errors = entry["handover"]
            ssen, dzw = (None if errors[name] is None else _finite(errors[name])
                         for name in ("ssen", "dzw"))
            starts[n] = ColdStart(
                n_div=n, lock_time=None if lock_time is None else float(lock_time),
                vctrl=float(entry["vctrl"]), band=int(entry["band"]),
                cal_fail=bool(entry["cal_fail"]), handover_ssen=ssen, handover_dzw=dzw)
        except (KeyError, TypeError, ValueError) as e:
            raise CosimError(f"{path}: cold start for N = {n} is garbled: {e}") from e
    return starts



def _finite(value):
    if isinstance(value, bool) or not math.isfinite(float(value)):
        raise ValueError(f"not a finite number: {value!r}")
    return float(value)

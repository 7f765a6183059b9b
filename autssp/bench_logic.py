"""Bench logic: the logic's own cases and its reset tests in Icarus under cocotb, around the
model at the typical corner (benches/logic). `python3 -m autssp.bench_logic`.

Prints
   failures        cases of benches/logic/cases.py and reset.py that failed, each also
                   named on a '# miss:' line with its message
   cases           cases run
   reset_unknowns  outputs left x or z after reset with every input unknown, or after a
                   release of RST_N near a clock edge

`--require A,B` runs the named cases alone and exits non-zero when any of them misses. The
planted logic faults run the bench that way, because a fault needs only the case that it
breaks."""
import json
import os
import sys
from pathlib import Path

from autssp import cosim
from autssp.loop import Params
from autssp.sim import ROOT, SimError

PARAMS = ROOT / "benches" / "logic" / "model_tt.json"


def reset_tests(folder, build_dir):
    """The reset module's cases and the count of outputs it saw unknown."""
    report = Path(folder) / "reset.json"
    report.unlink(missing_ok=True)
    cases = cosim.run_module(folder, build_dir, "reset", {})
    try:
        return cases, len(json.loads(report.read_text())["unknown_outputs"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
        raise cosim.CosimError(f"the reset test left no readable report: {e}") from e


def main(folder, params=PARAMS, required=()):
    if not Path(params).is_file():
        raise SimError(f"the model's parameter file {params} is missing")
    Params.from_json(params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = cosim.build(folder)

    env = {"AUTSSP_PARAMS": str(Path(params).resolve())}
    if required:
        cases = cosim.run_module(folder, build_dir, "cases", env, only=required)
    else:
        cases, unknowns = reset_tests(folder, build_dir)
        cases += cosim.run_module(folder, build_dir, "cases", env)
    misses = [c for c in cases if not c.passed]
    for case in misses:
        print(f"# miss: {case.name}: {case.message}", flush=True)
    if not required:
        print(f"failures = {len(misses)}", flush=True)
        print(f"cases = {len(cases)}", flush=True)
        print(f"reset_unknowns = {unknowns}", flush=True)

    names = {case.name for case in cases}
    unknown = [name for name in required if name not in names]
    if unknown:
        raise SimError(f"required cases not in the bench: {unknown}")
    failed = [case.name for case in misses if case.name in required]
    if failed:
        raise SimError(f"required cases missed: {failed}")


if __name__ == "__main__":
    # signoff checks that a command reads the files it was given
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if os.environ.get(name):
            Path(os.environ[name]).read_text()
    run_folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic")
    required = ()
    if len(sys.argv) == 3 and sys.argv[1] == "--require":
        required = tuple(name for name in sys.argv[2].split(",") if name)
    elif len(sys.argv) != 1:
        print("usage: python3 -m autssp.bench_logic [--require CASE,CASE]", file=sys.stderr)
        sys.exit(2)
    try:
        main(run_folder, required=required)
    except (SimError, ValueError) as e:
        print(f"bench logic failed: {e}", file=sys.stderr)
        sys.exit(1)

"""Supply power by block in the loop bench's locked window.

The loop bench's closed-loop deck is run again in a folder of its own, with a copy of the
core in which every block instance draws its VDD through its own 0 V source, and the load's
two kit inverters through one more. spice/ is not changed. Each block's power is the mean
of its current over the bench's locked window times vdd, the window found as the bench
finds it (autssp/bench_loop.py), and the blocks' sum is held against the deck's whole
supply current and against the bench's own power_mw.

    python3 -m autssp.power_blocks LOOP_RUN_FOLDER OUT_FOLDER [--datasheet FILE]

LOOP_RUN_FOLDER is the loop bench's run folder at one corner (spec/loop/tt of a `signoff
sim` out folder). A finished run of the same deck in OUT_FOLDER is read, not repeated.
"""
import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from autssp import measure
from autssp.bench_loop import LOCK_EDGE, LOCK_TOL, MIN_WINDOW, N_DIV, PROBES
from autssp.sim import END_MARK, SimError, check_log, run, wrdata

CORE = "autssp_core"
SPLIT = "autssp_core_split"
LOAD = ("Xld1", "Xld2")
SUM_TOL = 0.01           # the blocks' sum against the whole supply, and against the bench
NAME = "power_blocks"


def _logical(text):
    """Logical lines of a netlist, continuations joined (comments kept as they are)."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def split_core(text):
    """The core's subcircuit with each instance's VDD on a port of its own: the new text
    and the instance names in netlist order."""
    lines, inside, names, header = _logical(text), False, [], None
    out = []
    for line in lines:
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == ".subckt" and fields[1] == CORE:
            inside, header = True, len(out)
            out.append(line)
            continue
        if inside and word == ".ends":
            inside = False
        elif inside and word.startswith("x"):
            if len(fields) < 3 or fields[1].upper() != "VDD":
                raise SimError(f"{CORE}: instance {fields[0]} does not take VDD first")
            names.append(fields[0])
            fields[1] = f"VDD_{fields[0].upper()}"
            line = " ".join(fields)
        out.append(line)
    if header is None or not names:
        raise SimError(f"no instances of {CORE} found")
    out[header] = (out[header].replace(f".subckt {CORE}", f".subckt {SPLIT}", 1) + " "
                   + " ".join(f"VDD_{n.upper()}" for n in names))
    return "\n".join(out) + "\n", names


def split_deck(deck, core_copy, names, name=NAME):
    """The loop bench's deck with the split core, an ammeter a block and one for the load,
    and its wrdata line writing NAME.dat with those currents after the bench's vectors."""
    lines = _logical(deck)
    out, seen = [], {"include": False, "xcore": False, "load": set(), "wrdata": False}
    for line in lines:
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == ".include" and fields[1].endswith("/spice/autssp_core.sp"):
            line = f".include {core_copy}"
            seen["include"] = True
        elif word == "xcore" and fields[-1] == CORE:
            fields[-1:] = [f"VDD_{n.upper()}" for n in names] + [SPLIT]
            line = " ".join(fields)
            line += "\n" + "\n".join(f"Vsup_{n.lower()} VDD VDD_{n.upper()} 0"
                                     for n in names)
            seen["xcore"] = True
        elif fields and fields[0] in LOAD:
            if fields[2].upper() != "VDD":
                raise SimError(f"load {fields[0]} does not take VDD second")
            fields[2] = "VDD_LOAD"
            line = " ".join(fields)
            if not seen["load"]:
                line = "Vsup_load VDD VDD_LOAD 0\n" + line
            seen["load"].add(fields[0])
        elif word == "wrdata":
            fields[1] = f"{name}.dat"
            line = " ".join(fields + [f"i(vsup_{n.lower()})" for n in names]
                            + ["i(vsup_load)"])
            seen["wrdata"] = True
        out.append(line)
    out[0] = f"* autssp power by block, from the loop bench's deck: {out[0].lstrip('* ')}"
    missing = [k for k, v in seen.items() if not v] + (
        ["load"] if seen["load"] != set(LOAD) else [])
    if missing:
        raise SimError(f"the loop deck lacks what the split needs: {sorted(set(missing))}")
    return "\n".join(out) + "\n"


def pass_deck(folder):
    """The bench's closed-loop deck: the pass loop under the last setting that it tried."""
    decks = sorted(Path(folder).glob("loop_[0-9].sp"))
    if not decks:
        raise SimError(f"{folder}: no closed-loop pass (loop_K.sp)")
    return decks[-1]


def bench_power(folder):
    """power_mw as the loop bench printed it (command.log)."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise SimError(f"{log} is missing")
    found = re.findall(r"^power_mw = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"),
                       re.MULTILINE)
    if len(found) != 1:
        raise SimError(f"{log}: {len(found)} power_mw lines, not one")
    return float(found[0])


def corner_vdd(folder):
    header = Path(folder) / "header.spice"
    m = re.search(r"^\.param vdd=([0-9.eE+-]+)", header.read_text() if header.is_file()
                  else "", re.MULTILINE)
    if not m:
        raise SimError(f"{header}: no .param vdd")
    return float(m.group(1))


def locked_window(t, w, vdd):
    """The loop bench's window: its locked cycles at the end, at least MIN_WINDOW."""
    samp = measure.crossings(t, w["xcore.cks"], vdd / 2, "fall")
    smp = measure.crossings(t, w["xcore.smp"], vdd / 2, LOCK_EDGE)
    out = measure.crossings(t, w["clk_out"], vdd / 2, "rise")
    pe = measure.phase_errors(samp, smp)[:-1]
    counts = measure.cycles_per_period(samp, out)
    flla = np.array([np.max(w["fllact"][(t >= a) & (t < b)], initial=0.0)
                     for a, b in zip(samp[:-1], samp[1:])])
    ok = (np.asarray(counts) == N_DIV) & (flla < vdd / 2)
    win = max(measure.locked_window(pe, ok, LOCK_TOL), MIN_WINDOW)
    if win > len(pe):
        raise SimError("the run is shorter than the locked window")
    return samp[-win - 1], samp[-1], win


def mean_power(t, current, t0, t1, vdd):
    """Mean of current times vdd over [t0, t1] (W), averaged over time."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise SimError("the window holds fewer than two time points")
    return float(np.trapezoid(current[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd)


def split(run_folder, out_folder):
    """{'blocks': [(instance, W)], 'load': W, 'supply': W, 'bench': W, 'window': ...}."""
    run_folder, out_folder = Path(run_folder).resolve(), Path(out_folder).resolve()
    deck_path = pass_deck(run_folder)
    deck = deck_path.read_text()
    m = re.search(r"^\.include (\S+/spice/autssp_core\.sp)\s*$", deck, re.MULTILINE)
    if not m or not Path(m.group(1)).is_file():
        raise SimError(f"{deck_path}: no readable include of spice/autssp_core.sp")
    core_text, names = split_core(Path(m.group(1)).read_text())
    out_folder.mkdir(parents=True, exist_ok=True)
    core_copy = out_folder / "autssp_core_split.sp"
    text = split_deck(deck, core_copy, names)

    # a finished run of this very deck is read again
    log, sp = out_folder / f"{NAME}.log", out_folder / f"{NAME}.sp"
    fresh = not (sp.is_file() and sp.read_text() == text and log.is_file()
                 and END_MARK in log.read_text(errors="replace"))
    if fresh:
        core_copy.write_text("* autssp_core with one VDD port a block instance, written by "
                             "autssp/power_blocks.py from spice/autssp_core.sp\n" + core_text)
        init = run_folder / ".spiceinit"
        if not init.is_file():
            raise SimError(f"{init} is missing")
        shutil.copy(init, out_folder / ".spiceinit")
        run(out_folder, NAME, text)
    else:
        check_log(log.read_text(errors="replace"), str(log))
    if not deck_path.with_suffix(".dat").is_file():
        raise SimError(f"{deck_path}: the bench's pass has not finished (no .dat)")
    columns = list(PROBES) + ["i(vdd)"] + names + ["load"]
    t, ys = wrdata(out_folder / f"{NAME}.dat", len(columns))
    w = dict(zip(columns, ys))
    vdd = corner_vdd(run_folder)
    t0, t1, win = locked_window(t, w, vdd)
    return {"blocks": [(n, mean_power(t, w[n], t0, t1, vdd)) for n in names],
            "load": mean_power(t, w["load"], t0, t1, vdd),
            "supply": -mean_power(t, w["i(vdd)"], t0, t1, vdd),
            "bench": bench_power(run_folder) * 1e-3,
            "window": (t0, t1, win), "deck": deck_path, "cpu_fresh": fresh}


CELLS = {"Xref": "refbuf", "Xsam": "sampler", "Xcp": "sscp", "Xcomp": "sscpcomp",
         "Xbias": "bias", "Xvmid": "vmidbuf", "Xlpf": "lpf", "Xvco": "vco", "Xmmd": "mmd",
         "Xpfd": "pfd", "Xdz": "dzpump", "Xob": "outbuf", "Xdcc": "dcc", "Xwin": "vwin",
         "Xlkd": "lockdet"}


def table(result):
    """The split as a Markdown table (uW and share of the sum), checked against the whole
    supply and the bench's figure."""
    rows = result["blocks"] + [("load", result["load"])]
    total = sum(p for _, p in rows)
    for name, ref in (("the deck's whole supply", result["supply"]),
                      ("the loop bench's power_mw", result["bench"])):
        if not abs(total - ref) <= SUM_TOL * abs(ref):
            raise SimError(f"the blocks' sum {total * 1e6:.2f} uW differs from {name} "
                           f"{ref * 1e6:.2f} uW by more than {SUM_TOL:.0%}")
    lines = ["| block | instance | power (uW) | share (%) |", "|---|---|---|---|"]
    for name, p in rows:
        cell = CELLS.get(name, "INVx3 + INVx8 (the lane's load)" if name == "load" else name)
        inst = "Xld1, Xld2" if name == "load" else name
        lines.append(f"| {cell} | {inst} | {p * 1e6:.2f} | {100 * p / total:.1f} |")
    lines.append(f"| sum | | {total * 1e6:.2f} | 100.0 |")
    lines.append(f"| whole supply, i(Vdd) | | {result['supply'] * 1e6:.2f} | |")
    lines.append(f"| loop bench's power_mw | | {result['bench'] * 1e6:.2f} | |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m autssp.power_blocks")
    ap.add_argument("run_folder")
    ap.add_argument("out_folder")
    ap.add_argument("--datasheet")
    args = ap.parse_args(argv)
    result = split(args.run_folder, args.out_folder)
    text = table(result)
    t0, t1, win = result["window"]
    note = (f"the deck {result['deck'].name} of {args.run_folder} over its locked window "
            f"({t0 * 1e9:.3f}-{t1 * 1e9:.3f} ns, {win} reference cycles)")
    print(text + note)
    if args.datasheet:
        from autssp.datasheet import write_section
        write_section(args.datasheet, "Power at lock, tt",
                      f"python3 -m autssp.power_blocks {args.run_folder} {args.out_folder} "
                      f"--datasheet {args.datasheet}", note, text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as e:
        print(f"power_blocks: {e}", file=sys.stderr)
        sys.exit(1)

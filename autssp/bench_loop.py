"""Bench loop: the closed loop on transistors at N = 31, 7.75 GHz, at the run's corner, and
the model's answer to the same phase step.

| figure | meaning |
|---|---|
| locked_cycles | reference cycles at the end with 31 output cycles, a phase error within 1 ps of the window's mean, and the FLL idle (FLLACT low) |
| spe_ps | absolute mean phase error over the locked window (the last 32 cycles if shorter) |
| spur_dbc | largest 250 MHz sideband of CLK_OUT over that window |
| power_mw | mean supply power over that window (core, buffer, corrector and load) |
| vctrl_lock_v | mean control voltage at the sampling edges of that window |
| step_error_pct | largest difference over the first 40 cycles between the model's and the transistors' phase error, in percent of the step (the first error less the locked mean) |
| tail_error_pct | largest difference over cycles 6-39 between the model's and the transistors' phase error, each less its own mean over cycles 24-39, in percent of the transistors' largest excursion from that mean there |

With AUTSSP_LOOP_LOGIC=on (or as bench loop_logic) the controls come from the logic in
Icarus through d_cosim, and the bench also prints the logic's own view of the run:

| figure | meaning |
|---|---|
| lock_count | cycles that the lock detector holds towards LOCK at the run's end: the least of its counts of cycles seen, of cycles in a row with one DIV edge, and of cycles in a row with no valid FLLACT read of 1 (LOCK needs 64) |
| lock_high | 1 if LOCK rose during the run |
| vsok_high_cycles | REFD edges at which the logic read VSOK high (the detector's count over its window, which holds the whole run) |
| fllact_reads | valid FLLACT reads of 1 |
| count_errors | REFD edges whose DIV count is not 1, from the fourth edge on (the first to count a whole window inside the run) |
| state_left | 1 if the sequencer left LOCK_WAIT and LOCKED |
| band_moved | 1 if BAND left the preset code |
| lol_set | 1 if LOL was set |
| winen_cycles | REFD edges with WINEN high |
| vsok_read_mismatches | REFD edges at which the logic's VSOK differs from the waveform's |

AUTSSP_LOOP_STUDY=steps also prints how far spe_ps and locked_cycles move with half the
time step at the buffer's edges. AUTSSP_LOOP_STUDY=plain, with the logic on, prints the
figures of the same loop with bench levels as controls, with the suffix _plain."""
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from autssp import measure
from autssp.bench_osc import frequencies
from autssp.blocks import undisturbed_crossing
from autssp.loop import Params, phase_step
from autssp.sim import ROOT, SimError, deck_head, emit, kit_cells, run, wrdata

F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 31
F_OUT = N_DIV * F_REF
OFFSET = 20e-12          # the reference's preset phase error
# Closed-loop reference periods: the step error's 40, and 32 locked at the end. The loop
# settles its step in 3 to 6 periods in CI, so 41 leave 32 locked cycles even for a loop
# half as fast again.
LOOP_CYCLES = 41
T_MAX = 4e-12            # largest time step (32 a cycle at 7.75 GHz)
# First reference edge of the open-loop passes, late enough for the closed loop's first
# phase error to come out as placed (doc/notes/loop-bench-cost.md).
T_FIRST = 6e-9
PASS_STOP = T_FIRST + 1.5 * T_REF
# The first pass knows no edges yet and takes breakpoints from each source edge to
# FIRST_SPAN after it, which holds every group of the buffer's edges (the last, DLB rising,
# comes 513 ps after its source edge at slow).
FIRST_SPAN = 0.7e-9
LOCK_TOL = 1e-12
MIN_WINDOW = 32
# The load, and the logic's inverters. signoff's netlist brings INVx1 ahead of this copy
# for vwin and lockdet, and ngspice keeps the first definition.
KIT_CELLS = ("INVx1_ASAP7_75t_L", "INVx3_ASAP7_75t_L", "INVx8_ASAP7_75t_L")
# The pump raises VCTRL while VSAM is above VREF and the oscillator speeds up with VCTRL,
# so the loop is stable where the sampled node falls through vdd/2: it locks on that slope.
LOCK_EDGE = "fall"
# Internal nets read from the core
PROBES = ("xcore.smp", "xcore.cks", "xcore.cksb", "xcore.vctrl", "div", "refd",
          "xcore.xref.dlb", "clk_out", "fllact", "xcore.vsam", "xcore.pulse", "vsok",
          "xcore.obi")
HOLD_READ = 1e-9         # the held VSAM is read this long after each sampling edge
LATCH = "xcore.xdz.fa"   # the FLLACT latch's inverted node: high while FLLACT is clear
# The logic in the closed loop: rtl/ under the bench's testbench, compiled by Icarus and run
# by ngspice's d_cosim (the module must be the only top level).
LOGIC_TOP = "autssp_loop_logic"
LOGIC_SOURCES = (sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/loop_logic_top.sv"])

# Breakpoints every BREAK_STEP over each group of the reference buffer's edges, from
# EDGE_LEAD before it to EDGE_TRAIL after it. The kit's BSIM-CMG returns a NaN iterate when a
# whole driver edge falls inside one step, and ngspice then retries until the step collapses
# (doc/notes/loop-step-halving.md). The groups, each timed from its source edge: the outputs
# on the rising edge (CKSB, CKS, REFD, then PULSE), the same on the falling edge, and the
# delay line's output DLB falling (the pulse's end) and rising.
BREAK_STEP = 2e-12
EDGE_LEAD = 15e-12       # the pre-drivers switch a few ps ahead of the outputs
EDGE_TRAIL = 20e-12      # PULSE, the dummy's clock and the held node settle after CKS
GROUPS = {"rise": (0, (("xcore.cksb", "rise"), ("xcore.cks", "fall"), ("refd", "rise"))),
          "fall": (1, (("xcore.cksb", "fall"), ("xcore.cks", "rise"), ("refd", "fall"))),
          "end": (0, (("xcore.xref.dlb", "fall"),)),
          "back": (1, (("xcore.xref.dlb", "rise"),))}
# Settings in the order tried (breakpoint spacing, margins scaled by): a run that stops or
# ends without its end mark is run again with finer steps over wider windows.
SETTINGS = ((BREAK_STEP, 1.0), (BREAK_STEP / 2, 2.0))
# Integration: trap (no numerical damping of the phase), the default charge tolerance.
METHOD = "trap"
CHGTOL = 1e-14


def _params(c, band, vc0, tref0, ssen, fllen, tper):
    bits = [(band >> k) & 1 for k in range(6)]
    lines = [f".param b{k}={b}" for k, b in enumerate(bits)]
    lines += [f".param vc0={vc0:.6f} tref0={tref0:.6e} ssen={ssen} fllen={fllen} "
              f"tper={tper:.6e}"]
    return "\n".join(lines) + "\n"


def _ic(vc0, vdd, logic):
    # The control voltage and the filter's C1 node start at the preset; the ring gets a kick.
    # With the logic, the FLLACT latch starts clear, as the FLL's quiet reads leave it: the
    # logic clears it only after reading a 1, where the bench levels pulse FLLCLR anyway.
    text = (f".ic v(xcore.vctrl)={vc0:.6f} v(xcore.xlpf.vc1)={vc0:.6f} "
            f"v(xcore.xvco.n1)=0")
    if logic:
        text += f" v({LATCH})={vdd:.4f}"
    return text + "\n"


CPU_PASSES = {}          # ngspice's CPU time of each run, in minutes, by run name


def _source_edges(tref0, tstop, tper):
    """The reference source's rising and falling edges within a pass."""
    rises = tref0 + tper * np.arange(int(np.floor((tstop - tref0) / tper)) + 1)
    return rises, rises + T_REF / 2


def _windows(edges, tref0, tstop, tper, scale):
    """Spans to hold breakpoints in. `edges` gives each group's first and last edge after
    its source edge (s); None, for the first pass, which knows no edges yet and takes
    FIRST_SPAN after each edge of its single reference pulse."""
    if edges is None:
        return [(x - 2e-12, min(x + FIRST_SPAN, tstop)) for x in (tref0, tref0 + T_REF / 2)
                if x < tstop]
    lead, trail = EDGE_LEAD * scale, EDGE_TRAIL * scale
    sources = _source_edges(tref0, tstop, tper)
    spans = [(x + lo - lead, x + hi + trail)
             for name, (kind, _) in GROUPS.items() for lo, hi in [edges[name]]
             for x in sources[kind]]
    return sorted((a, min(b, tstop)) for a, b in spans if a < tstop)


def _breakpoints(spans, step):
    """A dummy PWL source on its own node whose corners are ngspice breakpoints."""
    points = np.unique(np.concatenate(
        [a + step * np.arange(int(np.floor((b - a) / step + 1e-6)) + 1) for a, b in spans]))
    points = points[points > 0]
    items = [f"{x:.7e} 0" for x in points]
    lines = ["Vbrk BRK 0 PWL("]
    lines += ["+ " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)]
    lines += ["+ )", "Rbrk BRK 0 1G"]
    return "\n".join(lines) + "\n"


def _operating_point(text):
    """Node voltages of the initial transient solution in an ngspice log (top-level and
    subcircuit nets; the models' internal nodes and branch currents are left out)."""
    if "Initial Transient Solution" not in text:
        return {}
    op = {}
    for line in text.split("Initial Transient Solution", 1)[1].splitlines()[5:]:
        if not line.strip():
            break
        m = re.match(r"([a-z0-9_.]+)\s+([-+0-9.e]+)$", line.strip())
        if m:
            op[m.group(1)] = float(m.group(2))
    return op


def _nodeset(op):
    # The whole core's operating point is fragile: gmin and source stepping fail on some
    # decks and pass on near copies of them. Start every pass after the first from the
    # previous pass's solution. The .ic nets stay with .ic.
    held = ("xcore.vctrl", "xcore.xlpf.vc1", "xcore.xvco.n1", LATCH)
    items = [f"v({k})={v:.6g}" for k, v in op.items() if k not in held]
    return "".join(".nodeset " + " ".join(items[i:i + 8]) + "\n"
                   for i in range(0, len(items), 8))


def _deck(c, folder, name, band, vc0, tref0, ssen, fllen, tstop, edges, op, tper=T_REF,
          settings=SETTINGS, logic=False):
    """One pass under the first setting that runs it: time, the probes, its operating
    point and the name of the run that made them."""
    errors = []
    for k, (step, scale) in enumerate(settings):
        spans = _windows(edges, tref0, tstop, tper, scale)
        try:
            return _deck_once(c, folder, f"{name}_{k}", band, vc0, tref0, ssen, fllen,
                              tstop, tper, spans, step, op, logic)
        except SimError as e:
            text = str(e).lower()
            if ("timestep too small" not in text and "did not reach its end" not in text
                    and "operating point" not in text):
                raise
            errors.append(str(e))
    raise SimError(f"pass {name} stopped under every setting: " + " | ".join(errors))


def _compile_logic(folder, name, band):
    """The testbench of one pass, compiled by Icarus into folder/NAME.vvp; it writes its
    trace to NAME.trace."""
    missing = [str(f) for f in LOGIC_SOURCES if not f.is_file()]
    if missing or len(LOGIC_SOURCES) < 2:
        raise SimError(f"the logic's sources are missing: {missing or 'rtl/*.sv'}")
    cmd = ["iverilog", "-g2012", "-s", LOGIC_TOP, "-o", f"{name}.vvp",
           f"-P{LOGIC_TOP}.PRESET_BAND={band}", f'-P{LOGIC_TOP}.TRACE="{name}.trace"']
    cmd += [str(f) for f in LOGIC_SOURCES]
    try:
        proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as e:
        raise SimError(f"Icarus cannot run: {e}") from e
    if proc.returncode != 0 or not (Path(folder) / f"{name}.vvp").is_file():
        raise SimError(f"Icarus did not compile the loop's logic: "
                       f"{(proc.stdout + proc.stderr).strip()[:500]}")
    (Path(folder) / f"{name}.trace").unlink(missing_ok=True)
    return (f'.model logic d_cosim simulation="ivlng" sim_args=["{name}.vvp"] '
            "delay=1e-12\n")


def _deck_once(c, folder, name, band, vc0, tref0, ssen, fllen, tstop, tper, spans, step,
               op, logic=False):
    body = (ROOT / "benches/loop.sp").read_text()
    if logic:
        body += (ROOT / "benches/loop_logic.sp").read_text() + _compile_logic(folder, name,
                                                                              band)
    else:
        body += (ROOT / "benches/loop_levels.sp").read_text()
    vecs = " ".join(f"v({p})" for p in PROBES) + " i(vdd)"
    control = (
        ".control\n"
        f"tran 1p {tstop:.4e} 0 {T_MAX:.3e}\n"
        "rusage time\n"
        f"wrdata {name}.dat {vecs}\n"
        "echo autssp_run_complete\n"
        ".endc\n.end\n")
    head = deck_head(c, f"autssp loop bench, pass {name}, corner {c.name}",
                     [ROOT / "spice/mmd.sp", ROOT / "spice/autssp_core.sp",
                      folder / "kitcells.sp"])
    deck = (head + _params(c, band, vc0, tref0, ssen, fllen, tper) + body
            + _breakpoints(spans, step) + _ic(vc0, c.vdd, logic)
            + (_nodeset(op) if op else "")
            + f".options method={METHOD} chgtol={CHGTOL:.1e}\n" + control)
    text = run(folder, name, deck)
    t, ys = wrdata(folder / f"{name}.dat", len(PROBES) + 1)
    cpu = _analysis_minutes(text)
    CPU_PASSES[name] = cpu
    print(f"run {name}: {len(t)} time points, breakpoints every {step * 1e12:g} ps "
          f"over {sum(b - a for a, b in spans) * 1e9:.3f} ns, "
          + ("logic in d_cosim, " if logic else "controls as bench levels, ")
          + (f"{cpu:.1f} CPU-min" if cpu is not None else "CPU time not logged"), flush=True)
    return t, dict(zip(PROBES + ("i(vdd)",), ys)), _operating_point(text), name


def _analysis_minutes(text):
    """ngspice's own CPU time of a run (`rusage time`), in minutes; None if not logged."""
    m = re.search(r"^Total analysis time \(seconds\) = ([0-9.]+(?:e[-+]?\d+)?)\s*$", text,
                  re.MULTILINE)
    return float(m.group(1)) / 60 if m else None


def pick_band(c, folder):
    """Band and control voltage for 7.75 GHz nearest mid-range, from the loaded oscillator
    at this corner: every eighth code at mid-range, then the three codes nearest 7.75 GHz
    (log-frequency interpolated) over the control range."""
    coarse = list(range(0, 64, 8)) + [63]
    f_mid = np.array(frequencies(c, folder, [(b, 0.35) for b in coarse], name="osc_coarse"))
    # frequency falls with the code: interpolate the code on log f (an end code where
    # 7.75 GHz lies beyond the bands at mid-range; the control range may still reach it)
    c0 = int(round(np.interp(-np.log(F_OUT), -np.log(f_mid), coarse)))
    codes = [b for b in (c0 - 1, c0, c0 + 1) if 0 <= b <= 63]
    vgrid = (0.20, 0.35, 0.50)
    f = frequencies(c, folder, [(b, v) for b in codes for v in vgrid], name="osc_fine")
    best = None
    for k, band in enumerate(codes):
        fb = f[3 * k:3 * k + 3]
        if not fb[0] <= F_OUT <= fb[-1]:
            continue
        v = float(np.interp(F_OUT, fb, vgrid))
        j = 0 if v < vgrid[1] else 1
        gain = (fb[j + 1] - fb[j]) / (vgrid[j + 1] - vgrid[j])
        if best is None or abs(v - 0.35) < abs(best[1] - 0.35):
            best = (band, v, gain)
    if best is None:
        raise SimError("no band reaches 7.75 GHz within control 0.20-0.50 V")
    return best


def _freq(t, w, vdd, t0):
    """The oscillator's frequency in an open-loop pass, read on OBI."""
    # Not on SMP, whose sampler kick can add crossings, and not on CLK_OUT: the corrector
    # settles within a few ns of the pass's start, and its trim moves CLK_OUT's edges by
    # picoseconds over the pass, which reads as a frequency error of the order of the
    # secant's own step.
    r = measure.crossings(t, w["xcore.obi"], vdd / 2, "rise")
    r = r[r > t0]
    if len(r) < 20:
        raise SimError("the ring gave too few cycles in the open-loop pass")
    return (len(r) - 1) / (r[-1] - r[0])


def _edges(t, w, vdd, tref0, tstop, tper):
    """Each group's first and last edge in a pass, timed from the latest source edge of its
    kind (s)."""
    sources = _source_edges(tref0, tstop, tper)
    out = {}
    for name, (kind, signals) in GROUPS.items():
        delays = []
        for signal, edge in signals:
            x = measure.crossings(t, w[signal], vdd / 2, edge)
            x = x[x > sources[kind][0]]
            if len(x) == 0:
                raise SimError(f"open-loop pass: no {edge} edge on {signal}")
            k = np.searchsorted(sources[kind], x, "right") - 1
            delays.append(x - sources[kind][k])
        delays = np.concatenate(delays)
        out[name] = (float(np.min(delays)), float(np.max(delays)))
    return out


def _open_pass(c, folder, name, band, vc0, edges, op):
    """An open-loop pass: the oscillator's frequency and the buffer's edges. The first
    pass has one reference pulse and runs one period after it."""
    tper, tstop = (1.0, T_FIRST + T_REF * 1.125) if edges is None else (T_REF, PASS_STOP)
    t, w, op, _ = _deck(c, folder, name, band, vc0, T_FIRST, 0, 0, tstop, edges, op, tper)
    edges = _edges(t, w, c.vdd, T_FIRST, tstop, tper)
    print(f"run {name}: buffer edges after the source edge (ps): " + ", ".join(
        f"{g} {lo * 1e12:.1f}-{hi * 1e12:.1f}" for g, (lo, hi) in edges.items()), flush=True)
    return t, w, op, _freq(t, w, c.vdd, T_FIRST), edges


def _closed_loop(c, folder, name, band, v_preset, tref0, edges, op, settings, logic=False):
    """The closed-loop figures of one run; with the logic, its figures from the trace too."""
    t_stop = tref0 + LOOP_CYCLES * T_REF + T_REF / 8
    t, w, _, run_name = _deck(c, folder, name, band, v_preset, tref0, 1, 1, t_stop, edges,
                              op, settings=settings, logic=logic)
    samp = measure.crossings(t, w["xcore.cks"], c.vdd / 2, "fall")
    smp = measure.crossings(t, w["xcore.smp"], c.vdd / 2, LOCK_EDGE)
    out = measure.crossings(t, w["clk_out"], c.vdd / 2, "rise")
    pe = measure.phase_errors(samp, smp)
    counts = measure.cycles_per_period(samp, out)
    flla = np.array([np.max(w["fllact"][(t >= a) & (t < b)], initial=0.0)
                     for a, b in zip(samp[:-1], samp[1:])])
    pe = pe[:-1]                               # one per whole reference period
    ok = (np.asarray(counts) == N_DIV) & (flla < c.vdd / 2)
    locked = measure.locked_window(pe, ok, LOCK_TOL)
    win = max(locked, MIN_WINDOW)
    if win > len(pe):
        raise SimError("the run is shorter than the locked window")
    t0, t1 = samp[-win - 1], samp[-1]
    sel = (t >= t0) & (t <= t1)
    # the time steps are uneven (fine at the buffer's edges): average over time
    power = -np.trapezoid(w["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * c.vdd
    # the carrier where the output runs over the window (7.75 GHz once locked)
    f_car = measure.frequency(t, w["clk_out"], c.vdd / 2, t0, t1)
    spur = measure.spur_dbc(t[sel], w["clk_out"][sel], f_car, F_REF)
    vctrl = np.interp(samp[-win - 1:], t, w["xcore.vctrl"])
    held = np.interp(samp[:-1] + HOLD_READ, t, w["xcore.vsam"])
    # the model's phase error is the ring's own, against the crossing that no sample kicked
    undisturbed = np.array([s - undisturbed_crossing(smp, s) for s in samp[:-1]])
    figures = {"pe": pe, "pe_undisturbed": undisturbed, "vsam_held_v": held,
               "vctrl_lock_v": float(np.mean(vctrl)),
               "pe_first_ps": pe[0] * 1e12, "locked_cycles": locked,
               "pe_lock_ps": float(np.mean(pe[-win:])) * 1e12,
               "spe_ps": abs(float(np.mean(pe[-win:]))) * 1e12, "spur_dbc": spur,
               "power_mw": float(power) * 1e3, "run": run_name}
    if logic:
        refd = measure.crossings(t, w["refd"], c.vdd / 2, "rise")
        trace = read_logic_trace(Path(folder) / f"{run_name}.trace", refd)
        figures.update(logic_figures(trace, band))
        vsok = np.interp(refd, t, w["vsok"]) > c.vdd / 2
        figures["vsok_read_mismatches"] = int(np.sum(vsok != trace["vsok"].astype(bool)))
    return pe, figures


# ---- the logic's trace ----

TRACE_COLUMNS = ("edge", "time_ps", "state", "band", "lock", "lol", "delta", "vsok", "vlo",
                 "vhi", "read_valid", "read_value", "fllclr", "winen", "filled", "one_run",
                 "quiet_run", "vsok_high")
# autssp_seq's states as numbered by its enum
LOCK_WAIT, LOCKED = 8, 9
# A REFD edge's count covers the DIV edges between the falling edges two and three before
# it, so the first edge whose count lies wholly inside the run is the fourth.
FIRST_FULL_COUNT = 3
TRACE_SKEW = 10e-12      # the logic's edge against the waveform's REFD crossing


def read_logic_trace(path, refd_edges):
    """The logic's trace of one closed-loop run (benches/loop_logic_top.sv), one row a REFD
    rising edge, checked against the REFD rising edges of the run's waveform (s): every
    column as an integer array. A missing, garbled or short trace raises SimError."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"the logic wrote no trace: {path} is missing")
    lines = [ln.split() for ln in path.read_text(errors="replace").splitlines()
             if ln.strip() and not ln.startswith("#")]
    if not lines or tuple(lines[0]) != TRACE_COLUMNS:
        raise SimError(f"{path}: no trace header")
    rows = []
    for k, cells in enumerate(lines[1:]):
        if len(cells) != len(TRACE_COLUMNS) or not all(re.fullmatch(r"\d+", x)
                                                       for x in cells):
            raise SimError(f"{path}: row {k} is garbled: {' '.join(cells)}")
        rows.append([int(x) for x in cells])
    refd_edges = np.asarray(refd_edges, dtype=float)
    if len(rows) != len(refd_edges) or len(rows) == 0:
        raise SimError(f"{path}: {len(rows)} rows for {len(refd_edges)} REFD edges")
    table = {name: np.array(col) for name, col in zip(TRACE_COLUMNS, zip(*rows))}
    if not np.array_equal(table["edge"], np.arange(len(rows))):
        raise SimError(f"{path}: edges out of order")
    skew = np.abs(table["time_ps"] * 1e-12 - refd_edges)
    if np.max(skew) > TRACE_SKEW:
        raise SimError(f"{path}: the logic's edges lie up to {np.max(skew) * 1e12:.1f} ps "
                       "from the waveform's REFD edges")
    return table


def logic_figures(trace, band):
    """The logic's figures of one run from its trace (see the module's table)."""
    last = {name: int(col[-1]) for name, col in trace.items()}
    counts = trace["delta"][FIRST_FULL_COUNT:]
    if len(counts) == 0:
        raise SimError("the trace is shorter than the logic's first full count")
    states = set(int(x) for x in trace["state"])
    return {
        "lock_count": min(last["filled"], last["one_run"], last["quiet_run"]),
        "lock_high": int(np.any(trace["lock"] == 1)),
        "vsok_high_cycles": last["vsok_high"],
        "fllact_reads": int(np.sum((trace["read_valid"] == 1) & (trace["read_value"] == 1))),
        "count_errors": int(np.sum(counts != 1)),
        "counts_read": len(counts),
        "logic_cycles": len(trace["edge"]),
        "state_left": int(not states <= {LOCK_WAIT, LOCKED}),
        "band_moved": int(np.any(trace["band"] != band)),
        "lol_set": int(np.any(trace["lol"] == 1)),
        "winen_cycles": int(np.sum(trace["winen"])),
    }


def _place(t, w, vdd, f_open):
    """The closed loop's first reference edge, from the open-loop pass at the lock value:
    it samples an oscillator crossing OFFSET late, lies within half a period of T_FIRST,
    and puts REFD nearest a divider edge so that the FLL's dead zone holds. Returns that
    edge and the REFD edge's distance from the divider edge (s)."""
    t_samp = measure.crossings(t, w["xcore.cks"], vdd / 2, "fall")
    refd = measure.crossings(t, w["refd"], vdd / 2, "rise")
    t_samp, refd = t_samp[t_samp > T_FIRST], refd[refd > T_FIRST]
    if len(t_samp) < 1 or len(refd) < 1:
        raise SimError("open-loop pass: no sampling edge or REFD edge")
    d_samp = t_samp[0] - T_FIRST          # reference source to the sampling edge
    d_refd = refd[0] - T_FIRST            # reference source to the PFD's REF input

    # The closed loop's ring runs at 7.75 GHz from its preset and this pass's ring at
    # f_open, so its crossings and divider edges come f_open / F_OUT as late. A shift by
    # whole reference periods would put the first error 10-17 ps off.
    scale = f_open / F_OUT
    smp = measure.crossings(t, w["xcore.smp"], vdd / 2, LOCK_EDGE) * scale
    div = measure.crossings(t, w["div"], vdd / 2, "rise") * scale
    t_edge = smp + OFFSET - d_samp
    t_edge = t_edge[np.abs(t_edge - T_FIRST) <= T_REF / 2]
    if len(t_edge) == 0 or len(div) == 0:
        raise SimError("open-loop pass: no oscillator crossing or divider edge to place "
                       "the reference on")
    # each candidate's REFD edge against its nearest divider edge
    gap = t_edge[:, None] + d_refd - div[None, :]
    skew = gap[np.arange(len(t_edge)), np.argmin(np.abs(gap), axis=1)]
    j = int(np.argmin(np.abs(skew)))
    return float(t_edge[j]), float(skew[j])


def _model_bands(band):
    return [b for b in (band - 1, band, band + 1) if 0 <= b <= 63]


def _fit(folder, bands):
    """autssp.blocks.measure over `bands` in folder/blocks, VCTRL stepped 25 mV apart
    around the lock (blocks.OSC_VCTRL_LOCK), in a child Python process so that its CPU time
    is counted apart: the model's parameters and that CPU time (min). The child's own
    output goes to folder/blocks.log."""
    code = ("from autssp.sim import Corner\nfrom autssp import blocks\nc = Corner()\n"
            f"blocks.measure(c, c.dir / 'blocks', {list(bands)!r}, thresholds=False, "
            "osc_levels=blocks.OSC_VCTRL_LOCK)\n")
    log = Path(folder) / "blocks.log"
    with open(log, "w") as out:
        proc = subprocess.Popen([sys.executable, "-c", code], cwd=ROOT, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    if proc.returncode != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-3:]
        raise SimError(f"the model's block runs failed (exit {proc.returncode}, "
                       f"{log}): " + " | ".join(tail))
    params = Params.from_json(Path(folder) / "blocks/params.json")
    return params, (usage.ru_utime + usage.ru_stime) / 60


def _step_error(params, band, pe, pe_lock):
    """The model's answer to the transistors' step and the step error (%). The model starts
    at its own lock value with the transistors' first phase error; the step is that error
    less the transistors' locked mean."""
    pe_model = phase_step(params, band, N_DIV, None, float(pe[0]), measure.STEP_CYCLES)
    step = float(pe[0]) - pe_lock
    return pe_model, step, measure.step_error_pct(pe_model, pe, step)


def _transistors(c, folder, band, v_guess, kvco, logic):
    """The open-loop passes and the closed loop: their printed figures, and the closed
    loop's phase errors and figures."""
    # Open loop at the oscillator bench's value, then one step by the bench's local gain,
    # then the lock value by the secant of the two passes (the whole core's own gain).
    _, _, op, f0, edges = _open_pass(c, folder, "open0", band, v_guess, None, None)
    if kvco <= 0:
        raise SimError(f"the oscillator's gain is not positive: {kvco:.3g} Hz/V")
    v1 = v_guess + (F_OUT - f0) / kvco
    if abs(v1 - v_guess) < 1e-3:
        v1 = v_guess + 1e-3
    _, _, op, f1, edges = _open_pass(c, folder, "open1", band, v1, edges, op)
    secant = (f1 - f0) / (v1 - v_guess)
    first_resolved = secant > 0
    if first_resolved:
        kvco = secant
    else:
        # A step of a millivolt or two moves the ring by less than the two passes' reads
        # differ (the passes' windows and steps are not alike), so the block runs' gain
        # takes the next step; open2's secant then sets the preset.
        print(f"the passes open0 and open1 give no positive gain ({secant:.3g} Hz/V over "
              f"{(v1 - v_guess) * 1e3:.2f} mV): the step to the lock value takes the "
              f"oscillator block run's {kvco / 1e9:.3f} GHz/V", flush=True)
    v_lock = v1 + (F_OUT - f1) / kvco

    # Open loop at the lock value: where the oscillator crosses, where the sampler samples
    t, w, op, f_open, edges = _open_pass(c, folder, "open2", band, v_lock, edges, op)
    tref0, pfd_skew = _place(t, w, c.vdd, f_open)

    # The preset: one more secant step from this pass's frequency. The closed loop's slow
    # tail (C1 through R1) grows with the preset's error (doc/notes/loop-preset-tail.md).
    secant = (("open0", v_guess, f0), ("open1", v1, f1)) if first_resolved else ()
    if abs(v_lock - v1) > 1e-4 and (f_open - f1) / (v_lock - v1) > 0:
        kvco = (f_open - f1) / (v_lock - v1)
        secant = (("open1", v1, f1), ("open2", v_lock, f_open))
    v_preset = v_lock + (F_OUT - f_open) / kvco
    if secant:
        print("the core's gain: secant of passes " + " and ".join(
            f"{n} ({v:.4f} V, {f / 1e9:.4f} GHz)" for n, v, f in secant)
            + ", each frequency read on OBI from the first reference edge to the pass's end "
            f"(at least {(T_REF * 1.125) * F_OUT:.0f} cycles)", flush=True)
    else:
        print(f"the core's gain: no secant of the passes is positive; the preset takes the "
              f"oscillator block run's {kvco / 1e9:.3f} GHz/V", flush=True)
    printed = {"band_code": band, "vctrl_preset_v": v_preset,
               "kvco_secant_ghz_per_v": kvco / 1e9, "open_loop_ghz": f_open / 1e9,
               "pfd_skew_ps": pfd_skew * 1e12}
    for name, value in printed.items():
        emit(name, value)

    # The closed loop, with the logic or with bench levels; for the studies, the same with
    # half the step at the buffer's edges, or with bench levels after the logic's run
    study = os.environ.get("AUTSSP_LOOP_STUDY")
    if study == "plain" and not logic:
        raise SimError("AUTSSP_LOOP_STUDY=plain compares against the logic's run: set "
                       "AUTSSP_LOOP_LOGIC=on")
    if study == "steps":
        halved = tuple((step / 2, scale) for step, scale in SETTINGS)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(_closed_loop, c, folder, name, band, v_preset, tref0, edges,
                                op, s, logic)
                    for name, s in (("loop", SETTINGS), ("loop_half", halved))]
            (pe, figures), (_, half) = [j.result() for j in jobs]
        return pe, figures, half, None
    pe, figures = _closed_loop(c, folder, "loop", band, v_preset, tref0, edges, op, SETTINGS,
                               logic)
    if study != "plain":
        return pe, figures, None, None
    _, plain = _closed_loop(c, folder, "loop_plain", band, v_preset, tref0, edges, op,
                            SETTINGS)
    return pe, figures, None, plain


def _cpu_minutes(who=resource.RUSAGE_CHILDREN):
    usage = resource.getrusage(who)
    return (usage.ru_utime + usage.ru_stime) / 60


def logic_wanted(env=None, default="off"):
    """Whether the closed loop runs with the logic: AUTSSP_LOOP_LOGIC=on or off, else the
    default; any other value is refused."""
    value = (os.environ if env is None else env).get("AUTSSP_LOOP_LOGIC", default)
    if value not in ("on", "off"):
        raise SimError(f"AUTSSP_LOOP_LOGIC must be on or off, not {value!r}")
    return value == "on"


LOGIC_FIGURES = ("lock_count", "lock_high", "vsok_high_cycles", "fllact_reads",
                 "count_errors", "state_left", "band_moved", "lol_set", "winen_cycles",
                 "vsok_read_mismatches")


def main(c, logic=None):
    logic = logic_wanted() if logic is None else logic
    folder = Path(c.dir)
    kit_cells(KIT_CELLS, c.pdk_root, folder / "kitcells.sp")
    band, v_guess, kvco = pick_band(c, folder)
    cpu_pick = _cpu_minutes()

    # The model's block runs at this corner, in the lock band and its neighbours, run
    # alongside the transistor passes so that the bench takes no longer.
    with ThreadPoolExecutor(max_workers=1) as side:
        fit = side.submit(_fit, folder, _model_bands(band))
        pe, figures, half, plain = _transistors(c, folder, band, v_guess, kvco, logic)

        print(f"figures below: closed loop on transistors, pass loop, corner {c.name}, "
              + ("the logic in d_cosim" if logic else "controls as bench levels"),
              flush=True)
        for name in ("vctrl_lock_v", "pe_first_ps", "pe_lock_ps", "locked_cycles", "spe_ps",
                     "spur_dbc", "power_mw"):
            emit(name, figures[name])
        if logic:
            print(f"figures below: the logic's view of pass loop ({figures['run']}.trace), "
                  f"{figures['logic_cycles']} REFD edges, counts read at "
                  f"{figures['counts_read']} of them", flush=True)
            for name in LOGIC_FIGURES:
                emit(name, figures[name])
        if half is not None:
            print("figures below: the same closed loop with half the step at the buffer's "
                  "edges, pass loop_half", flush=True)
            for name in ("pe_first_ps", "locked_cycles", "spe_ps"):
                emit(name + "_half_step", half[name])
            emit("spe_shift_ps", abs(half["spe_ps"] - figures["spe_ps"]))
            emit("locked_cycles_shift",
                 abs(half["locked_cycles"] - figures["locked_cycles"]))
        if plain is not None:
            print("figures below: the same closed loop with the controls as bench levels, "
                  "pass loop_plain", flush=True)
            for name in ("pe_first_ps", "locked_cycles", "spe_ps", "spur_dbc", "power_mw",
                         "vctrl_lock_v"):
                emit(name + "_plain", plain[name])
        params, cpu_blocks = fit.result()

    # the model's oscillator gain at the lock value, against the core's secant above
    v = figures["vctrl_lock_v"]
    slope = (params.frequency(band, v + 1e-3) - params.frequency(band, v - 1e-3)) / 2e-3
    print(f"the model's oscillator curve at band {band}: {slope / 1e9:.2f} GHz/V at the "
          f"transistors' lock value {v:.4f} V", flush=True)

    if figures["locked_cycles"] < MIN_WINDOW:
        print(f"pass loop kept {figures['locked_cycles']} locked cycles, under {MIN_WINDOW}: "
              "its mean over the last 32 cycles is not a locked value, so the step and the "
              "step error below are not measured on a settled loop", flush=True)
    pe_model, step, error = _step_error(params, band, pe, figures["pe_lock_ps"] * 1e-12)
    cycles = measure.STEP_CYCLES
    print(f"phase error (ps) at cycles 0-{cycles - 1}, pass loop: "
          + " ".join(f"{x * 1e12:.2f}" for x in pe[:cycles]), flush=True)
    print(f"phase error (ps) at cycles 0-{cycles - 1}, model (autssp.loop.phase_step, "
          f"block runs at corner {c.name} in folder blocks, bands "
          f"{_model_bands(band)}): " + " ".join(f"{x * 1e12:.2f}" for x in pe_model),
          flush=True)
    undisturbed = figures["pe_undisturbed"]
    print(f"phase error (ps) at cycles 0-{cycles - 1} against the crossing extrapolated from "
          "the three before it, pass loop: "
          + " ".join(f"{x * 1e12:.2f}" for x in undisturbed[:cycles])
          + f" (the model's tail against these: "
          f"{measure.tail_error_pct(pe_model, undisturbed):.1f}%)", flush=True)
    print(f"held VSAM (mV) {HOLD_READ * 1e9:g} ns after the sampling edges of cycles "
          f"0-{cycles - 1}, pass loop: "
          + " ".join(f"{x * 1e3:.0f}" for x in figures["vsam_held_v"][:cycles]), flush=True)
    print("figures below: the model against pass loop", flush=True)
    emit("step_ps", step * 1e12)
    emit("step_error_pct", error)
    emit("tail_error_pct", measure.tail_error_pct(pe_model, pe))
    if plain is not None:
        _, step_plain, error_plain = _step_error(params, band, plain["pe"],
                                                 plain["pe_lock_ps"] * 1e-12)
        emit("step_error_pct_plain", error_plain)
    children = _cpu_minutes()
    own = _cpu_minutes(resource.RUSAGE_SELF)
    closed = ", ".join(f"{name} {CPU_PASSES[name]:.1f}" for name in CPU_PASSES
                       if name.startswith("loop") and CPU_PASSES[name] is not None)
    print(f"CPU time (min, user + sys): band pick on the oscillator {cpu_pick:.1f}, "
          f"transistor passes {children - cpu_pick - cpu_blocks:.1f} (closed loops, "
          f"ngspice's own count: {closed or 'not logged'}), block runs "
          f"{cpu_blocks:.1f}, the bench's own readers {own:.1f}, whole bench "
          f"{children + own:.1f}", flush=True)

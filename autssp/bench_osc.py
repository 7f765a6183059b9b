"""Oscillator bench: the loaded vco's frequency at every band code and control voltage.

The deck is benches/osc.sp: the vco with SMP on the sampler (tracking), DVI on the first
divider cell, OBI on the output buffer and the lane's load. One ngspice session steps the
band bits and VCTRL from a .control block (alter, tran, meas) so the 128+ short runs stay
fast. Each run starts the ring with an .ic kick on one ring node, lets it settle for
RISE_FIRST - 1 cycles and measures the period on SMP over the next N_PER cycles.

Prints fmin_ghz (lowest frequency of any band over VCTRL 0.20-0.50 V), fmax_ghz (highest)
and overlap_min (least overlap of adjacent bands, as a share of the narrower band's range).

Other benches call frequencies(corner, folder, points) and fmax(corner, folder).
"""
from pathlib import Path

from autssp.sim import ROOT, SimError, deck_head, emit, kit_cells, measures, run

LOAD_CELLS = ("INVx3_ASAP7_75t_L", "INVx8_ASAP7_75t_L")
V_LOW, V_HIGH = 0.20, 0.50          # the control range of every band
V_MID = (0.30, 0.40)                # midpoints, to check that each band tunes monotonically
RISE_FIRST = 4                      # first SMP rising edge measured (start-up settled)
N_PER = 6                           # periods measured
STEP_MAX = 0.08                     # assumed largest frequency step per code, for run length
F_FIRST = 3.0e9                     # lowest frequency assumed for the first run of a session
PTS_PER_CYCLE = 50                  # largest time step: a 50th of the period


def _bits(code):
    if not 0 <= code <= 63:
        raise SimError(f"band code {code} outside 0..63")
    return [(code >> k) & 1 for k in range(6)]


def _control(points, vdd):
    """The .control block: for each point, set the bits and VCTRL, run, measure SMP's
    rising crossings of vdd/2. Points run from fast to slow; each run's length follows
    the last measured frequency, stretched by the largest step that the move may make."""
    order = sorted(range(len(points)), key=lambda i: (points[i][0], -points[i][1]))
    thr = vdd / 2
    lines = [".control", "save v(smp)", f"set tnext = {(RISE_FIRST + N_PER + 2) / F_FIRST:.4e}",
             f"set tmax = {1 / (PTS_PER_CYCLE * F_FIRST * 4):.4e}"]
    prev = None
    for i in order:
        code, vc = points[i]
        if prev is not None:
            # slowest this point may be, against the last one: STEP_MAX a code, 30% for VCTRL
            dcode = max(code - prev[0], 0)
            slow = (1 + STEP_MAX) ** dcode * (1.3 if vc < prev[1] else 1.0)
            lines += [f"let fl = fprev / {slow * 1.15:.6g}",
                      f"let tn = {RISE_FIRST + N_PER + 2} / fl",
                      f"let tm = 1 / ({PTS_PER_CYCLE} * fprev)",
                      "set tnext = \"$&tn\"", "set tmax = \"$&tm\""]
        for k, b in enumerate(_bits(code)):
            lines.append(f"alter vb{k} = {b * vdd:.6g}")
        lines += [f"alter vctrl = {vc:.6g}",
                  "tran 1p $tnext 0 $tmax",
                  f"meas tran ta{i} when v(smp)={thr:.6g} rise={RISE_FIRST}",
                  f"meas tran tb{i} when v(smp)={thr:.6g} rise={RISE_FIRST + N_PER}",
                  f"let fprev = {N_PER} / (tb{i} - ta{i})",
                  f"print fprev"]
        # fprev lives in this run's plot: carry it to the next one through a variable
        lines += ["set fpv = \"$&fprev\""]
        lines += []
        prev = (code, vc)
        lines.append("")
    lines += ["echo autssp_run_complete", ".endc", ".end"]
    # each new plot needs fprev again: define it from the variable before use
    out = []
    for ln in lines:
        if ln.startswith("let fl = "):
            out.append("let fprev = $fpv")
        out.append(ln)
    return "\n".join(out) + "\n"


def _deck(c, folder, title, points):
    kit = kit_cells(LOAD_CELLS, c.pdk_root, Path(folder) / "kitcells_osc.sp")
    # sim.kit_cells turns each blank line of the kit's netlist into a lone "N" (an empty
    # line passes its `line[:1] in "Mm"` test); drop those lines until it is fixed there.
    kit.write_text("".join(ln for ln in kit.read_text().splitlines(True) if ln.strip() != "N"))
    head = deck_head(c, f"{title}, corner {c.name}", [kit])
    body = (ROOT / "benches/osc.sp").read_text()
    return head + body + _control(points, c.vdd)


def frequencies(corner, folder, points, name="osc"):
    """Frequencies (Hz) of the loaded vco at each (band_code, vctrl) in `points`, simulated
    in `folder` at `corner`, in the order given. Raises SimError if any run fails."""
    points = [(int(b), float(v)) for b, v in points]
    if not points:
        raise SimError("no points to simulate")
    for b, _ in points:
        _bits(b)
    text = run(folder, name, _deck(corner, folder, "autssp osc bench", points))
    m = measures(text)
    out = []
    for i in range(len(points)):
        if f"ta{i}" not in m or f"tb{i}" not in m:
            raise SimError(f"{folder}/{name}.log: no period measured at band "
                           f"{points[i][0]}, VCTRL {points[i][1]} V (ring did not run?)")
        dt = m[f"tb{i}"] - m[f"ta{i}"]
        if not dt > 0:
            raise SimError(f"{folder}/{name}.log: bad period at point {i}")
        out.append(N_PER / dt)
    return out


def fmax(corner, folder):
    """Frequency (Hz) at band code 0 (fastest), VCTRL 0.50 V."""
    return frequencies(corner, folder, [(0, V_HIGH)], name="osc_fmax")[0]


def band_table(corner, folder):
    """Per code: frequencies at V_LOW, V_MID..., V_HIGH (Hz)."""
    vs = (V_LOW,) + V_MID + (V_HIGH,)
    pts = [(b, v) for b in range(64) for v in vs]
    f = frequencies(corner, folder, pts)
    return vs, [f[k * len(vs):(k + 1) * len(vs)] for k in range(64)]


def overlaps(table):
    """Overlap of each band with the next (code k and k+1), as a share of the narrower
    band's range; each band's range is [min, max] of its frequencies over VCTRL."""
    out = []
    for a, b in zip(table[:-1], table[1:]):
        lo_a, hi_a = min(a), max(a)
        lo_b, hi_b = min(b), max(b)
        narrow = min(hi_a - lo_a, hi_b - lo_b)
        if not narrow > 0:
            raise SimError("a band with no tuning range")
        out.append((min(hi_a, hi_b) - max(lo_a, lo_b)) / narrow)
    return out


def main(c):
    folder = Path(c.dir)
    vs, table = band_table(c, folder)
    for code, f in enumerate(table):
        if any(f2 <= f1 for f1, f2 in zip(f, f[1:])):
            raise SimError(f"band {code} does not tune upward with VCTRL: {f}")
    fmin = min(min(f) for f in table)
    fmx = max(max(f) for f in table)
    emit("fmin_ghz", fmin / 1e9)
    emit("fmax_ghz", fmx / 1e9)
    emit("overlap_min", min(overlaps(table)))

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
V_MID = 0.35                        # midpoint, run on every MID_EVERY-th code
MID_EVERY = 8
RISE_FIRST = 3                      # first SMP rising edge measured (start-up settled)
N_PER = 5                           # periods measured
BANK_STEP = 0.08                    # period growth per code, bound for run length (see _control)
F_CODE0 = 5.0e9                     # lowest code-0 frequency assumed (any corner, VCTRL 0.2 V),
                                    # for the first run of a session
PTS_PER_CYCLE = 50                  # largest time step: a 50th of the period,
STEP_CAP = 2.5e-12                  # and never above 2.5 ps (longer steps stall the kit's model)


def _bits(code):
    if not 0 <= code <= 63:
        raise SimError(f"band code {code} outside 0..63")
    return [(code >> k) & 1 for k in range(6)]


def _control(points, vdd):
    """The .control block: for each point, set the bits and VCTRL, run, measure SMP's
    rising crossings of vdd/2. Points run from fast to slow; each run's length follows
    the last measured frequency, stretched by the largest step that the move may make.
    A measure that fails leaves its vector undefined, the next `let` errs, and sim.run
    refuses the log: no point is ever read from an earlier run."""
    order = sorted(range(len(points)), key=lambda i: (points[i][0], -points[i][1]))
    thr = vdd / 2
    ncyc = RISE_FIRST + N_PER + 2
    first = points[order[0]][0]
    lines = [".control", "save v(smp)",
             f"set tnext = {ncyc * (1 + BANK_STEP * first) / F_CODE0:.4e}",
             f"set tmax = {STEP_CAP:.3e}"]
    prev = None
    for i in order:
        code, vc = points[i]
        if prev is not None:
            # slowest this point may be, against the last one: the bank adds period about
            # linearly in the code (at most BANK_STEP of the code-0 period a code), VCTRL 30%
            slow = ((1 + BANK_STEP * max(code, prev[0])) / (1 + BANK_STEP * prev[0]) *
                    (1.3 if vc < prev[1] else 1.0) * 1.1)
            # the last frequency lives in the last run's plot: it comes through $fpv
            lines += ["let fprev = $fpv",
                      f"let tn = {ncyc} * {slow:.6g} / fprev",
                      f"let tm = 1 / ({PTS_PER_CYCLE} * fprev)",
                      f"if tm > {STEP_CAP:.3e}", f"let tm = {STEP_CAP:.3e}", "end",
                      "set tnext = \"$&tn\"", "set tmax = \"$&tm\""]
        for k, b in enumerate(_bits(code)):
            lines.append(f"alter vb{k} = {b * vdd:.6g}")
        lines += [f"alter vctrl = {vc:.6g}",
                  "tran 1p $tnext 0 $tmax uic",
                  f"meas tran ta{i} when v(smp)={thr:.6g} rise={RISE_FIRST}",
                  f"meas tran tb{i} when v(smp)={thr:.6g} rise={RISE_FIRST + N_PER}",
                  f"let fprev = {N_PER} / (tb{i} - ta{i})",
                  "set fpv = \"$&fprev\"", ""]
        prev = (code, vc)
    lines += ["echo autssp_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    """Per code, its frequencies (Hz) in rising VCTRL: V_LOW, (V_MID on every MID_EVERY-th
    code), V_HIGH."""
    vsets = [(V_LOW, V_MID, V_HIGH) if b % MID_EVERY == 0 else (V_LOW, V_HIGH)
             for b in range(64)]
    pts = [(b, v) for b in range(64) for v in vsets[b]]
    f = iter(frequencies(corner, folder, pts))
    return [[next(f) for _ in vs] for vs in vsets]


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
    table = band_table(c, folder)
    for code, f in enumerate(table):
        if any(f2 <= f1 for f1, f2 in zip(f, f[1:])):
            raise SimError(f"band {code} does not tune upward with VCTRL: {f}")
    fmin = min(min(f) for f in table)
    fmx = max(max(f) for f in table)
    emit("fmin_ghz", fmin / 1e9)
    emit("fmax_ghz", fmx / 1e9)
    emit("overlap_min", min(overlaps(table)))

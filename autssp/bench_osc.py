"""Oscillator bench: the loaded vco's frequency at every band code and control voltage.

The deck is benches/osc.sp: the vco with SMP on the sampler (tracking), DVI on the first
divider cell, OBI on the output buffer and the lane's load. Each point (band code, VCTRL) is
its own short ngspice run, single-threaded, several at once: the ring starts from every node at
0 V (no operating point), settles for RISE_FIRST - 1 cycles, and the period is measured on SMP over
the next N_PER cycles. A run's length follows the frequency expected from the two end codes
(run first); a run too short for its cycles is run again twice as long, and a run that the
kit's model stops ("timestep too small") is run again under the next integration setting of
SETTINGS. A point that fails every setting fails the bench.

Prints fmin_ghz (lowest frequency of any band over VCTRL 0.20-0.50 V), fmax_ghz (highest)
and overlap_min (least overlap of adjacent bands, as a share of the narrower band's range).

Other benches call frequencies(corner, folder, points) and fmax(corner, folder).
"""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from autssp.sim import ROOT, SimError, deck_head, emit, kit_cells, measures, run

LOAD_CELLS = ("INVx3_ASAP7_75t_L", "INVx8_ASAP7_75t_L")
V_LOW, V_HIGH = 0.20, 0.50          # the control range of every band
V_MID = 0.35                        # midpoint, run on every MID_EVERY-th code
MID_EVERY = 8
RISE_FIRST = 5                      # first SMP rising edge measured (start-up settled)
N_PER = 5                           # periods measured
PTS_PER_CYCLE = 50                  # largest time step: a 50th of the period, and at most
# the cap of the setting. Settings in the order tried (method, step cap, charge tolerance).
SETTINGS = (("gear", 2.5e-12, 1e-14), ("gear", 1.25e-12, 1e-16), ("trap", 1e-12, 1e-14))
F_FLOOR = (5e9, 1e9)                # lowest frequency assumed at code 0 and 63, any corner:
                                    # the length of the first two runs
WORKERS = max(1, min(6, os.cpu_count() or 1))


def _bits(code):
    if not 0 <= code <= 63:
        raise SimError(f"band code {code} outside 0..63")
    return [(code >> k) & 1 for k in range(6)]


def _point_deck(c, kit, title, code, vc, t_stop, setting):
    method, cap, chgtol = setting
    t_max = min(cap, t_stop / ((RISE_FIRST + N_PER + 2) * PTS_PER_CYCLE))
    bits = " ".join(f"b{k}={b}" for k, b in enumerate(_bits(code)))
    thr = c.vdd / 2
    return (deck_head(c, f"{title}, corner {c.name}, code {code}, VCTRL {vc} V", [kit])
            + f".param {bits} vc={vc:.6g}\n"
            + (ROOT / "benches/osc.sp").read_text()
            + f".options method={method} chgtol={chgtol:.1e}\n"
            + ".control\nsave v(smp)\n"
            + f"tran 1p {t_stop:.4e} 0 {t_max:.3e} uic\n"
            + f"meas tran ta when v(smp)={thr:.6g} rise={RISE_FIRST}\n"
            + f"meas tran tb when v(smp)={thr:.6g} rise={RISE_FIRST + N_PER}\n"
            + "echo autssp_run_complete\n.endc\n.end\n")


def _one(c, folder, kit, name, code, vc, f_guess):
    """Frequency of one point: longer runs for too few cycles, other settings for a run
    that the model stopped; SimError once every setting has stopped."""
    t_stop = (RISE_FIRST + N_PER + 2) / f_guess
    errors = []
    for k, setting in enumerate(SETTINGS):
        for _ in range(3):          # a run too short is doubled, twice at most
            try:
                text = run(folder, f"{name}_{k}", _point_deck(c, kit, "autssp osc bench",
                                                              code, vc, t_stop, setting))
            except SimError as e:
                errors.append(str(e))
                break
            m = measures(text)
            if "ta" in m and "tb" in m and m["tb"] > m["ta"]:
                return N_PER / (m["tb"] - m["ta"])
            t_stop *= 2
        else:
            raise SimError(f"{folder}/{name}: the ring gave too few cycles at band {code}, "
                           f"VCTRL {vc} V (did it run?)")
    raise SimError(f"{folder}/{name}: stopped under every setting: " + " | ".join(errors))


def frequencies(corner, folder, points, name="osc"):
    """Frequencies (Hz) of the loaded vco at each (band_code, vctrl) in `points`, simulated
    in `folder` at `corner`, in the order given. Raises SimError if any point fails."""
    points = [(int(b), float(v)) for b, v in points]
    if not points:
        raise SimError("no points to simulate")
    for b, _ in points:
        _bits(b)
    folder = Path(folder)
    kit = kit_cells(LOAD_CELLS, corner.pdk_root, folder / "kitcells_osc.sp")
    # The two end codes first, at the low control: they set each run's expected length.
    ends = list(_run_all(corner, folder, kit, f"{name}_end",
                         [(0, V_LOW, F_FLOOR[0]), (63, V_LOW, F_FLOOR[1])]))
    slope = np.log(ends[1] / ends[0]) / 63

    def guess(code):
        return ends[0] * np.exp(slope * code) / 1.3      # a run 1.3 times long enough
    return list(_run_all(corner, folder, kit, name,
                         [(b, v, guess(b)) for b, v in points]))


def _run_all(c, folder, kit, name, jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(_one, c, folder, kit, f"{name}{i}", b, v, g)
                   for i, (b, v, g) in enumerate(jobs)]
        return [f.result() for f in futures]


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

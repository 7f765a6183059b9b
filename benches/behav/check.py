#!/usr/bin/env python3
"""Lock check of the behavioural closed loop (benches/behav/loop.sp).

Reads the loop's wrdata file (one time column, vector names on the first line, as written
with wr_singlescale and wr_vecnames) and reports, for every reference cycle:
  - the phase error: the sampling edge (CKS falling through vdd/2, when the sampler starts
    to hold) minus the nearest rising crossing of vdd/2 by the oscillator's SMP, in ps
    (positive: the sample is taken after the crossing, the oscillator is early);
  - the count of oscillator cycles in the reference period that this edge starts: from
    this edge's nearest SMP crossing to the next edge's (N when locked);
then the locked window: the number of cycles at the end of the run whose count is N and
whose phase error lies within `tol` of the window's mean, and where that window starts.

Usage: check.py loop.dat [--vdd 0.7] [--ndiv 31] [--tol-ps 1] [--want 32] [--table]
Exit code 0 when the locked window holds at least `want` cycles, 1 when it does not, 2 when
the file is missing, garbled or lacks the nets (never a silent pass).
"""
import argparse
import sys

import numpy as np


class CheckError(RuntimeError):
    """Input that cannot be read or measured."""


def read_wrdata(path):
    """Return {name: column} from a wrdata file with one time column and a header line."""
    try:
        with open(path) as f:
            head = f.readline().split()
            body = f.read().split()
    except OSError as e:
        raise CheckError(f"{path}: {e}") from e
    if not head or head[0] != "time":
        raise CheckError(f"{path}: no header line starting with 'time' "
                         "(write it with wr_singlescale and wr_vecnames)")
    try:
        vals = np.array(body, dtype=float)
    except ValueError as e:
        raise CheckError(f"{path}: a value is not a number ({e})") from e
    if vals.size == 0 or vals.size % len(head):
        raise CheckError(f"{path}: {vals.size} values do not fill {len(head)} columns")
    a = vals.reshape(-1, len(head))
    if not np.all(np.isfinite(a)):
        raise CheckError(f"{path}: non-finite values")
    if a.shape[0] < 3 or np.any(np.diff(a[:, 0]) < 0):
        raise CheckError(f"{path}: time runs backwards or there are fewer than 3 rows")
    # a step shorter than the printed precision repeats a time: keep the later row
    a = a[np.append(np.diff(a[:, 0]) > 0, True)]
    return {name.lower(): a[:, k] for k, name in enumerate(head)}


def crossings(t, y, level, rising):
    """Times at which y crosses `level` upwards (rising) or downwards, interpolated."""
    above = y >= level
    if rising:
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    y0, y1 = y[k], y[k + 1]
    return t[k] + (level - y0) / (y1 - y0) * (t[k + 1] - t[k])


def cycles(t_samp, t_cross):
    """Phase error (s) of every sampling edge against the nearest rising crossing, and the
    count of oscillator cycles in each reference period: the index of the next edge's
    nearest crossing minus this edge's (the last edge has no count). Counting the crossings
    that fall between two sampling edges instead would read N - 1 or N + 1 whenever the
    phase error changes sign near zero, as it does in lock.
    Edges without a crossing on both sides are dropped."""
    if t_cross.size < 2:
        raise CheckError("fewer than two SMP crossings")
    keep = (t_samp > t_cross[0]) & (t_samp < t_cross[-1])
    ts = t_samp[keep]
    if ts.size < 2:
        raise CheckError("fewer than two sampling edges inside the SMP record")
    j = np.searchsorted(t_cross, ts)           # t_cross[j-1] < ts <= t_cross[j]
    pick = np.where(ts - t_cross[j - 1] <= t_cross[j] - ts, j - 1, j)
    pe = ts - t_cross[pick]
    count = np.diff(pick)
    return ts, pe, count


def locked_window(pe, count, ndiv, tol):
    """Largest k such that the last k cycles all count ndiv and all lie within tol of their
    own mean; grows k from the end and stops at the first k that fails."""
    n = min(pe.size, count.size)
    best = 0
    for k in range(1, n + 1):
        w = pe[n - k:n]
        if count[n - k] != ndiv or np.max(np.abs(w - w.mean())) > tol:
            break
        best = k
    return best


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("data")
    ap.add_argument("--vdd", type=float, default=0.7)
    ap.add_argument("--ndiv", type=int, default=31)
    ap.add_argument("--tol-ps", type=float, default=1.0)
    ap.add_argument("--want", type=int, default=32)
    ap.add_argument("--table", action="store_true", help="print every cycle")
    a = ap.parse_args(argv)
    try:
        d = read_wrdata(a.data)
        for need in ("v(cks)", "v(smp)"):
            if need not in d:
                raise CheckError(f"{a.data}: no column {need}")
        t = d["time"]
        th = 0.5 * a.vdd
        t_samp = crossings(t, d["v(cks)"], th, rising=False)
        t_cross = crossings(t, d["v(smp)"], th, rising=True)
        ts, pe, count = cycles(t_samp, t_cross)
    except CheckError as e:
        print(f"check.py: {e}", file=sys.stderr)
        return 2
    pe_ps = pe * 1e12
    vc = np.interp(ts, t, d["v(vctrl)"]) if "v(vctrl)" in d else np.full(ts.size, np.nan)
    n = count.size                              # cycles with a count
    if a.table:
        print("cycle  t_ns      pe_ps    count  vctrl_mV")
        for i in range(ts.size):
            c = count[i] if i < n else -1
            print(f"{i:5d} {ts[i]*1e9:8.3f} {pe_ps[i]:8.3f} {c:6d} {vc[i]*1e3:9.3f}")
    k = locked_window(pe_ps[:n], count, a.ndiv, a.tol_ps)
    first = pe_ps[:40]
    print(f"cycles = {n}")
    print(f"pe_first40_ps = " + " ".join(f"{x:.2f}" for x in first))
    bad = np.nonzero(count != a.ndiv)[0]
    print(f"wrong_counts = {bad.size}" + (f" (cycles {bad[:10].tolist()})" if bad.size else ""))
    print(f"pe_final_ps = {pe_ps[n - 1]:.3f}")
    if k:
        w = pe_ps[n - k:n]
        print(f"locked_mean_ps = {w.mean():.3f}")
        print(f"locked_spread_ps = {w.max() - w.min():.3f}")
        print(f"locked_from_ns = {ts[n - k]*1e9:.2f}")
    print(f"locked_cycles = {k}")
    ok = k >= a.want
    print(f"lock = {'yes' if ok else 'no'} (want >= {a.want} cycles within "
          f"{a.tol_ps:g} ps of their mean, count {a.ndiv})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

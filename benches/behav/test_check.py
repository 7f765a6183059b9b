"""Short tests of check.py on signals with known answers (pytest, run from this folder)."""
import numpy as np
import pytest

import check

VDD, F, TREF = 0.7, 7.75e9, 4e-9


def write(path, t, cols):
    names = ["time"] + list(cols)
    a = np.column_stack([t] + [cols[k] for k in cols])
    path.write_text(" ".join(names) + "\n" +
                    "\n".join(" ".join(f"{x:.12e}" for x in r) for r in a) + "\n")


def signals(offset_s, ncyc=12, f=F, dt=1e-12, tr=2e-12):
    """SMP a sine at f with a rising crossing at t = 0; CKS falling through vdd/2 at
    k*TREF + offset and rising half a period later, both with linear edges of tr."""
    t = np.arange(0, ncyc * TREF + 2e-9, dt)
    smp = 0.5 * VDD * (1 + np.sin(2 * np.pi * f * t))
    p = (t - offset_s) % TREF
    u = np.where(p < TREF / 2, p, p - TREF)    # time from the nearest falling edge
    cks = np.where(np.abs(u) < TREF / 4, np.clip(0.5 - u / tr, 0, 1),
                   np.clip(0.5 + (p - TREF / 2) / tr, 0, 1)) * VDD
    return t, {"v(cks)": cks, "v(smp)": smp}


@pytest.mark.parametrize("off_ps", [3.0, -5.0])
def test_known_offset_and_sign(tmp_path, off_ps):
    # sampling edge off_ps after a crossing: +off_ps; before it: negative
    t, c = signals(off_ps * 1e-12 + TREF)
    write(tmp_path / "d.dat", t, c)
    d = check.read_wrdata(tmp_path / "d.dat")
    ts, pe, count = check.cycles(check.crossings(d["time"], d["v(cks)"], 0.35, False),
                                 check.crossings(d["time"], d["v(smp)"], 0.35, True))
    assert np.allclose(pe * 1e12, off_ps, atol=0.05)
    assert np.all(count == 31)


def test_count_holds_when_error_changes_sign():
    # sampling edges alternating 0.2 ps either side of the crossing: still 31 a period
    cr = np.arange(0, 40 * TREF, 1 / F)
    ts = TREF * np.arange(1, 38) + np.where(np.arange(37) % 2, 0.2e-12, -0.2e-12)
    ts, pe, count = check.cycles(ts, cr)
    assert np.all(count == 31)


def test_wrong_ratio_is_seen(tmp_path):
    # a frequency of 2 x: 62 cycles a period, never counted as locked at 31
    t, c = signals(TREF, f=2 * F)
    write(tmp_path / "d.dat", t, c)
    assert check.main([str(tmp_path / "d.dat")]) == 1


def test_locked_window_counts_from_the_end():
    pe = np.array([20.0, 10.0, 5.0, 0.5, 0.2, 0.1, 0.0])
    assert check.locked_window(pe, np.full(7, 31), 31, 1.0) == 4
    assert check.locked_window(pe[::-1], np.full(7, 31), 31, 1.0) == 1
    odd = np.array([0.3, 0.2, 5.0, 0.1, 0.0])
    assert check.locked_window(odd, np.full(5, 31), 31, 1.0) == 2
    assert check.locked_window(odd[::-1], np.full(5, 31), 31, 1.0) == 2
    bad = np.full(7, 31)
    bad[-2] = 30
    assert check.locked_window(pe, bad, 31, 1.0) == 1


def test_missing_and_garbled_input_fail(tmp_path):
    assert check.main([str(tmp_path / "none.dat")]) == 2
    (tmp_path / "g.dat").write_text("time v(cks) v(smp)\n0 0.7 0.35\n1e-12 0.7 nope\n")
    assert check.main([str(tmp_path / "g.dat")]) == 2
    (tmp_path / "h.dat").write_text("0 0.7 0.35\n1e-12 0.7 0.36\n")
    assert check.main([str(tmp_path / "h.dat")]) == 2
    t, c = signals(TREF)
    del c["v(smp)"]
    write(tmp_path / "m.dat", t, c)
    assert check.main([str(tmp_path / "m.dat")]) == 2

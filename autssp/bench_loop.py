"""Bench loop: the closed loop on transistors at N = 31, 7.75 GHz, at the run's corner.

1. Block run: the oscillator's tuning at this corner (bench_osc.frequencies) picks the band
   whose 7.75 GHz control voltage lies nearest mid-range, and that voltage.
2. Open-loop passes (sampler loop and FLL off, control held by its preset): the whole core
   at the oscillator bench's value, a second at one step by the bench's local gain, and the
   lock value by the secant of the two (frequencies read on CLK_OUT); a third pass at that
   value gives the times of the oscillator's crossings, of the divider's edges and the
   delays of the reference buffer.
3. The closed-loop transient: the same preset, the reference placed 20 ps off the lock phase
   of the oscillator edge whose divider edge is nearest to it, the FLL on with its wide dead
   zone. Every figure comes from this run at this corner:
   locked_cycles  reference cycles at the end with 31 output cycles, a phase error within
                  1 ps of the window's mean, and the FLL idle (FLLACT low)
   spe_ps         |mean phase error| over the locked window (the last 32 cycles if shorter)
   spur_dbc       largest 250 MHz sideband of CLK_OUT over that window
   power_mw       mean supply power over that window (core, buffer, corrector and load)
"""
from pathlib import Path

import numpy as np

from autssp import measure
from autssp.bench_osc import frequencies
from autssp.sim import ROOT, SimError, deck_head, emit, kit_cells, run, wrdata

F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 31
F_OUT = N_DIV * F_REF
OFFSET = 20e-12          # the reference's preset phase error
T_STOP = 300e-9          # one transient: settling, then the locked window
T_MAX = 4e-12            # largest time step (32 a cycle at 7.75 GHz; edges get more)
T_FIRST = 6e-9           # first reference edge: the ring and the bias have settled
PASS1_STOP = 16e-9
LOCK_TOL = 1e-12
MIN_WINDOW = 32
LOAD_CELLS = ("INVx3_ASAP7_75t_L", "INVx8_ASAP7_75t_L")
# The pump raises VCTRL while VSAM is above VREF and the oscillator speeds up with VCTRL,
# so the loop is stable where the sampled node falls through vdd/2: it locks on that slope.
LOCK_EDGE = "fall"
# Internal nets read from the core
PROBES = ("xcore.smp", "xcore.cks", "xcore.vctrl", "xcore.div", "xcore.refd",
          "clk_out", "fllact")


def _params(c, band, vc0, tref0, ssen, fllen, tstop):
    bits = [(band >> k) & 1 for k in range(6)]
    lines = [f".param b{k}={b}" for k, b in enumerate(bits)]
    lines += [f".param vc0={vc0:.6f} tref0={tref0:.6e} ssen={ssen} fllen={fllen}"]
    return "\n".join(lines) + "\n"


def _ic(vc0):
    # The control voltage and the filter's C1 node start at the preset; the ring gets a kick.
    return (f".ic v(xcore.vctrl)={vc0:.6f} v(xcore.xlpf.vc1)={vc0:.6f} "
            f"v(xcore.xvco.n1)=0\n")


# Integration settings in the order tried (method, step cap, charge tolerance): the kit's
# model stops some runs with "timestep too small" under one setting and not another (at the
# fast corner at the reference's first edge, node REF_IN, with the default charge
# tolerance); the phase figures prefer trap, which does not damp.
SETTINGS = (("trap", T_MAX, 1e-14), ("trap", T_MAX, 1e-16), ("gear", T_MAX, 1e-16),
            ("gear", T_MAX / 2, 1e-16))


def _deck(c, folder, name, band, vc0, tref0, ssen, fllen, tstop):
    errors = []
    for k, setting in enumerate(SETTINGS):
        try:
            return _deck_once(c, folder, f"{name}_{k}", band, vc0, tref0, ssen, fllen,
                              tstop, setting)
        except SimError as e:
            if "timestep too small" not in str(e).lower():
                raise
            errors.append(str(e))
    raise SimError(f"pass {name} stopped under every setting: " + " | ".join(errors))


def _deck_once(c, folder, name, band, vc0, tref0, ssen, fllen, tstop, setting):
    method, t_max, chgtol = setting
    body = (ROOT / "benches/loop.sp").read_text()
    vecs = " ".join(f"v({p})" for p in PROBES) + " i(vdd)"
    control = (
        ".control\n"
        f"tran 1p {tstop:.4e} 0 {t_max:.3e}\n"
        f"wrdata {name}.dat {vecs}\n"
        "echo autssp_run_complete\n"
        ".endc\n.end\n")
    head = deck_head(c, f"autssp loop bench, pass {name}, corner {c.name}",
                     [ROOT / "spice/mmd.sp", ROOT / "spice/autssp_core.sp",
                      folder / "kitcells.sp"])
    deck = (head + _params(c, band, vc0, tref0, ssen, fllen, tstop) + body + _ic(vc0)
            + f".options method={method} chgtol={chgtol:.1e}\n" + control)
    run(folder, name, deck)
    t, ys = wrdata(folder / f"{name}.dat", len(PROBES) + 1)
    return t, dict(zip(PROBES + ("i(vdd)",), ys))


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
    """The oscillator's frequency in an open-loop pass, read on CLK_OUT (the sampled node
    carries the sampler's kick at each sampling edge, which can add crossings)."""
    r = measure.crossings(t, w["clk_out"], vdd / 2, "rise")
    r = r[r > t0]
    if len(r) < 20:
        raise SimError("the ring gave too few cycles in the open-loop pass")
    return (len(r) - 1) / (r[-1] - r[0])


def main(c):
    folder = Path(c.dir)
    kit_cells(LOAD_CELLS, c.pdk_root, folder / "kitcells.sp")
    band, v_guess, kvco = pick_band(c, folder)

    # Open loop at the oscillator bench's value, then one step by the bench's local gain,
    # then the lock value by the secant of the two passes (the whole core's own gain).
    t, w = _deck(c, folder, "open0", band, v_guess, T_FIRST, 0, 0, PASS1_STOP)
    f0 = _freq(t, w, c.vdd, T_FIRST)
    if kvco <= 0:
        raise SimError(f"the oscillator's gain is not positive: {kvco:.3g} Hz/V")
    v1 = v_guess + (F_OUT - f0) / kvco
    if abs(v1 - v_guess) < 1e-3:
        v1 = v_guess + 1e-3
    t, w = _deck(c, folder, "open1", band, v1, T_FIRST, 0, 0, PASS1_STOP)
    f1 = _freq(t, w, c.vdd, T_FIRST)
    kvco = (f1 - f0) / (v1 - v_guess)
    if kvco <= 0:
        raise SimError(f"the core's oscillator gain is not positive: {kvco:.3g} Hz/V")
    v_lock = v1 + (F_OUT - f1) / kvco

    # Open loop at the lock value: where the oscillator crosses, where the sampler samples.
    t, w = _deck(c, folder, "open2", band, v_lock, T_FIRST, 0, 0, PASS1_STOP)
    f_open = _freq(t, w, c.vdd, T_FIRST)
    t_samp = measure.crossings(t, w["xcore.cks"], c.vdd / 2, "fall")
    t_samp = t_samp[t_samp > T_FIRST]
    refd = measure.crossings(t, w["xcore.refd"], c.vdd / 2, "rise")
    refd = refd[refd > T_FIRST]
    div = measure.crossings(t, w["xcore.div"], c.vdd / 2, "rise")
    smp = measure.crossings(t, w["xcore.smp"], c.vdd / 2, LOCK_EDGE)
    if len(t_samp) < 1 or len(refd) < 1 or len(div) < 2:
        raise SimError("open-loop pass: no sampling edge, REFD edge or divider edges")
    d_samp = t_samp[0] - T_FIRST          # reference source to the sampling edge
    d_refd = refd[0] - T_FIRST            # reference source to the PFD's REF input
    # The divider edge one reference period on, and the candidate lock instants around it:
    # crossings of the sampled node on its locking slope within half a period either side.
    div_next = div[div > T_FIRST + T_REF][:1]
    if len(div_next) == 0:
        raise SimError("open-loop pass: no divider edge in its second reference period")
    div_next = float(div_next[0])
    cand = smp[np.abs(smp - div_next) <= T_REF / 2]
    if len(cand) == 0:
        raise SimError("open-loop pass: no oscillator crossing to lock to")
    # For each candidate, the reference edge that samples it 20 ps late, and its REFD edge's
    # distance from the divider edge: take the nearest, so the FLL's dead zone holds. The
    # first reference edge of the closed loop is that edge, whole periods earlier, between
    # 4 and 8 ns (the ring and the bias have settled from the operating point by then).
    t_edge = cand + OFFSET - d_samp
    k = int(np.argmin(np.abs(t_edge + d_refd - div_next)))
    tref0 = float(t_edge[k] - T_REF * np.floor((t_edge[k] - 4e-9) / T_REF))
    pfd_skew = float(t_edge[k] + d_refd - div_next)

    # The closed loop.
    t, w = _deck(c, folder, "loop", band, v_lock, tref0, 1, 1, T_STOP)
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
    power = float(np.mean(-w["i(vdd)"][sel] * c.vdd))   # uniform enough at T_MAX steps
    # the carrier where the output runs over the window (7.75 GHz once locked)
    f_car = measure.frequency(t, w["clk_out"], c.vdd / 2, t0, t1)
    spur = measure.spur_dbc(t[sel], w["clk_out"][sel], f_car, F_REF)

    emit("band_code", band)
    emit("vctrl_lock_v", v_lock)
    emit("kvco_ghz_per_v", kvco / 1e9)
    emit("open_loop_ghz", f_open / 1e9)
    emit("pfd_skew_ps", pfd_skew * 1e12)
    emit("pe_first_ps", pe[0] * 1e12)
    emit("locked_cycles", locked)
    emit("spe_ps", abs(float(np.mean(pe[-win:]))) * 1e12)
    emit("spur_dbc", spur)
    emit("power_mw", power * 1e3)


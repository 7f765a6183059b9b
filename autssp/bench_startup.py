"""Bench startup: the bias start and the filter precharge from a supply ramped from 0.
`python3 -m autssp.bench_startup`, run by signoff in the corner's folder.

Prints
   bias_start_ns      supply final to NB and vdd - PB (the mirrors' gate drives) both
                      within 1% of the values they hold just before HOLD rises
   precharge_ns       HOLD rising to VCTRL and VC1 both within 1% of VMID, VMID taken
                      just before HOLD falls (the switches kick it as they open)
   startup_ns         their sum
   vmid_rout_ohm      vmidbuf's output resistance with HOLD high, from a DC load of
                      -ROUT_LOAD to +ROUT_LOAD on VMID (the larger of the two sides)
   vmidbuf_on_ua      vmidbuf's supply current with HOLD high and the filter settled
   vmidbuf_off_ua     the same with HOLD low, after the precharge
   precharge_leak_na  largest current between the lpf's switches and the filter with HOLD
                      low, VCTRL swept over 0.20-0.50 V, vmidbuf resting
   release_step_mv    VCTRL's move from just before HOLD falls to the run's end
   precharge_high_ns  as precharge_ns, with VCTRL and VC1 starting at vdd (a restart
                      after the loop left the filter high), bias, vmidbuf and lpf alone

The three simulations (the supply ramp, the DC runs and the run from vdd) are independent.
Each prints its figures as soon as it has them, and a failed one does not stop the others:
the bench fails at the end, naming every run that failed."""

import sys

import numpy as np

from autssp.measure import crossings
from autssp.sim import ROOT, SimError, emit, run, wrdata

DECK = ROOT / "benches" / "startup.sp"

SUPPLY_FINAL = 0.999
BIAS_TOL = 0.01                     # share of each final gate drive
PRECHARGE_TOL = 0.01                # share of VMID
READ_SPAN = 5e-9                    # each final value: the mean over this span,
EDGE_GUARD = 1e-9                   # ending this long before the HOLD edge
# The bias must be still before HOLD rises, or bias_start_ns and precharge_ns overlap:
# over the last DRIFT_SPAN before HOLD it may move by at most a quarter of its tolerance.
DRIFT_SPAN = 50e-9
SETTLE_MARGIN = 50e-9               # each settling must end this long before its window does
NB_RANGE = (0.25, 0.50)             # a running bias (NB, vdd - PB) at every corner

# The from-vdd run ramps the supply as the main deck does, with the filter charged to vdd,
# and raises HOLD once the bias has started (no operating point, which fails at fast with
# the filter held high).
HIGH_HOLD = 400e-9
HIGH_STOP = 700e-9

# After HOLD rises, breakpoints at most 10 ps apart over vmidbuf's wake-up, as in the main
# deck: its tails float while HOLD is low, so it slews for up to 0.8 ns after the edge
# (slow_cold), and a step grown to 80 ps in that slew meets the kit's NaN iterate.
WAKE_SPAN = 2e-9

ROUT_LOAD = 20e-6
LEAK_SWEEP = (0.20, 0.50, 0.05)
WIRE = "{1f*wireload*cscale}"


def settle_time(t, ys, finals, tols, start, stop):
    """The time after which every waveform of `ys` stays within its tolerance of its final
    value up to `stop`, counted from `start` (0 when all are within from the start). The
    band's edge is interpolated between the last sample outside and the next. Raises
    SimError when a waveform is still outside at `stop` or the window holds too few
    samples."""
    t = np.asarray(t, dtype=float)
    sel = (t >= start) & (t <= stop)
    if np.count_nonzero(sel) < 3:
        raise SimError(f"too few samples between {start:.4g} and {stop:.4g} s")
    tw = t[sel]
    last = start
    for y, final, tol in zip(ys, finals, tols):
        y = np.asarray(y, dtype=float)[sel]
        if not np.all(np.isfinite(y)):
            raise SimError("a waveform holds a value that is not finite")
        excess = np.abs(y - final) - tol
        outside = np.nonzero(excess > 0)[0]
        if outside.size == 0:
            continue
        k = outside[-1]
        if k == tw.size - 1:
            raise SimError(f"not within {tol:.3g} of {final:.4g} by {stop:.4g} s")
        frac = excess[k] / (excess[k] - excess[k + 1])
        last = max(last, tw[k] + frac * (tw[k + 1] - tw[k]))
    return last - start


def mean_before(t, y, at, span=READ_SPAN):
    """Mean of y over [at - span, at]."""
    t = np.asarray(t, dtype=float)
    sel = (t >= at - span) & (t <= at)
    if np.count_nonzero(sel) < 2:
        raise SimError(f"too few samples before {at:.4g} s")
    return float(np.mean(np.asarray(y, dtype=float)[sel]))


def one_edge(t, y, level, edge):
    """The single `edge` crossing of `level`; SimError unless there is exactly one."""
    try:
        found = crossings(t, y, level, edge)
    except ValueError:
        found = np.array([])
    if found.size != 1:
        raise SimError(f"{found.size} {edge} edges of HOLD, expected 1")
    return float(found[0])


def transient(c):
    """The start-up run: returns the figures of the ramp and the precharge."""
    out = c.dir / "startup.dat"
    if out.exists():
        out.unlink()
    body = DECK.read_text().replace("@VDD@", f"{c.vdd:.6g}").replace("@OUT@", out.name)
    deck = (f"* autssp startup bench, corner {c.name}\n.include {c.header}\n"
            f".include {c.netlist}\n" + body)
    run(c.dir, "startup", deck)
    t, (vdd, nb, pb, vref, vmr, vmid, vctrl, vc1, hold, ibuf) = wrdata(out, 10)

    try:
        supply = float(crossings(t, vdd, SUPPLY_FINAL * c.vdd, "rise")[0])
    except ValueError:
        raise SimError("the supply never reaches its final value")
    rise = one_edge(t, hold, c.vdd / 2, "rise")
    fall = one_edge(t, hold, c.vdd / 2, "fall")
    if not supply < rise < fall:
        raise SimError(f"events out of order: supply {supply:.4g}, HOLD {rise:.4g} "
                       f"to {fall:.4g} s")

    # bias
    drives = (np.asarray(nb), c.vdd - np.asarray(pb))
    finals = [mean_before(t, y, rise - EDGE_GUARD) for y in drives]
    tols = [BIAS_TOL * f for f in finals]
    early = [mean_before(t, y, rise - DRIFT_SPAN) for y in drives]
    if any(abs(a - b) > tol / 4 for a, b, tol in zip(finals, early, tols)):
        raise SimError(f"the bias still moves in the {DRIFT_SPAN * 1e9:.0f} ns before HOLD "
                       f"rises (NB, vdd - PB: {early} to {finals} V)")
    if not (all(NB_RANGE[0] < f < NB_RANGE[1] for f in finals)
            and abs(mean_before(t, vref, rise - EDGE_GUARD) - c.vdd / 2) < 0.02):
        raise SimError(f"the bias did not start (NB, vdd - PB: {finals} V)")
    bias = settle_time(t, drives, finals, tols, supply, rise - SETTLE_MARGIN)

    # precharge
    level = mean_before(t, vmid, fall - EDGE_GUARD)
    tol = PRECHARGE_TOL * level
    precharge = settle_time(t, (vctrl, vc1), (level, level), (tol, tol), rise,
                            fall - SETTLE_MARGIN)
    i_buf = -np.asarray(ibuf)
    return {"bias": bias, "precharge": precharge,
            "on": mean_before(t, i_buf, fall - EDGE_GUARD),
            "off": mean_before(t, i_buf, t[-1]),
            "step": float(vctrl[-1]) - mean_before(t, vctrl, fall - EDGE_GUARD),
            "vmid": level, "vmr": mean_before(t, vmr, fall - EDGE_GUARD)}


def dc_runs(c):
    """Output resistance of vmidbuf and the switches' leakage into the filter."""
    lo, hi, step = LEAK_SWEEP
    body = f"""\
Vdd VDD 0 {{vdd}}
Xbias VDD 0 NB PB VREF VMR bias
Von HON 0 {{vdd}}
Voff HOFF 0 0
Xon VDD 0 VMR HON HOFF NB VMIDON vmidbuf
Iload VMIDON 0 0
Xoff VDD 0 VMR HOFF HON NB VMID vmidbuf
Xlpf VDD 0 VCTRL VMID HOFF HON lpf
Vct VCT 0 {lo}
Vsense VCT VCTRL 0
Cw_vmr VMR 0 {WIRE}
.control
dc Iload {-ROUT_LOAD:.4e} {ROUT_LOAD:.4e} {ROUT_LOAD:.4e}
wrdata rout.dat v(vmidon)
dc Vct {lo} {hi} {step}
wrdata leak.dat i(vsense)
echo autssp_run_complete
.endc
.end
"""
    deck = (f"* autssp startup bench, buffer and switches, corner {c.name}\n"
            f".include {c.header}\n.include {c.netlist}\n" + body)
    run(c.dir, "startup_dc", deck)
    load, (vmid,) = wrdata(c.dir / "rout.dat", 1)
    if load.size != 3:
        raise SimError(f"rout.dat: {load.size} points for 3")
    # Iload draws current out of VMID while positive
    rout = max((vmid[0] - vmid[1]) / (load[1] - load[0]),
               (vmid[1] - vmid[2]) / (load[2] - load[1]))
    grid, (i_leak,) = wrdata(c.dir / "leak.dat", 1)
    if grid.size != round((hi - lo) / step) + 1:
        raise SimError(f"leak.dat: {grid.size} points")
    return rout, float(np.max(np.abs(i_leak)))


def from_high(c):
    """Precharge time with the filter starting at vdd: the buffer must sink."""
    t_hold = HIGH_HOLD
    body = f"""\
Vdd VDD 0 PWL(0 0 10n {{vdd}})
Xbias VDD 0 NB PB VREF VMR bias
Vhold HOLD 0 PWL(0 0 {t_hold:.4e} 0 {t_hold + 50e-12:.4e} {{vdd}})
Vholb HOLDB 0 PWL(0 0 10n {{vdd}} {t_hold:.4e} {{vdd}} {t_hold + 50e-12:.4e} 0)
Vbr0 BR0 0 PULSE(0 1m 0 1p 1p 8p 20p 600)
Rbr0 BR0 0 1g
Vbr BR 0 PULSE(0 1m {t_hold - 10e-12:.4e} 1p 1p 1p 4p 40)
Rbr BR 0 1g
Vbw BW 0 PULSE(0 1m {t_hold + 150e-12:.4e} 1p 1p 8p 20p {round(WAKE_SPAN / 20e-12)})
Rbw BW 0 1g
Xvb VDD 0 VMR HOLD HOLDB NB VMID vmidbuf
Xlpf VDD 0 VCTRL VMID HOLD HOLDB lpf
Cw_vmr VMR 0 {WIRE}
Cw_vmid VMID 0 {WIRE}
Cw_vctrl VCTRL 0 {WIRE}
.ic v(vctrl)={{vdd}} v(xlpf.vc1)={{vdd}}
.options method=gear reltol=1e-4 chgtol=1e-14
.control
tran 0.1n {HIGH_STOP:.4e} 0 0.5n uic
wrdata high.dat v(hold) v(vmid) v(vctrl) v(xlpf.vc1)
echo autssp_run_complete
.endc
.end
"""
    out = c.dir / "high.dat"
    if out.exists():
        out.unlink()
    deck = (f"* autssp startup bench, precharge from vdd, corner {c.name}\n"
            f".include {c.header}\n.include {c.netlist}\n" + body)
    run(c.dir, "startup_high", deck)
    t, (hold, vmid, vctrl, vc1) = wrdata(out, 4)
    rise = one_edge(t, hold, c.vdd / 2, "rise")
    # the switches share some charge with the filter while the supply ramps
    if mean_before(t, vctrl, rise - EDGE_GUARD) < 0.9 * c.vdd:
        raise SimError("the filter was not near vdd when HOLD rose")
    level = mean_before(t, vmid, t[-1])
    tol = PRECHARGE_TOL * level
    return settle_time(t, (vctrl, vc1), (level, level), (tol, tol), rise,
                       t[-1] - SETTLE_MARGIN)


def ramp_figures(c):
    run_ = transient(c)
    emit("bias_start_ns", run_["bias"] * 1e9)
    emit("precharge_ns", run_["precharge"] * 1e9)
    emit("startup_ns", (run_["bias"] + run_["precharge"]) * 1e9)
    emit("vmidbuf_on_ua", run_["on"] * 1e6)
    emit("vmidbuf_off_ua", run_["off"] * 1e6)
    emit("release_step_mv", run_["step"] * 1e3)
    print(f"startup: VMID {run_['vmid']:.4f} V on VMR {run_['vmr']:.4f} V", flush=True)


def dc_figures(c):
    rout, leak = dc_runs(c)
    emit("vmid_rout_ohm", rout)
    emit("precharge_leak_na", leak * 1e9)


def high_figures(c):
    emit("precharge_high_ns", from_high(c) * 1e9)


RUNS = (("supply ramp", ramp_figures), ("buffer and switches", dc_figures),
        ("precharge from vdd", high_figures))


def main(c):
    failed = []
    for name, figures in RUNS:
        try:
            figures(c)
        except (SimError, ValueError) as e:
            print(f"startup: the {name} run failed: {e}", file=sys.stderr, flush=True)
            failed.append(f"{name}: {e}")
    if failed:
        raise SimError(f"{len(failed)} of {len(RUNS)} runs failed: " + " || ".join(failed))

"""Bench det: thresholds, offsets, leakage and timing of the window comparators vwin and
lockdet at one corner. `python3 -m autssp.bench_det`, run by signoff in the corner's folder.

Prints
   vlo_v, vhi_v                 vwin's thresholds on VCTRL (as drawn)
   vlo_offset_mv, vhi_offset_mv each seed's threshold less the drawn one, and their
   vlo_sigma_mv, vhi_sigma_mv   sample sigma
   vctrl_leak_pa                largest current into VCTRL, enabled
   vctrl_leak_off_pa            the same with WINEN low
   vwin_misreads                VLO and VHI read wrong two REFD edges after WINEN rises,
                                VCTRL 5 mV either side of each threshold
   vwin_settle_ns               from WINEN's rise until every output stays right (printed
                                only without misreads)
   vwin_tap_error_mv            the ladder taps' largest move from their DC value, as the
                                latch closes before the read
   vsok_low_v                   lockdet's threshold on the held VSAM (as drawn)
   vsok_window_v                vdd/2 less that threshold
   vsok_offset_mv, vsok_sigma_mv  each seed's threshold less the drawn one, and sigma
   vsam_load_ff                 capacitance that lockdet adds on VSAM
   vsam_kick_mv                 largest held-value difference between the samplers
   strobe_after_pulse_ps        the input switch closing, after PULSE has fallen
   strobe_before_track_ps       the decision (latch closing), before CKS rises again"""
import re
from pathlib import Path

import numpy as np

from autssp import measure as readers
from autssp.measure import with_mismatch
from autssp.sim import (SimError, deck_head, emit, kit_cells, measures, need, run,
                        wrdata, write_spiceinit)

KIT = ("INVx1_ASAP7_75t_L", "INVx3_ASAP7_75t_L")
T_REF = 4e-9
REF_RAMP = 37.5e-12                 # 30 ps 10-90 %

# vwin sweeps: around the ladder's taps (shares of vdd), either side
VLO_SWEEP = 0.25 / 0.70
VHI_SWEEP = 0.45 / 0.70
SWEEP_SPAN = 0.03
SWEEP_STEP = 1e-3
SEED_SPAN = 0.016                   # the seeds' sweep: either side of each tap, and step
SEED_STEP = 4e-3
LOGIC_INPUT = 0.6e-15               # a kit INVx1 input, on the seeds' copies
LEAK_SWEEP = (0.2, 0.5, 0.05)       # disabled: from, to, step (V)
WINEN_DELAY = 30e-12                # the logic's flop, after REFD's edge
WINEN_RAMP = 20e-12
SETTLE_OVERDRIVE = 5e-3             # either side of each threshold: one offset sigma
# Step caps tried in turn. VLO and VHI are loaded by capacitors, because kit inverters there
# stop the fast corner at a NaN iterate under the 10 and 5 ps caps.
SETTLE_CAPS = (10e-12, 5e-12, 2e-12)
# Shunts to ground, tried in turn, because the latches' stack nodes float while their
# clocked side is off and the operating point fails without them. The shunt's own current
# at VCTRL is taken off the leakage.
DC_OPTIONS = ((1e9, ""), (1e8, ""))

# lockdet: VSAM ramps (from, to, rate in V/s), the wide one from 0 V, the seeds' one
# about the threshold. The seeds' ramp starts 50 mV below it, so that each copy follows
# the ramp (some 80 ps at tt, beyond the comparator's lag) before it crosses.
PROBE_RAMP = (0.0, 0.30, 1.5e9)
OFFSET_RAMP = (-0.05, 0.15, 0.6e9)
# Threshold on a steady VSAM: rounds of copies, each on levels within the last bracket
LADDER_SPAN = (0.0, 0.30)
LADDER_COPIES = 7
LADDER_ROUNDS = 3
LOAD_RAMP = (0.1, 0.6, 0.25e-9)     # from, to, time (V, V, s): 2 V/ns
HOLD_STANDIN = 10e-15

# held: sampler input either side of the probe's threshold less the pedestal
HELD_SPAN = 0.03
PEDESTAL_GUESS = 0.035
# Steps of 1 ps at the sampling edge, because 5 ps steps read the held value some 24 mV
# high. Windows after each reference edge: from, to, step (s).
HELD_FINE = ((0.03e-9, 0.11e-9, 1e-12),)
READ_AFTER = 0.25e-9                # VSOK read this long after the latch closes
VIN_SOURCE = 200.0                  # the oscillator buffer's output resistance, about

WIRE = "{1f*wireload*cscale}"
# Largest steps tried in turn. The kit's model returns a NaN iterate when a whole gate edge
# falls in one step (10 ps at tt, 5 ps at fast), and the run stops with "timestep too small".
T_MAX = (5e-12, 2e-12, 1e-12)


# ---- cells ------------------------------------------------------------------------------

def subckt(text, name):
    """The lines of `.subckt name ... .ends` in a netlist; ValueError if absent or twice."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"netlist holds {len(found)} definitions of {name}")
    return found[0]


def renamed(block, name, new):
    lines = block.splitlines()
    lines[0] = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new}", lines[0],
                      flags=re.IGNORECASE)
    lines[-1] = f".ends {new}"
    return "\n".join(lines) + "\n"


def seed_cells(netlist, names, seeds, sigvt, out):
    """One copy of each named cell for each seed, renamed NAME_sSEED, with the delvtrand
    that the pump bench draws for that seed over the whole netlist."""
    parts = []
    for seed in seeds:
        drawn = with_mismatch(netlist, seed, sigvt)
        parts += [renamed(subckt(drawn, n), n, f"{n}_s{seed}") for n in names]
    Path(out).write_text("\n".join(parts))
    return Path(out)


def _transient(folder, name, deck, caps=None):
    """Run a deck whose step cap is @TMAX@ at each cap of `caps` (T_MAX) until one
    finishes."""
    errors = []
    for cap in caps or T_MAX:
        try:
            return run(folder, name, deck.replace("@TMAX@", f"{cap:.0e}"))
        except SimError as e:
            if "timestep too small" not in str(e).lower():
                raise
            errors.append(f"{cap:.0e}: {e}")
    raise SimError(f"{folder}/{name}: stopped at every step cap: " + " | ".join(errors))


def _operating(folder, name, deck):
    """Run a DC deck under each (shunt, options) of DC_OPTIONS (@OPTIONS@) until one finds
    its operating point; returns the shunt that it ran with."""
    errors = []
    for shunt, extra in DC_OPTIONS:
        options = f"rshunt={shunt:g} {extra}"
        try:
            run(folder, name, deck.replace("@OPTIONS@", options))
            return shunt
        except SimError as e:
            if "operating point" not in str(e).lower() and "timestep too small" not in str(e).lower():
                raise
            errors.append(f"{options}: {e}")
    raise SimError(f"{folder}/{name}: no operating point under any options: " + " | ".join(errors))


def bias_nodeset(c, folder, suffixes=("",)):
    """A .nodeset of NB and PB (NB{k}, PB{k} for each suffix) at the bias cell's own
    operating point at this corner. From the bias's zero-current state the solver's path
    runs through the start-up circuit, where it can meet a singular matrix
    (doc/notes/det-vwin-singular.md), while the bias alone solves from zero at every corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder, c.pdk_root)
    deck = (deck_head(c, f"autssp det bench, bias alone, corner {c.name}")
            + "Vdd VDD 0 {vdd}\nXb VDD 0 NB PB VREF VMID bias\n"
            + _control(["op", "let nb_op = v(nb)", "let pb_op = v(pb)", "print nb_op pb_op"]))
    nb, pb = need(measures(run(folder, "bias", deck)), "nb_op", "pb_op")
    if not (0.2 < nb < 0.6 and 0.2 < c.vdd - pb < 0.6):
        raise SimError(f"bias alone: not running (NB {nb:.3f} V, PB {pb:.3f} V)")
    return "".join(f".nodeset v(nb{k})={nb:.4f} v(pb{k})={pb:.4f}\n" for k in suffixes)


def _control(lines):
    return ".control\n" + "\n".join(lines) + "\necho autssp_run_complete\n.endc\n.end\n"


def _reference(first):
    high = T_REF / 2 - REF_RAMP
    return (f"Vrefsrc REFSRC 0 PULSE(0 {{vdd}} {first:.4e} {REF_RAMP:.4e} "
            f"{REF_RAMP:.4e} {high:.4e} {T_REF:.4e})\n"
            "Rsrc REFSRC REF_IN 1k\nCroute REF_IN 0 {5f*cscale}\n")


# ---- vwin ---------------------------------------------------------------------------------

def vwin_run(c, folder, kit):
    """Thresholds of vwin as drawn, and the largest current into its VCTRL, enabled and
    disabled. A threshold is read where the comparator's own output (OL or OH, ahead of
    the latch) crosses vdd/2; VLO and VHI themselves must be high and low at the two ends
    of each sweep. Returns {"vlo", "vhi", "leak", "leak_off"}."""
    body = ["Vdd VDD 0 {vdd}", "Vrefd REFD 0 {vdd}", "Ven WINEN 0 {vdd}",
            "Xb VDD 0 NB PB VREF VMID bias", "Vct VCT 0 0.3", "Vsense VCT VC0 0",
            "X0 VDD 0 VC0 REFD WINEN NB LO HI vwin",
            f"Cwlo LO 0 {WIRE}", f"Cwhi HI 0 {WIRE}",
            "Xlo 0 VDD LO LOL INVx1_ASAP7_75t_L", "Xhi 0 VDD HI HIL INVx1_ASAP7_75t_L"]
    sweeps = {"vlo": VLO_SWEEP * c.vdd, "vhi": VHI_SWEEP * c.vdd}
    control = []
    for name, centre in sweeps.items():
        control += [f"dc Vct {centre - SWEEP_SPAN:.4f} {centre + SWEEP_SPAN:.4f} {SWEEP_STEP}",
                    f"wrdata {name}.dat i(vsense) v(nb) v(lo) v(hi) v(x0.ol) v(x0.oh)"]
    control += [f"dc Vct {LEAK_SWEEP[0]} {LEAK_SWEEP[1]} {LEAK_SWEEP[2]}",
                "wrdata on.dat i(vsense)",
                "alter @ven[dc] = 0", f"dc Vct {LEAK_SWEEP[0]} {LEAK_SWEEP[1]} {LEAK_SWEEP[2]}",
                "wrdata off.dat i(vsense) v(lo) v(hi)"]
    deck = (deck_head(c, f"autssp det bench, vwin, corner {c.name}", [kit])
            + "\n".join(body) + "\n" + bias_nodeset(c, folder)
            + ".options @OPTIONS@\n" + _control(control))
    shunt = _operating(folder, "vwin", deck)

    out = {}
    x, (i_on,) = wrdata(folder / "on.dat", 1)
    leak = [float(np.max(np.abs(i_on - x / shunt)))]
    x, (i_off, lo_off, hi_off) = wrdata(folder / "off.dat", 3)
    if x.size < 2 or np.any(lo_off > c.vdd / 2) or np.any(hi_off > c.vdd / 2):
        raise SimError("vwin disabled: an output is high or the sweep is missing")
    out["leak_off"] = float(np.max(np.abs(i_off - x / shunt)))
    half = c.vdd / 2
    for name, col, edge, pin in (("vlo", 4, "rise", 2), ("vhi", 5, "fall", 3)):
        x, ys = wrdata(folder / f"{name}.dat", 6)
        if x.size < 2 * SWEEP_SPAN / SWEEP_STEP:
            raise SimError(f"{folder}/{name}.dat: the sweep is short")
        if np.any(ys[1] < 0.2) or np.any(ys[1] > 0.5):
            raise SimError(f"vwin deck: the bias is not running (NB {ys[1].min():.3f} V)")
        leak.append(float(np.max(np.abs(ys[0] - x / shunt))))
        y = ys[pin]
        # VLO high below its threshold, VHI high above its own
        if not ((y[0] > half > y[-1]) if name == "vlo" else (y[0] < half < y[-1])):
            raise SimError(f"vwin: {name.upper()} does not switch within the sweep")
        try:
            cross = readers.crossings(x, ys[col], half, edge)
        except ValueError:
            raise SimError(f"vwin: the comparator of {name.upper()} does not switch")
        if cross.size != 1:
            raise SimError(f"vwin: the comparator of {name.upper()} switches {cross.size} times")
        out[name] = float(cross[0])
    out["leak"] = max(leak)
    return out


def vwin_offsets(c, folder, kit, seeds):
    """Each seed's thresholds less the drawn cell's, from one DC sweep of one VCTRL under
    every copy, read where each comparator's own output (OL or OH) crosses vdd/2. REFD is
    held low so that the latches stay shut: copies whose latches follow flip one after
    another along the sweep, and the operating point is lost at each flip. Returns
    (vlo offsets, vhi offsets)."""
    copies = [("vwin", "0")] + [(f"vwin_s{s}", str(s)) for s in seeds]
    half = c.vdd / 2
    lo, hi = VLO_SWEEP * c.vdd - SEED_SPAN, VHI_SWEEP * c.vdd + SEED_SPAN
    load = f"{{{(LOGIC_INPUT + 1e-15) * 1e15:g}f*cscale}}"
    body = ["Vdd VDD 0 {vdd}", "Vrefd REFD 0 0", "Ven WINEN 0 {vdd}",
            "Xb VDD 0 NB PB VREF VMID bias", f"Vct VCT 0 {lo:.4f}"]
    for cell, k in copies:
        body += [f"X{k} VDD 0 VCT REFD WINEN NB LO{k} HI{k} {cell}",
                 f"Clo{k} LO{k} 0 {load}", f"Chi{k} HI{k} 0 {load}"]
    # one sweep across both taps: each sweep starts from an operating point, which costs
    # more than the points between the taps
    deck = (deck_head(c, f"autssp det bench, vwin offsets, corner {c.name}",
                      [kit, folder / "det_seed_cells.sp"])
            + "\n".join(body) + "\n" + bias_nodeset(c, folder) + ".options @OPTIONS@\n"
            + _control([f"dc Vct {lo:.4f} {hi:.4f} {SEED_STEP}",
                        "wrdata vwin_seeds.dat "
                        + " ".join(f"v(x{k}.ol) v(x{k}.oh)" for _, k in copies)]))
    _operating(folder, "vwin_seeds", deck)
    x, ys = wrdata(folder / "vwin_seeds.dat", 2 * len(copies))
    result = []
    for name, share, col, edge in (("vlo", VLO_SWEEP, 0, "rise"), ("vhi", VHI_SWEEP, 1, "fall")):
        sel = np.abs(x - share * c.vdd) <= SEED_SPAN + 1e-6
        reads = []
        for j, (_, k) in enumerate(copies):
            try:
                cross = readers.crossings(x[sel], ys[2 * j + col][sel], half, edge)
            except ValueError:
                raise SimError(f"vwin copy {k}: the comparator of {name.upper()} does not "
                               f"switch within +-{SEED_SPAN} V of the tap")
            if cross.size != 1:
                raise SimError(f"vwin copy {k}: the comparator of {name.upper()} switches "
                               f"{cross.size} times")
            reads.append(float(cross[0]))
        result.append([r - reads[0] for r in reads[1:]])
    return tuple(result)


def vwin_settle_run(c, folder, kit, vlo, vhi, overdrive):
    """vwin as the logic drives it: REFD from the reference through two kit inverters,
    WINEN rising a flop's delay after a REFD edge, and the logic's read two REFD edges
    later. Four copies, each with its own bias cell and VCTRL, sit `overdrive` either side
    of each threshold, their outputs loaded as the seeds' copies are. Returns {"settle":
    the time after WINEN's rise from which every comparator output (OL, OH) and latched
    output (VLO, VHI) stays on its DC side of vdd/2 up to the read, None if one is wrong at
    the read; "misreads": VLO and VHI wrong at the read; "tap": the largest move of a
    ladder tap from its value as WINEN starts to rise, at the REFD fall that closes the
    latch before the read}."""
    first = 0.5e-9
    enable = first + WINEN_DELAY
    read = first + 2 * T_REF
    cases = {"lo_out": (vlo - overdrive, 1, 0), "lo_in": (vlo + overdrive, 0, 0),
             "hi_in": (vhi - overdrive, 0, 0), "hi_out": (vhi + overdrive, 0, 1)}
    load = f"{{{(LOGIC_INPUT + 1e-15) * 1e15:g}f*cscale}}"
    body = ["Vdd VDD 0 {vdd}", _reference(first) + REFD_DRIVER,
            f"Ven WINEN 0 PWL(0 0 {enable:.4e} 0 {enable + WINEN_RAMP:.4e} {{vdd}})",
            f"Cwen WINEN 0 {WIRE}"]
    for k, (level, _, _) in enumerate(cases.values()):
        body += [f"Xb{k} VDD 0 NB{k} PB{k} VREF{k} VMID{k} bias",
                 f"Vct{k} VCT{k} 0 {level:.5f}",
                 f"X{k} VDD 0 VCT{k} REFD WINEN NB{k} LO{k} HI{k} vwin",
                 f"Clo{k} LO{k} 0 {load}", f"Chi{k} HI{k} 0 {load}"]
    vectors = ["v(refd)", "v(winen)"]
    for k in range(len(cases)):
        vectors += [f"v(x{k}.ol)", f"v(x{k}.oh)", f"v(lo{k})", f"v(hi{k})",
                    f"v(x{k}.vrl)", f"v(x{k}.vrh)"]
    deck = (deck_head(c, f"autssp det bench, vwin after WINEN, corner {c.name}", [kit])
            + "\n".join(body) + "\n" + bias_nodeset(c, folder, range(len(cases)))
            + ".options method=trap chgtol=1e-14 rshunt=1e9\n"
            + _control([f"tran 0.1p {read + 0.1e-9:.4e} 0 @TMAX@",
                        f"wrdata settle.dat {' '.join(vectors)}"]))
    _transient(folder, "settle", deck, SETTLE_CAPS)
    t, ys = wrdata(folder / "settle.dat", len(vectors))
    w = dict(zip(vectors, ys))

    half = c.vdd / 2
    try:
        rises = readers.crossings(t, w["v(refd)"], half, "rise")
        falls = readers.crossings(t, w["v(refd)"], half, "fall")
        start = readers.crossings(t, w["v(winen)"], half, "rise")[0]
    except ValueError:
        raise SimError("vwin settle deck: REFD or WINEN does not switch")
    edge = rises[np.abs(rises - read).argmin()]
    close = falls[falls < edge][-1]
    span = (t > start) & (t <= edge)
    settle, tap, misreads = 0.0, 0.0, 0
    for k, (_, want_lo, want_hi) in enumerate(cases.values()):
        for node, want in ((f"v(lo{k})", want_lo), (f"v(hi{k})", want_hi)):
            misreads += (np.interp(edge, t, w[node]) > half) != bool(want)
        # OL and OH are low where VLO and VHI are high
        for node, high in ((f"v(lo{k})", want_lo), (f"v(hi{k})", want_hi),
                           (f"v(x{k}.ol)", not want_lo), (f"v(x{k}.oh)", not want_hi)):
            wrong = (w[node][span] > half) != bool(high)
            if wrong.any():
                settle = max(settle, t[span][np.nonzero(wrong)[0][-1]] - start)
        for node in (f"v(x{k}.vrl)", f"v(x{k}.vrh)"):
            y = w[node]
            tap = max(tap, abs(np.interp(close, t, y) - np.interp(enable, t, y)))
    return {"settle": None if misreads else settle, "misreads": int(misreads), "tap": tap}


# ---- lockdet ------------------------------------------------------------------------------

REFD_DRIVER = ("Xr1 0 VDD REF_IN RB0 INVx1_ASAP7_75t_L\n"
               "Xr2 0 VDD RB0 REFD INVx3_ASAP7_75t_L\n"
               f"Cwrb RB0 0 {{0.15f*wireload*cscale}}\nCwrefd REFD 0 {WIRE}\n")


def _window(t, w, vdd, starts):
    """For each reference edge in `starts`: (switch closes, latch closes) as delays after
    the edge, from the drawn copy's WL and W."""
    half = vdd / 2
    closes = readers.crossings(t, w["v(x0.wl)"], half, "rise")
    opens = readers.crossings(t, w["v(x0.w)"], half, "fall")
    rows = []
    for e in starts:
        a = closes[(closes > e) & (closes < e + T_REF / 2)]
        b = opens[(opens > e) & (opens < e + T_REF / 2)]
        if a.size != 1 or b.size != 1 or b[0] <= a[0]:
            raise SimError(f"lockdet: no compare window after the edge at {e:.4g} s")
        rows.append((a[0] - e, b[0] - e))
    return np.array(rows)


def ladder_bracket(levels, high):
    """The two neighbouring levels between which VSOK switches, from the reads of copies on
    steady levels. ValueError unless the levels rise and VSOK switches exactly once within
    them, from low to high."""
    levels = np.asarray(levels, float)
    high = np.asarray(high, bool)
    if levels.size < 2 or levels.size != high.size or np.any(np.diff(levels) <= 0):
        raise ValueError("the ladder's levels must rise and match its reads")
    if high[0] or not high[-1]:
        raise ValueError(f"VSOK reads {int(high[0])} at {levels[0]:.4f} V and "
                         f"{int(high[-1])} at {levels[-1]:.4f} V: the ladder does not "
                         "bracket the threshold")
    flips = np.nonzero(np.diff(high.astype(int)))[0]
    if flips.size != 1:
        raise ValueError(f"VSOK switches {flips.size} times along the ladder")
    k = int(flips[0])
    return float(levels[k]), float(levels[k + 1])


def _lockdet_copy(k, source, cell, logic=False):
    """One lockdet copy on VSAM{k}, driven from `source` through 1 kOhm onto HOLD_STANDIN,
    its VSOK loaded by a kit inverter (`logic`) or by a logic input's capacitance."""
    return [f"Rs{k} {source} VSAM{k} 1k",
            f"Cs{k} VSAM{k} 0 {{{HOLD_STANDIN * 1e15:g}f*cscale}}",
            f"X{k} VDD 0 VSAM{k} VREF REFD NB VSOK{k} {cell}",
            f"Cw{k} VSOK{k} 0 {WIRE}",
            f"Xld{k} 0 VDD VSOK{k} VSOKL{k} INVx1_ASAP7_75t_L" if logic else
            f"Cl{k} VSOK{k} 0 {{{LOGIC_INPUT * 1e15:g}f*cscale}}"]


def ramp_run(c, folder, kit, name, ramp, seeds=(), window=None):
    """lockdet copies on VSAM ramps that start as each copy's input switch closes and rise
    from ramp[0] to ramp[1] at ramp[2] (V/s): the drawn cell and each seed's copy. While its
    switch is closed a comparator follows VSAM, so the last flip of its third stage marks
    its rising read, late by the comparator's lag. The seeds' copies are read against the
    drawn cell's read, which has the same lag.

    Without `window` (the latch's closing after the edge, from an earlier run), VSAM of the
    drawn copy is ramped up and down before the edge with the switch open, for the load that
    the cell adds on VSAM. Returns {"rise", "offsets" (one a seed), "load", "closes",
    "decides"}."""
    lo, hi, span_t = LOAD_RAMP
    t0 = 0.1e-9
    t_down = t0 + span_t + 0.2e-9
    first = t_down + span_t + 0.3e-9 if window is None else 0.05e-9
    load = (f"PWL(0 {lo} {t0:.4e} {lo} {t0 + span_t:.4e} {hi} {t_down:.4e} {hi} "
            f"{t_down + span_t:.4e} {lo})")
    start, top, rate = ramp
    copies = [("0", "lockdet")] + [(str(s), f"lockdet_s{s}") for s in seeds]
    body = ["Vdd VDD 0 {vdd}", "Xb VDD 0 NB PB VREF VMID bias",
            _reference(first) + REFD_DRIVER,
            f"Vload LOAD 0 {load}", "Vsense VSU0 VSS0 0"]
    for k, cell in copies:
        # each copy's ramp integrates while its own WL is high: mismatch moves the window
        source = f"VS{k}"
        body += [f"Bramp{k} 0 RAMP{k} I = {rate * 1e-12:.6e} * "
                 f"(1 + tanh((v(x{k}.wl) - {c.vdd / 2:.4f}) / 0.02)) / 2",
                 f"Cramp{k} RAMP{k} 0 1p", f"Rramp{k} RAMP{k} 0 1e12",
                 f"Bvs{k} {source} 0 V = {start:.6f} + min(v(ramp{k}), {top - start:.6f})"]
        if k == "0":
            body.append(f"Bvl0 VSU0 0 V = time < {first - 0.1e-9:.4e} ? v(load) : v(vs0)")
            source = "VSS0"
        body += _lockdet_copy(k, source, cell, logic=k == "0")
    # Every ramp starts at 0 V, because in DC its integrator has only the 1 TOhm to ground,
    # and an iterate that opens WL drives the node far off and leaves NaN on every node.
    body.append(".ic " + " ".join(f"v(ramp{k})=0" for k, _ in copies))
    vectors = ["i(vsense)"]
    for k, _ in copies:
        vectors += [f"v(vsam{k})", f"v(x{k}.o3)", f"v(x{k}.w)", f"v(x{k}.wl)"]
    tstop = first + (T_REF / 2 if window is None else window + 0.3e-9)
    includes = [kit] + ([folder / "det_seed_cells.sp"] if seeds else [])
    deck = (deck_head(c, f"autssp det bench, lockdet {name}, corner {c.name}", includes)
            + "\n".join(body) + "\n" + bias_nodeset(c, folder)
            + ".options method=trap chgtol=1e-14 rshunt=1e10\n"
            + _control([f"tran 0.1p {tstop:.4e} 0 @TMAX@",
                        f"wrdata {name}.dat {' '.join(vectors)}"]))
    _transient(folder, name, deck)
    t, ys = wrdata(folder / f"{name}.dat", len(vectors))
    w = dict(zip(vectors, ys))

    added = None
    if window is None:
        slope = (hi - lo) / span_t
        up = (t > t0 + 0.3 * span_t) & (t < t0 + 0.9 * span_t)
        down = (t > t_down + 0.3 * span_t) & (t < t_down + 0.9 * span_t)
        if up.sum() < 3 or down.sum() < 3:
            raise SimError(f"lockdet {name}: too few points on the load ramps")
        added = ((np.mean(w["i(vsense)"][up]) - np.mean(w["i(vsense)"][down])) / (2 * slope)
                 - HOLD_STANDIN * c.cscale)

    closes, decides = _window(t, w, c.vdd, [first])[0]
    half = c.vdd / 2
    reads = {}
    for k, _ in copies:
        own = _window(t, {"v(x0.w)": w[f"v(x{k}.w)"], "v(x0.wl)": w[f"v(x{k}.wl)"]},
                      c.vdd, [first])[0]
        sel = (t > first + own[0]) & (t < first + own[1])
        try:
            x = readers.crossings(t[sel], w[f"v(x{k}.o3)"][sel], half, "fall")[-1]
        except ValueError:
            reads[k] = None
            continue
        reads[k] = float(np.interp(x, t, w[f"v(vsam{k})"]))
    missed = [k for k, v in reads.items() if v is None]
    if missed:
        raise SimError(f"lockdet {name}, copies {missed}: no decision within "
                       f"{start:.3f}-{top:.3f} V; the others: "
                       + " ".join(f"{k}:{v:.4f}" for k, v in reads.items() if v is not None))
    return {"rise": reads["0"], "offsets": [reads[str(s)] - reads["0"] for s in seeds],
            "load": added, "closes": float(closes), "decides": float(decides)}


def ladder_run(c, folder, kit, name, levels, window):
    """Copies of the drawn cell on the steady VSAM `levels`, one reference edge: VSOK of
    each, READ_AFTER after the latch closes (`window` after the edge), as the loop's logic
    takes it. Returns a list of booleans, VSOK high."""
    first = 0.05e-9
    body = ["Vdd VDD 0 {vdd}", "Xb VDD 0 NB PB VREF VMID bias",
            _reference(first) + REFD_DRIVER]
    for k, level in enumerate(levels):
        body += [f"VS{k} VS{k} 0 {level:.6f}"] + _lockdet_copy(str(k), f"VS{k}", "lockdet")
    read_at = first + window + READ_AFTER
    vectors = [f"v(vsok{k})" for k in range(len(levels))]
    deck = (deck_head(c, f"autssp det bench, lockdet {name}, corner {c.name}", [kit])
            + "\n".join(body) + "\n" + bias_nodeset(c, folder)
            + ".options method=trap chgtol=1e-14 rshunt=1e10\n"
            + _control([f"tran 0.1p {read_at + 0.05e-9:.4e} 0 @TMAX@",
                        f"wrdata {name}.dat {' '.join(vectors)}"]))
    _transient(folder, name, deck)
    t, ys = wrdata(folder / f"{name}.dat", len(vectors))
    if t.size < 2 or t[-1] < read_at:
        raise SimError(f"lockdet {name}: the run ends before the read")
    return [bool(np.interp(read_at, t, y) > c.vdd / 2) for y in ys]


def ladder_threshold(c, folder, kit, window):
    """The drawn cell's threshold on a steady VSAM: LADDER_ROUNDS runs of LADDER_COPIES
    copies, each run on levels evenly within the bracket that the one before found, the
    first across LADDER_SPAN with copies at its ends. Returns the final bracket's middle."""
    lo, hi = LADDER_SPAN
    for r in range(LADDER_ROUNDS):
        step = (hi - lo) / (LADDER_COPIES + 1)
        inner = [lo + step * (k + 1) for k in range(LADDER_COPIES)]
        levels = ([lo] + inner + [hi]) if r == 0 else inner
        high = ladder_run(c, folder, kit, f"ladder{r}", levels, window)
        if r > 0:
            levels, high = [lo] + levels + [hi], [False] + high + [True]
        try:
            lo, hi = ladder_bracket(levels, high)
        except ValueError as e:
            raise SimError(f"lockdet ladder{r}: {e}") from e
    return (lo + hi) / 2


def probe_run(c, folder, kit, seeds=()):
    """The drawn cell's threshold on a steady VSAM from the ladder, the load it adds on
    VSAM and its window from a wide ramp, and each seed's offset on a narrow ramp that
    starts OFFSET_RAMP[0] below the threshold."""
    wide = ramp_run(c, folder, kit, "probe", PROBE_RAMP)
    threshold = ladder_threshold(c, folder, kit, wide["decides"])
    out = {**wide, "threshold": threshold}
    if seeds:
        start, top, rate = OFFSET_RAMP
        narrow = ramp_run(c, folder, kit, "offsets", (threshold + start, threshold + top, rate),
                          seeds, wide["decides"])
        out["offsets"] = narrow["offsets"]
    return out


def held_run(c, folder, kit, probe):
    """The threshold on the held value. Two reference cycles with the sampler and pump of
    the loop, the sampler's input on either side of the threshold: the held value (the
    mean of VSAM while PULSE is high) and VSAM as the comparator sees it (at the latch's
    closing) give a straight line, through which the probe's threshold is taken back to
    the held value. A second sampler and pump without lockdet give the kick, and the
    window is timed against PULSE and the next track phase."""
    levels = [probe["threshold"] - PEDESTAL_GUESS - HELD_SPAN,
              probe["threshold"] - PEDESTAL_GUESS + HELD_SPAN]
    first = 0.5e-9
    starts = [first, first + T_REF]
    vin = (f"PWL(0 {levels[0]:.5f} {first + 3e-9:.4e} {levels[0]:.5f} "
           f"{first + 3.05e-9:.4e} {levels[1]:.5f})")
    body = ("Vdd VDD 0 {vdd}\nVssen SSEN 0 {vdd}\n" + _reference(first)
            + "Xref VDD 0 REF_IN SSEN CKS CKSB PULSE REFD refbuf\n"
            + "Xb VDD 0 NB PB VREF VMID bias\n"
            + f"Vin VINS 0 {vin}\nRin VINS VIN {VIN_SOURCE:g}\n"
            + "Vct VCTRL 0 0.35\n")
    for side in ("A", "B"):
        body += (f"Xs{side} VDD 0 VIN CKS CKSB VSAM{side} sampler\n"
                 f"Xp{side} VDD 0 VSAM{side} VREF PULSE PULSE VCTRL NB PB UPX{side} DNX{side} sscp\n"
                 f"Cwv{side} VSAM{side} 0 {WIRE}\nCwu{side} UPX{side} 0 {WIRE}\n"
                 f"Cwd{side} DNX{side} 0 {WIRE}\n")
    body += ("X0 VDD 0 VSAMA VREF REFD NB VSOK lockdet\n"
             "Xld 0 VDD VSOK VSOKL INVx1_ASAP7_75t_L\n"
             + "".join(f"Cw{n} {n} 0 {WIRE}\n" for n in ("CKS", "CKSB", "PULSE", "REFD", "VSOK",
                                                        "VREF", "NB", "PB", "VIN")))
    body += _breakpoints([(e + a, e + b, step) for e in starts for a, b, step in HELD_FINE])
    vectors = ["v(cks)", "v(pulse)", "v(vsama)", "v(vsamb)", "v(vsok)", "v(x0.w)", "v(x0.wl)"]
    read_at = [e + probe["decides"] + READ_AFTER for e in starts]
    tstop = read_at[1] + 0.05e-9
    deck = (deck_head(c, f"autssp det bench, lockdet on the held value, corner {c.name}", [kit])
            + body + bias_nodeset(c, folder) + ".options method=trap chgtol=1e-14 rshunt=1e10\n"
            + _control([f"tran 0.1p {tstop:.4e} 0 @TMAX@",
                        f"wrdata held.dat {' '.join(vectors)}"]))
    _transient(folder, "held", deck)
    t, ys = wrdata(folder / "held.dat", len(vectors))
    w = dict(zip(vectors, ys))

    half = c.vdd / 2
    rises = readers.crossings(t, w["v(pulse)"], half, "rise")
    falls = readers.crossings(t, w["v(pulse)"], half, "fall")
    tracks = readers.crossings(t, w["v(cks)"], half, "rise")
    window = _window(t, w, c.vdd, starts)
    held = {"A": [], "B": []}
    seen, after, before = [], [], []
    for k, e in enumerate(starts):
        r = rises[(rises > e) & (rises < e + T_REF / 2)]
        if r.size != 1:
            raise SimError(f"held deck: {r.size} PULSE edges after {e:.4g} s")
        f = falls[falls > r[0]][:1]
        if f.size != 1:
            raise SimError(f"held deck: PULSE does not end after {e:.4g} s")
        sel = (t >= r[0]) & (t <= f[0])
        for side in held:
            held[side].append(_mean(t[sel], w[f"v(vsam{side.lower()})"][sel]))
        seen.append(float(np.interp(e + window[k, 1], t, w["v(vsama)"])))
        after.append(e + window[k, 0] - f[0])
    # the first cycle's track phase: the run stops before the second's
    tr = tracks[(tracks > starts[0]) & (tracks < starts[0] + T_REF)]
    if tr.size != 1:
        raise SimError("held deck: the track phase after the first edge is missing")
    before.append(tr[0] - (starts[0] + window[0, 1]))
    ok = np.interp(read_at, t, w["v(vsok)"]) > half
    if ok.tolist() != [False, True]:
        raise SimError(f"held deck: VSOK read {ok.astype(int).tolist()} for held values "
                       f"{held['A'][0]:.4f} and {held['A'][1]:.4f} V, expected 0 then 1")
    a, b = np.array(held["A"]), np.array(held["B"])
    gain = (seen[1] - seen[0]) / (a[1] - a[0])
    if not 0.5 < gain < 1.5:
        raise SimError(f"held deck: VSAM seen by lockdet moves {gain:.3f} of the held value")
    return {"threshold": float(a[0] + (probe["threshold"] - seen[0]) / gain),
            "kick": float(np.max(np.abs(a - b))), "after": float(min(after)),
            "before": float(min(before)), "levels": levels, "held": a.tolist()}


def _breakpoints(windows):
    """A dummy PWL source on its own node whose corners hold the steps to `step` within
    each (start, stop, step) window."""
    times = sorted({round(a + k * step, 15) for a, b, step in windows
                    for k in range(int(round((b - a) / step)) + 1)} - {0.0})
    pts = ["0 0"] + [f"{x:.6e} {1e-3 * (k % 2):g}" for k, x in enumerate(times, 1)]
    lines = [" ".join(pts[k:k + 8]) for k in range(0, len(pts), 8)]
    return "Vbrk BRK 0 PWL(" + "\n+ ".join(lines) + ")\nRbrk BRK 0 1g\n"


def _mean(t, y):
    if t.size < 2:
        raise SimError("held deck: too few points while PULSE is high")
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2) / (t[-1] - t[0]))


# ---- the whole set ------------------------------------------------------------------------

def thresholds(c, folder):
    """The drawn cells' thresholds at this corner (no mismatch), for the model:
    (vlo, vhi, vsok_low) in volts, vsok_low on the held VSAM."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, c.pdk_root)
    kit = kit_cells(KIT, c.pdk_root, folder / "kitcells_det.sp")
    win = vwin_run(c, folder, kit)
    probe = probe_run(c, folder, kit)
    return win["vlo"], win["vhi"], held_run(c, folder, kit, probe)["threshold"]


def sigma_mv(values):
    return float(np.std(np.asarray(values) * 1e3, ddof=1))


def main(c):
    folder = c.dir
    kit = kit_cells(KIT, c.pdk_root, folder / "kitcells_det.sp")
    seeds = list(range(1, c.mmseeds + 1))
    seed_cells(c.netlist_text, ("vwin", "lockdet"), seeds, c.sigvt,
               folder / "det_seed_cells.sp")

    win = vwin_run(c, folder, kit)
    emit("vlo_v", win["vlo"])
    emit("vhi_v", win["vhi"])
    offsets = dict(zip(("vlo", "vhi"), vwin_offsets(c, folder, kit, seeds)))
    for name, values in offsets.items():
        for x in values:
            emit(f"{name}_offset_mv", 1e3 * x)
        emit(f"{name}_sigma_mv", sigma_mv(values))
    emit("vctrl_leak_pa", 1e12 * win["leak"])
    emit("vctrl_leak_off_pa", 1e12 * win["leak_off"])
    settle = vwin_settle_run(c, folder, kit, win["vlo"], win["vhi"], SETTLE_OVERDRIVE)
    emit("vwin_misreads", settle["misreads"])
    if settle["settle"] is not None:
        emit("vwin_settle_ns", 1e9 * settle["settle"])
    emit("vwin_tap_error_mv", 1e3 * settle["tap"])

    probe = probe_run(c, folder, kit, seeds)
    held = held_run(c, folder, kit, probe)
    emit("vsok_low_v", held["threshold"])
    emit("vsok_window_v", c.vdd / 2 - held["threshold"])
    offsets = probe["offsets"]
    for x in offsets:
        emit("vsok_offset_mv", 1e3 * x)
    emit("vsok_sigma_mv", sigma_mv(offsets))
    emit("vsam_load_ff", 1e15 * probe["load"])
    emit("vsam_kick_mv", 1e3 * held["kick"])
    emit("strobe_after_pulse_ps", 1e12 * held["after"])
    emit("strobe_before_track_ps", 1e12 * held["before"])


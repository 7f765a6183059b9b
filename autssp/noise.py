"""Jitter by source: the ring's ISF from charge kicks, device noise from .noise, and the
sampled loop that shapes both."""
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from autssp import blocks, linear
from autssp import measure as readers
from autssp.loop import Params
from autssp.bench_osc import LOAD_CELLS
from autssp.sim import (Corner, SimError, deck_head, emit, kit_cells, run,
                        write_spiceinit)

CAVEAT = ("an estimate from simulated sensitivities and device noise (.noise, with "
          "BSIM-CMG's default noise parameters: the kit's cards have no noise section)")

BOLTZMANN = 1.380649e-23
F_OUT = 7.75e9
N_RATIO = 31
BAND = (1e6, 125e6)                 # integration band of the jitter figure
BAND_POINTS = 600

# Ring kicks. Each slot is SLOT_CYCLES periods and one step of phase long, so that the
# kicks walk through the cycle by 1/PHASES per slot without knowing where the ring starts.
PHASES = 24
RAIL_KICKS = 8                      # each on VP and on VN, over a third of the cycle
SLOT_CYCLES = 2
LEAD_CYCLES = 7
STEPS_PER_CYCLE = 200
KICK_WIDTH = 2e-12                  # triangle, base width
KICK_CHARGE = {"n1": 0.2e-15, "vp": 0.1e-15, "vn": 0.1e-15}
SETTLE_CYCLES = 1.0                 # crossings this soon after a kick are left out
BIAS_POINTS = 32                    # bias points over one cycle for the ring's devices
EDGE_POINTS = 8                     # bias points over a buffer's edge

# .noise decks: the default solver, since KLU breaks .noise
NOISE_DECADE = 5
NOISE_SPAN = (1e3, 1e11)
SAMPLER_SPAN = (1e3, 1e14)          # past the track pole (Ron Ch near 0.4 ps)
ALIASES = 64                        # reference harmonics summed either side
PUMP_ALIASES = 400

RING_NODES = ("n1", "n2", "n3", "vp", "vn")
# buffers: chains of nodes from the ring to the sampled edge and to the output edge
SMP_CHAIN = ("xvco.smpi", "smp")
OUT_CHAIN = ("obi", "xob.n1", "xob.n2", "xob.n3", "clk")
SMP_EDGE, OUT_EDGE = "fall", "rise"


# ---- loop ---------------------------------------------------------------------------------

class SampledLoop(linear.SampledLoop):
    """The sampled loop of autssp/linear.py with the transfers that shape each noise
    source."""

    def continuous(self, f):
        """G_c(f) = K_pd Z(s) 2 pi K_vco / s P(f): one sample's correction, before sampling."""
        f = np.asarray(f, dtype=float)
        s = 2j * math.pi * f
        pulse = np.sinc(f * self.tau_p) * np.exp(-1j * math.pi * f * self.tau_p)
        return (self.k_pd * linear.impedance(s, self.r1, self.c1, self.c2)
                * 2 * math.pi * self.k_vco / s * pulse)

    def sampled_gain(self, f):
        """Q(f) = G_c / (1 + L): output phase for a phase at the sampler's input."""
        return self.continuous(f) / (1 + self.open_loop(f))

    def disturbance(self, f, psd, aliases=ALIASES):
        """Output PSD of a stationary phase disturbance added after the loop's correction
        (the ring's own noise, or VCTRL noise through K_vco), single-sided in and out.
        The sampler folds the disturbance at every reference harmonic into its samples."""
        f = np.asarray(f, dtype=float)
        q = self.sampled_gain(f)
        out = psd(f) * np.abs(1 - q) ** 2
        folded = np.zeros(f.size)
        for k in range(-aliases, aliases + 1):
            if k:
                folded += psd(np.abs(f - k * self.f_ref))
        return out + folded * np.abs(q) ** 2

    def sampled(self, f, variance=0.0, psd=None, aliases=ALIASES):
        """Output PSD (single-sided) of a phase error added at the sampler's input: a white
        sequence of `variance` (rad^2) a sample, and a slow process of single-sided PSD
        `psd` read at each edge."""
        f = np.asarray(f, dtype=float)
        q2 = np.abs(self.sampled_gain(f)) ** 2
        out = 2 * variance / self.f_ref * q2
        if psd is not None:
            folded = sum(psd(np.abs(f - k * self.f_ref)) for k in range(-aliases, aliases + 1))
            out = out + folded * q2
        return out

    def pump(self, f, psd, aliases=PUMP_ALIASES):
        """Output PSD of the pump's current noise (single-sided psd in A^2/Hz) while it
        conducts: the charge of each pulse is the current's integral over tau_p, which
        reads as a phase error of q / (K_pd T_ref) at the sampler."""
        f = np.asarray(f, dtype=float)
        t = 1 / self.f_ref
        folded = np.zeros(f.size)
        for k in range(-aliases, aliases + 1):
            x = f - k * self.f_ref
            folded += psd(np.abs(x)) * (self.tau_p * np.sinc(x * self.tau_p)) ** 2
        # the white floor beyond the last alias, from sum 1/(2 pi^2 x^2) over both tails
        far = (aliases + 0.5) * self.f_ref
        folded += psd(np.array([far]))[0] / (math.pi ** 2 * far * self.f_ref)
        return folded * np.abs(self.sampled_gain(f)) ** 2 / (self.k_pd * t) ** 2

    def filter_resistor(self, f, temperature):
        """Phase PSD that R1's thermal noise puts on the oscillator, before the loop: the
        series source reaches VCTRL through C1 / (C1 + C2 + s R1 C1 C2)."""
        f = np.asarray(f, dtype=float)
        s = 2j * math.pi * f
        through = self.c1 / (self.c1 + self.c2 + s * self.r1 * self.c1 * self.c2)
        return (4 * BOLTZMANN * temperature * self.r1 * np.abs(through) ** 2
                * (self.k_vco / f) ** 2)


def rms_jitter(f, psd, f_out, band=BAND):
    """rms jitter (s) of a single-sided phase PSD over `band`, trapezoids in log f."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or f[inside][0] > band[0] * 1.001 or f[inside][-1] < band[1] * 0.999:
        raise ValueError("the frequency grid does not cover the band")
    x, y = f[inside], psd[inside]
    if not np.all(np.isfinite(y)) or np.any(y < 0):
        raise ValueError("phase noise not finite and positive over the band")
    area = float(np.sum(np.diff(np.log(x)) * (x[1:] * y[1:] + x[:-1] * y[:-1]) / 2))
    return math.sqrt(area) / (2 * math.pi * f_out)


def band_grid(points=BAND_POINTS):
    return np.geomspace(BAND[0], BAND[1], points)


# ---- ring: kicks and the ISF --------------------------------------------------------------

def kick_times(period, first):
    """Kick centres and the node each one hits: PHASES on n1, then RAIL_KICKS on VP and
    on VN. Each slot adds 1/PHASES of a cycle."""
    slot = (SLOT_CYCLES + 1 / PHASES) * period
    nodes = ["n1"] * PHASES + ["vp"] * RAIL_KICKS + ["vn"] * RAIL_KICKS
    return [(first + k * slot, node) for k, node in enumerate(nodes)]


def kick_charges(kicks, scale=1.0):
    """Charge of each kick, alternating in sign so that the ring's phase stays near its
    start and the even-order error of a kick cancels over the set."""
    return [scale * KICK_CHARGE[node] * (1 if k % 2 == 0 else -1)
            for k, (_, node) in enumerate(kicks)]


def kick_sources(kicks, charges):
    """PWL current sources into the exposed ring nodes (a triangle of KICK_WIDTH each)."""
    half = KICK_WIDTH / 2
    lines = []
    for node in sorted({n for _, n in kicks}):
        pts = [(0.0, 0.0)]
        for (t, n), q in zip(kicks, charges):
            if n == node:
                pts += [(t - half, 0.0), (t, q / half), (t + half, 0.0)]
        lines.append(f"Ik_{node} 0 R{node.upper()} {blocks._pwl(pts)}")
    return "\n".join(lines) + "\n"


@dataclass
class Isf:
    """The ISF of each ring node in rad/C, sampled at phases (cycles after n1's falling
    crossing), and the period."""
    period: float
    phase: dict                     # node -> phases
    value: dict                     # node -> rad/C
    folds: dict                     # node -> period of the function in cycles
    residual: float                 # rms of the crossing fit (s)

    def at(self, node, x):
        """The node's ISF at phases x, linear between the measured points, periodic."""
        fold = self.folds[node]
        p = np.mod(np.asarray(self.phase[node]), fold)
        v = np.asarray(self.value[node])
        order = np.argsort(p)
        p, v = p[order], v[order]
        p = np.concatenate([p[-1:] - fold, p, p[:1] + fold])
        v = np.concatenate([v[-1:], v, v[:1]])
        return np.interp(np.mod(np.asarray(x, dtype=float), fold), p, v)


def fit_steps(trains, kicks, period_guess, settle):
    """Least-squares fit of crossing trains to t = a_m + n T + the sum of the steps of the
    kicks before the crossing, leaving out crossings within `settle` after a kick.
    trains: list of crossing arrays; kicks: kick times. Returns (T, offsets a_m, steps,
    rms residual)."""
    kicks = np.asarray(kicks, dtype=float)
    rows, rhs = [], []
    n_train = len(trains)
    for m, times in enumerate(trains):
        times = np.asarray(times, dtype=float)
        index = np.round((times - times[0]) / period_guess)
        for n, t in zip(index, times):
            since = t - kicks
            if np.any((since > -KICK_WIDTH) & (since < settle)):
                continue
            row = np.zeros(n_train + 1 + kicks.size)
            row[m] = 1.0
            row[n_train] = n
            row[n_train + 1:] = since >= settle
            rows.append(row)
            rhs.append(t - times[0])
    a = np.array(rows)
    if a.shape[0] < a.shape[1] + 4:
        raise ValueError("too few crossings to fit the kicks")
    # every kick needs clean crossings after it and before the next
    for k in range(kicks.size):
        col = a[:, n_train + 1 + k]
        nxt = a[:, n_train + 2 + k] if k + 1 < kicks.size else np.zeros(a.shape[0])
        if not np.any((col == 1) & (nxt == 0)):
            raise ValueError(f"kick {k} has no clean crossing before the next")
    x, *_ = np.linalg.lstsq(a, np.array(rhs), rcond=None)
    residual = float(np.sqrt(np.mean((a @ x - np.array(rhs)) ** 2)))
    offsets = [float(x[m] + np.asarray(trains[m])[0]) for m in range(n_train)]
    return float(x[n_train]), offsets, x[n_train + 1:], residual


def isf_from_run(t, waves, kicks, charges, vdd, period_guess):
    """The ISF of n1, VP and VN from the kicked run, and of n2 and n3 as n1's shifted by
    their own crossings. waves: node -> voltage. Returns Isf."""
    half = vdd / 2
    # The crossings are counted from the elapsed time, so the period must be known to
    # well under 1/100 of a cycle over the run. A guess 0.8% off can slip one cycle, which
    # reads as a 2 pi step of one kick (doc/notes/noise-isf-cycle-slip.md).
    x = readers.crossings(t, waves["n1"], half, "fall")
    x = x[(x > kicks[0][0] - 4.5 * period_guess) & (x < kicks[0][0] - KICK_WIDTH)]
    if x.size < 3:
        raise ValueError("fewer than three crossings of n1 before the first kick")
    period_guess = float(np.median(np.diff(x)))
    trains, names = [], []
    for node in ("n1", "n2", "n3"):
        for edge in ("fall", "rise"):
            x = readers.crossings(t, waves[node], half, edge)
            x = x[x > kicks[0][0] - 2.5 * period_guess]
            trains.append(x)
            names.append((node, edge))
    kick_t = [k for k, _ in kicks]
    period, offsets, steps, residual = fit_steps(trains, kick_t, period_guess,
                                                 SETTLE_CYCLES * period_guess)
    # phase of each kick after the undisturbed falling crossing of n1 just before it
    base = offsets[names.index(("n1", "fall"))]
    cumulative = np.concatenate([[0.0], np.cumsum(steps)])
    phases = {}
    values = {}
    for k, ((tk, node), q) in enumerate(zip(kicks, charges)):
        x = ((tk - base - cumulative[k]) / period) % 1.0
        # a later crossing is a phase lag
        values.setdefault(node, []).append(-2 * math.pi * steps[k] / period / q)
        phases.setdefault(node, []).append(x)
    shift = {}
    for node in ("n2", "n3"):
        d = offsets[names.index((node, "fall"))] - base
        shift[node] = (d / period) % 1.0
    out = Isf(period=period, phase={}, value={}, folds={}, residual=residual)
    out.phase["n1"], out.value["n1"], out.folds["n1"] = phases["n1"], values["n1"], 1.0
    for node in ("vp", "vn"):
        out.phase[node], out.value[node], out.folds[node] = phases[node], values[node], 1 / 3
    for node in ("n2", "n3"):
        out.phase[node] = list((np.asarray(phases["n1"]) + shift[node]) % 1.0)
        out.value[node] = values["n1"]
        out.folds[node] = 1.0
    return out


def exposed_subckt(text, name, new_name, nodes):
    """The subckt `name` from a netlist's text, renamed, with inner `nodes` added as ports."""
    m = re.search(rf"^\.subckt\s+{name}\s(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE
                  | re.DOTALL)
    if not m:
        raise SimError(f"subckt {name} is not in the netlist")
    body = m.group(0)
    first, rest = body.split("\n", 1)
    while rest.startswith("+"):
        more, rest = rest.split("\n", 1)
        first += " " + more[1:]
    ports = first.split()[2:]
    lowered = {p.lower() for p in ports}
    added = [n for n in nodes if n.lower() not in lowered]
    return f".subckt {new_name} {' '.join(ports + added)}\n{rest}"


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: str


def devices(text, name):
    """The transistors of subckt `name` in a netlist's text."""
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE
                  | re.DOTALL)
    if not m:
        raise SimError(f"subckt {name} is not in the netlist")
    lines = []
    for line in m.group(0).splitlines()[1:]:
        line = line.split(";")[0].split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    out = []
    for line in lines:
        tok = line.split()
        if tok[0][0].lower() in "nm" and len(tok) >= 6 and "mos" in tok[5].lower():
            params = " ".join(t for t in tok[6:] if not t.lower().startswith(("w=", "ad=",
                                                                              "as=", "pd=",
                                                                              "ps=")))
            out.append(Device(tok[0].lower(), *[x.lower() for x in tok[1:5]], tok[5],
                              params))
    if not out:
        raise SimError(f"subckt {name} has no transistors")
    return out


# ---- device noise at bias points ----------------------------------------------------------

@dataclass
class Replica:
    label: str                      # group/device/point
    device: Device
    vd: float
    vg: float
    vs: float
    vb: float


def replica_deck(c, title, replicas, span=NOISE_SPAN):
    """A .noise deck with every replica held at its bias by its own sources; the output is
    the sum of their drain currents (1 V/A), so each replica's own contribution is its
    drain-current noise. Also prints each replica's drain current."""
    lines = [deck_head(c, title), ".options sparse rshunt=1e10 abstol=1e-10"]
    for k, r in enumerate(replicas):
        d = r.device
        lines += [f"Vd{k} d{k} 0 {r.vd:.6g}", f"Vg{k} g{k} 0 {r.vg:.6g}",
                  f"Vs{k} s{k} 0 {r.vs:.6g}", f"Vb{k} b{k} 0 {r.vb:.6g}",
                  f"Nr{k} d{k} g{k} s{k} b{k} {d.model} {d.params}",
                  f"Hs{k} o{k + 1} o{k} Vd{k} 1"]
    if not span[1] > span[0]:
        raise ValueError("empty noise span")
    deck = "\n".join(lines).replace(" o0 ", " 0 ") + "\nVin in 0 0 ac 1\nRin in 0 1\n"
    deck += (".control\nset filetype=ascii\nop\n"
             + "".join(f"print i(vd{k})\n" for k in range(len(replicas)))
             + f"noise v(o{len(replicas)}) Vin dec {NOISE_DECADE} {span[0]:.3g} "
               f"{span[1]:.3g} 1\n"
             + "setplot noise1\nwrite replicas.raw\n"
             + "echo autssp_run_complete\n.endc\n.end\n")
    return deck


def read_raw(path):
    """Vectors of an ngspice ASCII raw file: {name: array} (real parts)."""
    text = Path(path).read_text(errors="replace")
    if "Values:" not in text or "Variables:" not in text:
        raise SimError(f"{path}: not an ngspice ASCII raw file")
    head, values = text.split("Values:", 1)
    m = re.search(r"No\. Variables:\s*(\d+)", head)
    p = re.search(r"No\. Points:\s*(\d+)", head)
    if not (m and p):
        raise SimError(f"{path}: no variable or point count")
    nvar, npts = int(m.group(1)), int(p.group(1))
    names = []
    listing = re.split(r"^Variables:", head, maxsplit=1, flags=re.MULTILINE)
    if len(listing) != 2:
        raise SimError(f"{path}: no list of variables")
    for line in listing[1].strip().splitlines()[:nvar]:
        fields = line.split()
        if len(fields) < 2:
            raise SimError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    if len(names) != nvar:
        raise SimError(f"{path}: {len(names)} variables listed for {nvar}")
    numbers = values.split()
    # each point: its index, then nvar values (complex as re,im)
    data = []
    pos = 0
    if len(numbers) != npts * (nvar + 1):
        raise SimError(f"{path}: {len(numbers)} numbers for {npts} points of {nvar} vectors")
    for _ in range(npts):
        pos += 1
        row = []
        for _ in range(nvar):
            token = numbers[pos]
            pos += 1
            try:
                row.append(float(token.split(",")[0]))
            except ValueError as e:
                raise SimError(f"{path}: {e}") from e
        data.append(row)
    a = np.array(data)
    if a.shape != (npts, nvar):
        raise SimError(f"{path}: {a.shape} values for {npts} points of {nvar} vectors")
    return {n: a[:, k] for k, n in enumerate(names)}


def replica_noise(c, folder, name, replicas, span=NOISE_SPAN):
    """(frequencies, {replica index: single-sided drain-current PSD}, {index: drain
    current into the device}) of every replica."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, c.pdk_root)
    text = run(folder, name, replica_deck(c, f"autssp noise, {name}, corner {c.name}",
                                          replicas, span))
    vectors = read_raw(folder / "replicas.raw")
    if "frequency" not in vectors:
        raise SimError(f"{folder}/replicas.raw: no frequency vector")
    f = vectors["frequency"]
    psd = {}
    for key, v in vectors.items():
        m = re.fullmatch(r"onoise_nr(\d+)", key)
        if m:
            psd[int(m.group(1))] = v ** 2
    if not psd:
        # per-generator vectors only: add them up
        for key, v in vectors.items():
            m = re.match(r"onoise_nr(\d+)[._]", key)
            if m:
                k = int(m.group(1))
                psd[k] = psd.get(k, 0.0) + v ** 2
    missing = [k for k in range(len(replicas)) if k not in psd]
    if missing:
        raise SimError(f"{folder}/replicas.raw: no noise vector for replicas {missing[:5]}")
    current = {}
    for line in text.splitlines():
        m = re.match(r"\s*i\(vd(\d+)\)\s*=\s*([-+0-9.eE]+)", line, re.IGNORECASE)
        if m:
            current[int(m.group(1))] = -float(m.group(2))
    if len(current) != len(replicas):
        raise SimError(f"{folder}/{name}.log: {len(current)} drain currents for "
                       f"{len(replicas)} replicas")
    return f, psd, current


def split_psd(f, psd, f_white):
    """(white level, flicker part as a function of f) of a drain-current PSD: the white
    level is the PSD at f_white, and the rest below it is flicker."""
    logf = np.log(f)
    white = float(np.exp(np.interp(math.log(f_white), logf, np.log(psd))))
    excess = psd - white
    excess = np.where(excess > 1e-6 * white, excess, 0.0)

    def flicker(x):
        x = np.asarray(x, dtype=float)
        y = np.interp(np.log(np.clip(x, f[0], f[-1])), logf, np.log(np.maximum(excess, 1e-60)))
        # below the sweep: the last slope continues
        low = x < f[0]
        out = np.exp(y)
        if np.any(low):
            out[low] = excess[0] * (f[0] / x[low]) ** _slope(f, excess)
        return np.where(out < 1e-59, 0.0, out)

    return white, flicker


def _slope(f, y):
    """-d ln y / d ln f over the sweep's first decade (1 for a flat start)."""
    k = max(1, int(np.searchsorted(f, f[0] * 10)))
    if y[0] <= 0 or y[k] <= 0:
        return 1.0
    return float(-np.log(y[k] / y[0]) / np.log(f[k] / f[0]))


# ---- the estimate -------------------------------------------------------------------------

@dataclass
class Source:
    name: str
    how: str
    psd: np.ndarray                 # output phase PSD, single-sided, on the estimate's grid
    open_psd: np.ndarray = None     # the source before the loop, where that is a phase
    jitter: float = None


@dataclass
class Estimate:
    f: np.ndarray
    sources: list
    loop: SampledLoop
    stable: bool
    poles: np.ndarray
    jitter: float = None
    ring_free: np.ndarray = None    # free-running ring, single-sided, on f
    isf: Isf = None
    held_rms: float = None          # V
    pump_parts: dict = None         # part -> share of the pump's white current noise

    def to_json(self, path, run_name):
        data = {"run": run_name, "caveat": CAVEAT, "f": self.f.tolist(),
                "stable": self.stable, "poles": [abs(p) for p in self.poles],
                "jitter_ps": None if self.jitter is None else self.jitter * 1e12,
                "ring_free": None if self.ring_free is None else self.ring_free.tolist(),
                "isf": None if self.isf is None else
                {k: [list(map(float, self.isf.phase[k])), list(map(float, self.isf.value[k]))]
                 for k in ("n1", "vp", "vn")},
                "sources": [{"name": s.name, "how": s.how, "psd": s.psd.tolist(),
                             "open_psd": None if s.open_psd is None else s.open_psd.tolist(),
                             "jitter_ps": None if s.jitter is None else s.jitter * 1e12}
                            for s in self.sources]}
        Path(path).write_text(json.dumps(data) + "\n")


def ring_run(c, folder, band, vctrl, f_osc, steps=STEPS_PER_CYCLE, kick_scale=1.0):
    """The loaded ring at `band` and `vctrl` with the kicks. Returns (t, waves, kicks,
    charges, period guess)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, c.pdk_root)
    kit = kit_cells(LOAD_CELLS, c.pdk_root, folder / "kitcells_ring.sp")
    period = 1 / f_osc
    kicks = kick_times(period, LEAD_CYCLES * period)
    charges = kick_charges(kicks, kick_scale)
    ring = exposed_subckt(c.netlist_text, "vco", "vco_kicked", ["n1", "n2", "n3", "VP", "VN"])
    (folder / "vco_kicked.sp").write_text(ring)
    body = (blocks._bits("B", band, 6) + "\nVdd VDD 0 {vdd}\n"
            + f"Vctrl VCTRL 0 {vctrl:.6f}\n"
            + "Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI RN1 RN2 RN3 RVP RVN vco_kicked\n"
            + "Xsam VDD 0 SMP VDD 0 VSAM sampler\n"
            + "Xdiv VDD 0 DVI 0 VDD FOUT MODOUT div23\n"
            + "Cw_fout FOUT 0 {1f*wireload*cscale}\n"
            + "Cw_modout MODOUT 0 {1f*wireload*cscale}\n" + blocks.RING_LOADS
            + kick_sources(kicks, charges)
            + ".ic v(rn1)=0 " + " ".join(blocks.bank_levels(band, c.vdd)) + "\n")
    tstop = kicks[-1][0] + SLOT_CYCLES * period
    names = ["rn1", "rn2", "rn3", "rvp", "rvn", "xvco.smpi", "smp", "obi", "xob.n1",
             "xob.n2", "xob.n3", "xob.pl", "xob.nl", "clk"]
    t, w = blocks._simulate(c, folder, "ring", f"autssp noise, kicked ring, band {band}",
                            [kit, folder / "vco_kicked.sp"], body, tstop,
                            period / steps, [f"v({n})" for n in names],
                            (("trap", blocks.CHGTOL, None),), uic=True)
    waves = {n[1:] if n.startswith("r") and n[1:] in RING_NODES else n: w[f"v({n})"]
             for n in names}
    return t, waves, kicks, charges, period


def clean_cycle(t, waves, vdd, period, first_kick):
    """Start of the last whole cycle before the kicks: a falling crossing of n1."""
    x = readers.crossings(t, waves["n1"], vdd / 2, "fall")
    x = x[x + 2.05 * period < first_kick - KICK_WIDTH]
    if x.size < 3:
        raise SimError("kicked ring: fewer than three cycles before the first kick")
    return float(x[-1])


def _voltage(node, t_at, t, waves, c, fixed):
    key = node.lower()
    if key in fixed:
        return np.full(np.size(t_at), fixed[key])
    for name in (key, f"xvco.{key}"):
        if name in waves:
            return np.interp(t_at, t, waves[name])
    raise SimError(f"no waveform or level for node {node}")


def ring_replicas(c, t, waves, ring_devices, band, vctrl, t0, period):
    """Replicas of every ring device whose drain and source are ring nodes or rails, at
    BIAS_POINTS points of the clean cycle. Returns (replicas, {device: (drain, source)})."""
    # the bank's bits and their local inverses are static levels
    fixed = {"vdd": c.vdd, "vss": 0.0, "vctrl": vctrl}
    for k in range(6):
        fixed[f"b{k}"] = c.vdd * ((band >> k) & 1)
        fixed[f"bb{k}"] = c.vdd - fixed[f"b{k}"]
    rails = {"vdd", "vss"}
    times = t0 + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    out, roles = [], {}
    for d in ring_devices:
        ends = {d.drain, d.source}
        if not ends <= set(RING_NODES) | rails or ends <= rails:
            continue
        roles[d.name] = (d.drain, d.source)
        v = {n: _voltage(n, times, t, waves, c, fixed)
             for n in (d.drain, d.gate, d.source, d.bulk)}
        for j in range(BIAS_POINTS):
            out.append(Replica(f"ring/{d.name}/{j}", d, v[d.drain][j], v[d.gate][j],
                               v[d.source][j], v[d.bulk][j]))
    return out, roles


def chain_edges(t, waves, vdd, chain, edge, after, period):
    """For each node of `chain`, (crossing time, ramp start): the chain's last node's first
    `edge` crossing after `after`, and each earlier node's last crossing before the next
    node's. The ramp starts where the node leaves its rail (5% of vdd)."""
    half = vdd / 2
    last = readers.crossings(t, waves[chain[-1]], half, edge)
    last = last[last > after]
    if last.size == 0:
        raise SimError(f"no {edge} of {chain[-1]} after {after:.4g} s")
    marks = [float(last[0])]
    for node in reversed(chain[:-1]):
        x = readers.crossings(t, waves[node], half, "both")
        x = x[x < marks[0]]
        if x.size == 0:
            raise SimError(f"no crossing of {node} before {marks[0]:.4g} s")
        marks.insert(0, float(x[-1]))
    out = []
    for node, tx in zip(chain, marks):
        v = waves[node]
        k = int(np.searchsorted(t, tx))
        rising = v[min(k, v.size - 1)] > v[max(k - 2, 0)]
        rail = 0.0 if rising else vdd
        j = k - 1
        while j > 0 and abs(v[j] - rail) > 0.05 * vdd and t[j] > tx - period / 2:
            j -= 1
        out.append((node, tx, float(t[j])))
    return out


def buffer_members(devs, net):
    """Devices that drive `net` (drain on it) and devices in series behind them (drain on
    a node that is a source of a driver and a gate of nothing)."""
    drivers = [d for d in devs if d.drain == net]
    gates = {d.gate for d in devs}
    behind = {d.source for d in drivers} - gates - {"vdd", "vss"}
    series = [d for d in devs if d.drain in behind]
    if not drivers:
        raise SimError(f"no device drives {net}")
    return drivers, series


BUFFER_CELLS = {"xvco": "vco", "xob": "outbuf"}
# chain node -> (cell instance, net in the cell)
CHAIN_NETS = {"xvco.smpi": ("xvco", "smpi"), "smp": ("xvco", "smp"), "obi": ("xvco", "obi"),
              "xob.n1": ("xob", "n1"), "xob.n2": ("xob", "n2"), "xob.n3": ("xob", "n3"),
              "clk": ("xob", "out")}
# cell net -> top-level waveform
NET_WAVES = {("xvco", "n1"): "n1", ("xvco", "n2"): "n2", ("xvco", "n3"): "n3",
             ("xvco", "smpi"): "xvco.smpi", ("xvco", "smp"): "smp", ("xvco", "obi"): "obi",
             ("xob", "in"): "obi", ("xob", "n1"): "xob.n1", ("xob", "n2"): "xob.n2",
             ("xob", "n3"): "xob.n3", ("xob", "out"): "clk", ("xob", "pl"): "xob.pl",
             ("xob", "nl"): "xob.nl"}


def buffer_replicas(c, t, waves, cells, chains, t0, period):
    """Replicas of each buffer node's drivers and series devices at EDGE_POINTS points of
    its ramp. chains: {path name: (chain, edge)}. Returns (replicas, edges) with edges
    {(path, node): (t_cross, t_start, drivers)}."""
    fixed = {"vdd": c.vdd, "vss": 0.0, "vtp": c.vdd / 2, "vtn": c.vdd / 2}
    out, edges = [], {}
    for path, (chain, edge) in chains.items():
        for node, tx, ts in chain_edges(t, waves, c.vdd, chain, edge, t0, period):
            inst, net = CHAIN_NETS[node]
            drivers, series = buffer_members(cells[BUFFER_CELLS[inst]], net)
            edges[(path, node)] = (tx, ts, [d.name for d in drivers])
            times = np.linspace(ts, tx, EDGE_POINTS)
            for d in drivers + series:
                v = {}
                for n in (d.drain, d.gate, d.source, d.bulk):
                    if n in fixed:
                        v[n] = np.full(times.size, fixed[n])
                    elif (inst, n) in NET_WAVES:
                        v[n] = np.interp(times, t, waves[NET_WAVES[(inst, n)]])
                    else:
                        raise SimError(f"no waveform for {inst}.{n}")
                for j in range(times.size):
                    out.append(Replica(f"{path}/{node}/{d.name}/{j}", d, v[d.drain][j],
                                       v[d.gate][j], v[d.source][j], v[d.bulk][j]))
    return out, edges


def _integral(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def loglog(f, y):
    """A function of frequency, linear in log-log between the points of (f, y) and held at
    the end values outside them; zeros stay zero."""
    logf = np.log(f)
    logy = np.log(np.maximum(y, 1e-300))

    def at(x):
        x = np.asarray(x, dtype=float)
        out = np.exp(np.interp(np.log(np.clip(x, f[0], f[-1])), logf, logy))
        return np.where(out < 1e-290, 0.0, out)

    return at


def ring_spectrum(isf, replicas, roles, f_noise, psd, f_osc, grid):
    """Free-running phase PSD of the ring (single-sided) on `grid`, white and flicker parts:
    S = [sum_d mean(k^2 S_w) + sum_d (mean(k sqrt(S_fl)))^2] / (2 pi f)^2, k the ISF of the
    device's drain less that of its source at each bias point."""
    by_device = {}
    for index, r in enumerate(replicas):
        _, name, j = r.label.split("/")
        by_device.setdefault(name, []).append((int(j), index))
    white = 0.0
    coherent = {}
    for name, points in by_device.items():
        drain, source = roles[name]
        x = np.array([j for j, _ in points]) / BIAS_POINTS
        k = np.zeros(x.size)
        if drain in isf.value:
            k += isf.at(drain, x)
        if source in isf.value:
            k -= isf.at(source, x)
        amplitude = np.zeros(grid.size)
        for kj, (_, index) in zip(k, points):
            w, flicker = split_psd(f_noise, psd[index], f_osc)
            white += kj ** 2 * w / len(points)
            amplitude += kj * np.sqrt(flicker(grid)) / len(points)
        coherent[name] = amplitude ** 2
    flicker_total = sum(coherent.values())
    scale = 1 / (2 * math.pi * grid) ** 2
    return white * scale, flicker_total * scale, {n: v * scale for n, v in coherent.items()}


def buffer_jitter(replicas, f_noise, psd, current, edges, f_osc, grid):
    """Per path: (white jitter variance of one edge in s^2, flicker timing PSD on grid in
    s^2/Hz). Each node's edge moves by the noise charge over its ramp divided by the
    current that drives it at the crossing."""
    groups = {}
    for index, r in enumerate(replicas):
        path, node, name, j = r.label.split("/")
        groups.setdefault((path, node), {}).setdefault(name, []).append((int(j), index))
    out = {}
    for (path, node), members in groups.items():
        tx, ts, drivers = edges[(path, node)]
        times = np.linspace(ts, tx, EDGE_POINTS)
        last = {name: dict(points)[EDGE_POINTS - 1] for name, points in members.items()}
        drive = abs(sum(current[last[name]] for name in drivers))
        if not drive > 0:
            raise SimError(f"{path} {node}: no current drives the crossing")
        white, flicker = out.get(path, (0.0, np.zeros(grid.size)))
        for name, points in members.items():
            points = sorted(points)
            parts = [split_psd(f_noise, psd[index], f_osc) for _, index in points]
            white += _integral(times, np.array([w for w, _ in parts]) / 2) / drive ** 2
            root = np.array([np.sqrt(fl(grid)) for _, fl in parts])
            area = np.sum(np.diff(times)[:, None] * (root[1:] + root[:-1]) / 2, axis=0)
            flicker = flicker + (area / drive) ** 2
        out[path] = (white, flicker)
    return out


def spectrum_noise(c, folder, name, body, output, source, span):
    """(f, output PSD, {contributor: PSD}) of a .noise run of `body` at v(output)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, c.pdk_root)
    deck = (deck_head(c, f"autssp noise, {name}, corner {c.name}") + body
            + ".options sparse rshunt=1e10 abstol=1e-10\n.control\nset filetype=ascii\n"
            + f"noise v({output}) {source} dec {NOISE_DECADE} {span[0]:.3g} {span[1]:.3g} 1\n"
            + f"setplot noise1\nwrite {name}.raw\necho autssp_run_complete\n.endc\n.end\n")
    run(folder, name, deck)
    v = read_raw(folder / f"{name}.raw")
    if "frequency" not in v or "onoise_spectrum" not in v:
        raise SimError(f"{folder}/{name}.raw: no output noise spectrum")
    # a device's total, not its generators (named as the total with a suffix)
    names = [k for k in v if k.startswith("onoise_") and k != "onoise_spectrum"]
    totals = [k for k in names if not any(k.startswith(u + "_") for u in names if u != k)]
    parts = {k[len("onoise_"):]: v[k] ** 2 for k in totals}
    return v["frequency"], v["onoise_spectrum"] ** 2, parts


def sampler_noise(c, folder, vsam, vctrl):
    """Variance (V^2) of the held value: VSAM's noise in track, the switch on at the held
    level, loaded by the pump's steering gates, integrated over frequency."""
    body = ("Vdd VDD 0 {vdd}\n" + f"Vin SMP 0 {vsam:.6f} ac 1\n"
            + "Vcks CKS 0 {vdd}\nVcksb CKSB 0 0\n"
            + "Xsam VDD 0 SMP CKS CKSB VSAM sampler\n" + blocks.PUMP
            + "Vpulse PULSE 0 0\n" + f"Vct VCTRL 0 {vctrl:.6f}\n")
    f, out, _ = spectrum_noise(c, folder, "sampler", body, "vsam", "Vin", SAMPLER_SPAN)
    return _integral(f, out), f, out


def pump_noise(c, folder, vsam, vctrl):
    """(f, PSD of the current into VCTRL while the pulse is on, {part: PSD}) at the lock
    point, with bias and compensator; parts are the pump, compensator and bias."""
    body = ("Vdd VDD 0 {vdd}\nVpulse PULSE 0 {vdd}\n" + f"Vsam VSAM 0 {vsam:.6f} ac 1\n"
            + f"Vct VCTRL 0 {vctrl:.6f}\n" + blocks.PUMP + "Hout OUT 0 Vct 1\n")
    f, out, parts = spectrum_noise(c, folder, "pump", body, "out", "Vsam", NOISE_SPAN)
    groups = {}
    for key, psd in parts.items():
        for inst, label in (("xbias", "bias"), ("xcomp", "compensator"), ("xcp", "pump")):
            if inst in key:
                groups[label] = groups.get(label, 0.0) + psd
                break
    return f, out, groups


def estimate(c, folder, params, band, gains, steps=STEPS_PER_CYCLE, kick_scale=1.0):
    """The jitter estimate at N = 31 on `band` at the lock point of `gains`, the ring run
    at `steps` a cycle with its kicks scaled by `kick_scale`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    f_osc = F_OUT
    loop = SampledLoop(gains.k_pd, gains.k_vco, params.r1, params.c1, params.c2,
                       params.f_ref, params.tau_p)
    grid = np.unique(np.concatenate([np.geomspace(1e4, 1e9, 251), band_grid()]))
    dense = np.geomspace(1e2, 1e12, 401)

    # Ring: kicks, then device noise at the clean cycle's bias points
    t, waves, kicks, charges, period = ring_run(c, folder / "ring", band, gains.vctrl, f_osc,
                                                steps, kick_scale)
    isf = isf_from_run(t, waves, kicks, charges, c.vdd, period)
    t0 = clean_cycle(t, waves, c.vdd, isf.period, kicks[0][0])
    cells = {name: devices(c.netlist_text, name) for name in ("vco", "outbuf")}
    ring_reps, roles = ring_replicas(c, t, waves, cells["vco"], band, gains.vctrl, t0,
                                     isf.period)
    buffer_reps, edges = buffer_replicas(c, t, waves, cells,
                                         {"smp": (SMP_CHAIN, SMP_EDGE),
                                          "out": (OUT_CHAIN, OUT_EDGE)}, t0, isf.period)
    replicas = ring_reps + buffer_reps
    f_noise, psd, current = replica_noise(c, folder / "devices", "devices", replicas)
    ring_white, ring_flicker, _ = ring_spectrum(isf, ring_reps, roles, f_noise, psd,
                                                1 / isf.period, dense)
    offset = len(ring_reps)
    buffers = buffer_jitter(buffer_reps, f_noise, {k - offset: v for k, v in psd.items()
                                                    if k >= offset},
                            {k - offset: v for k, v in current.items() if k >= offset},
                            edges, 1 / isf.period, dense)

    # Sampler and pump at the lock point
    v_held, _, _ = sampler_noise(c, folder / "sampler", gains.vsam, gains.vctrl)
    f_pump, pump_psd, pump_parts = pump_noise(c, folder / "pump", gains.vsam, gains.vctrl)

    w0 = 2 * math.pi * f_osc
    temperature = c.temp + 273.15
    ring_w = loglog(dense, ring_white)
    ring_f = loglog(dense, ring_flicker)
    smp_white, smp_flicker = buffers["smp"]
    out_white, out_flicker = buffers["out"]
    smp_f = loglog(dense, w0 ** 2 * smp_flicker)
    out_f = loglog(dense, w0 ** 2 * out_flicker)
    pump = loglog(f_pump, pump_psd)
    resistor = loglog(dense, loop.filter_resistor(dense, temperature))
    poles = loop.poles()
    stable = loop.stable()
    sources = [
        Source("ring, thermal", f"ISF from {len(kicks)} kicks, .noise at {BIAS_POINTS} "
               "bias points", None, ring_w(grid)),
        Source("ring, flicker", "as above, the ISF's mean with each device's 1/f",
               None, ring_f(grid)),
        Source("SMP buffer", "noise charge over each stage's ramp, .noise at "
               f"{EDGE_POINTS} points an edge", None, None),
        Source("output buffer", "as the SMP buffer, OBI to CLK_OUT, outside the loop",
               None, w0 ** 2 * 2 * out_white / f_osc + out_f(grid)),
        Source("sampler kT/C", f"VSAM's track noise, {math.sqrt(v_held) * 1e3:.3f} mV rms "
               f"over K_sam {gains.k_sam:.3f} V/rad", None, None),
        Source("pump and bias", f"current into VCTRL during the pulse (tau_p "
               f"{params.tau_p * 1e12:.0f} ps)", None, None),
        Source("R1", f"4kT R1, R1 {params.r1:.0f} Ohm", None, resistor(grid)),
    ]
    high = f_pump >= 1e9
    shares = {k: float(np.mean(v[high]) / np.mean(pump_psd[high])) for k, v in pump_parts.items()}
    estimate = Estimate(f=grid, sources=sources, loop=loop, stable=stable, poles=poles,
                        ring_free=ring_w(grid) + ring_f(grid), isf=isf,
                        held_rms=math.sqrt(v_held), pump_parts=shares)
    if not stable:
        for s in sources:
            s.psd = np.full(grid.size, np.nan)
        return estimate

    sources[0].psd = loop.disturbance(grid, ring_w)
    sources[1].psd = loop.disturbance(grid, ring_f)
    sources[2].psd = loop.sampled(grid, w0 ** 2 * smp_white, smp_f)
    sources[3].psd = sources[3].open_psd
    sources[4].psd = loop.sampled(grid, v_held / gains.k_sam ** 2)
    sources[5].psd = loop.pump(grid, pump)
    sources[6].psd = loop.disturbance(grid, resistor)
    inside = (grid >= BAND[0] * (1 - 1e-9)) & (grid <= BAND[1] * (1 + 1e-9))
    for s in sources:
        s.jitter = rms_jitter(grid[inside], s.psd[inside], f_osc)
    total = sum(s.psd for s in sources)
    estimate.jitter = rms_jitter(grid[inside], total[inside], f_osc)
    return estimate


def jitter(c, folder, params, band, gains, log):
    """The estimate in folder/noise at N = 31, its spectra in folder/noise.json and its
    report through `log`. Returns the jitter (s), or None when the loop is unstable."""
    folder = Path(folder)
    est = estimate(c, folder / "noise", params, band, gains)
    est.to_json(folder / "noise.json", f"model bench, corner {c.name}, schematic")
    for line in report(est):
        log(line)
    return est.jitter


def report(est):
    """Lines for the bench's log: the loop, each source and the total."""
    lines = [f"jitter at N {N_RATIO}, {F_OUT / 1e9:.2f} GHz, {BAND[0] / 1e6:.0f} to "
             f"{BAND[1] / 1e6:.0f} MHz: {CAVEAT}"]
    isf = est.isf
    lines.append(f"ring ISF: {sum(len(v) for k, v in isf.value.items() if k in ('n1', 'vp', 'vn'))}"
                 f" kicks, period {isf.period * 1e12:.2f} ps, fit residual "
                 f"{isf.residual * 1e15:.1f} fs; largest |ISF| on n1 "
                 f"{max(abs(x) for x in isf.value['n1']) * 1e-15:.3f} rad/fC")
    f = est.f
    for at in (1e6, 10e6):
        k = int(np.argmin(np.abs(f - at)))
        lines.append(f"free-running ring at {f[k] / 1e6:.0f} MHz: "
                     f"{10 * math.log10(est.ring_free[k] / 2):.1f} dBc/Hz")
    lines.append(f"held value noise {est.held_rms * 1e3:.3f} mV rms; pump's white current "
                 "noise by part: " + ", ".join(f"{k} {100 * v:.0f}%"
                                               for k, v in sorted(est.pump_parts.items())))
    radii = ", ".join(f"{abs(p):.3f}" for p in sorted(est.poles, key=abs, reverse=True))
    if not est.stable:
        lines.append(f"the linearised sampled loop is unstable (closed-loop poles at |z| "
                     f"{radii}): its noise transfer does not exist, so there is no jitter "
                     "estimate")
        return lines
    band = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
    sensitivity = np.abs(1 / (1 + est.loop.open_loop(f[band])))
    gain = np.abs(est.loop.sampled_gain(f[band]))
    lines.append(f"loop: closed-loop poles at |z| {radii}; in the band |1/(1+L)| peaks at "
                 f"{20 * math.log10(sensitivity.max()):.1f} dB "
                 f"({f[band][np.argmax(sensitivity)] / 1e6:.1f} MHz) and the sampled "
                 f"transfer at {20 * math.log10(gain.max()):.1f} dB "
                 f"({f[band][np.argmax(gain)] / 1e6:.1f} MHz)")
    for s in est.sources:
        lines.append(f"  {s.name:16s} {s.jitter * 1e12:7.3f} ps rms  ({s.how})")
    lines.append(f"  {'total':16s} {est.jitter * 1e12:7.3f} ps rms, {CAVEAT}")
    return lines


def main(argv):
    """The estimate alone, from a model bench's params.json of the same corner, in the
    environment that signoff gives a command bench (for studies of the step and the kicks)."""
    ap = argparse.ArgumentParser(prog="python3 -m autssp.noise")
    ap.add_argument("--params", required=True)
    ap.add_argument("--band", type=int)
    ap.add_argument("--steps", type=int, default=STEPS_PER_CYCLE)
    ap.add_argument("--kick-scale", type=float, default=1.0)
    a = ap.parse_args(argv)
    try:
        c = Corner()
        write_spiceinit(c.dir, c.pdk_root)
        params = Params.from_json(a.params)
        band = linear.mid_range_band(params, F_OUT)[0] if a.band is None else a.band
        g = linear.gains(params, band, F_OUT)
        folder = c.dir / f"noise_b{band}_s{a.steps}_k{a.kick_scale:g}"
        est = estimate(c, folder, params, band, g, a.steps, a.kick_scale)
        est.to_json(folder / "noise.json", f"autssp.noise, corner {c.name}, band {band}, "
                    f"{a.steps} steps a cycle, kicks x{a.kick_scale:g}, schematic")
        for line in report(est):
            print(f"noise: {line}", flush=True)
        if est.jitter is not None:
            emit("jitter_ps", est.jitter * 1e12)
    except (SimError, ValueError) as e:
        print(f"noise failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Bench model: the loop model on this corner's block runs.

Prints
   bw_mhz     unity-gain frequency of the linearised loop sampled once a reference cycle,
              L(z) on the unit circle, one for each N of 16..31 at the band that the search
              picked for it
   pm_deg     its phase margin, one for each N
   pole_magnitude
              |z| of the sampled closed loop's largest pole, one for each N
   df_hold_mhz
              hold range Q_sat R1 K_vco f_ref, the smaller sign of the sampler pump's
              saturated charge, one for each N
   loop_gain_per_cycle
              a = Q' R1 K_vco T_out C1 / (C1 + C2), one for each N
   gain_spread
              largest a over smallest over N
   handover_mhz
              largest |f - N f_ref| over the ratios' cold starts in the period before SSEN
              rises or DZW widens; left out when a cold start never reaches them
   lock_us    cold start of each ratio, from reset to LOCK, band search included; left out
              wholly when a ratio never locks
   locked_n   ratios whose cold start reaches LOCK and holds it, no calibration failure, with
              VCTRL settled within 0.20-0.50 V
   jitter_ps  rms jitter at N = 31, 1 to 125 MHz (doc/noise.md); left out when the sampled
              loop is unstable"""
from pathlib import Path

from autssp import blocks, cosim, linear, noise
from autssp.bench import cpu_minutes
from autssp.sim import RUN_CPU, SimError, emit

RATIOS = tuple(range(16, 32))
LOCK_RATIO = 31
VCTRL_SETTLED = (0.20, 0.50)
SEED = 1


def log(text):
    print(f"model: {text}", flush=True)


def main(c):
    folder = Path(c.dir)
    block_folder = folder / "blocks"
    block_folder.mkdir(parents=True, exist_ok=True)
    params = blocks.measure(c, block_folder)
    params_json = folder / "params.json"
    params.to_json(params_json)
    log(f"parameters at {params.corner} from {params.source}")
    log(f"thresholds and start-up times: {params.thresholds_source}")
    if params.thresholds_source.startswith("plan"):
        log(f"VLO, VHI and VSOK take the plan's thresholds ({params.vlo} V, {params.vhi} V, "
            f"+-{params.vsok_window} V): vwin and lockdet are not measured")

    cpu_blocks = cpu_minutes()
    log("block runs' CPU time (min) by folder: " + ", ".join(
        f"{name} {minutes:.2f}" for name, minutes in sorted(RUN_CPU.items())))

    # Cold starts
    cosim_folder = folder / "cosim"
    cosim_folder.mkdir(exist_ok=True)
    starts = cosim.cold_starts(params_json, cosim_folder, list(RATIOS), seed=SEED)
    missing = [n for n in RATIOS if n not in starts]
    if missing:
        raise SimError(f"cold starts missing for N {missing}")
    locked = []
    for n in RATIOS:
        s = starts[n]
        settled = VCTRL_SETTLED[0] <= s.vctrl <= VCTRL_SETTLED[1]
        if s.lock_time is not None and not s.cal_fail and settled:
            locked.append(n)
        lock = "never" if s.lock_time is None else f"at {s.lock_time * 1e6:.3f} us"
        log(f"cold start N {n}: band {s.band}, VCTRL {s.vctrl:.3f} V, lock {lock}"
            + (", calibration failed" if s.cal_fail else "")
            + ("" if settled else ", VCTRL outside 0.20-0.50 V"))

    cpu_starts = cpu_minutes() - cpu_blocks

    # Linearised loop at each ratio's band
    failures = []
    results = []
    loop_gains = {}
    cycle_gains = {}
    holds = {}
    for n in RATIOS:
        f_out = n * params.f_ref
        band = starts[n].band
        try:
            g, f_c, margin = linear.bandwidth(params, band, f_out)
            f_cont, margin_cont = linear.crossover(g.k_pd, g.k_vco, params.r1, params.c1,
                                                   params.c2, params.f_ref)
            poles = linear.sampled_loop(params, g).poles()
            hold = linear.hold_range(params, g)
        except ValueError as e:
            failures.append(f"N {n}: {e}")
            continue
        a = linear.cycle_gain(params, g)
        results.append((n, band, f_c, margin))
        loop_gains[n] = g
        cycle_gains[n] = a
        holds[n] = hold.df_hold
        log(f"N {n}, band {band} (search), VCTRL {g.vctrl:.3f} V: K_sam {g.k_sam:.3f} V/rad, "
            f"K_cp {g.k_cp * 1e6:.2f} uA/V, K_pd {g.k_pd * 1e6:.2f} uA/rad, "
            f"K_vco {g.k_vco / 1e9:.2f} GHz/V, sampled f_c {f_c / 1e6:.2f} MHz, "
            f"margin {margin:.1f} deg (continuous with a half-period delay "
            f"{f_cont / 1e6:.2f} MHz, {margin_cont:.1f} deg), closed-loop poles "
            + ", ".join(f"{z.real:+.3f}{z.imag:+.3f}j" for z in poles)
            + f" (|z| {abs(poles[0]):.3f} largest)")
        log(f"N {n}: Q' {linear.charge_slope(params, g) * 1e3:.2f} fC/ps, a {a:.2f}; "
            f"saturated charge {hold.q_plateau * 1e15:+.2f} fC with the held value on its "
            f"plateau, {hold.q_floor * 1e15:+.2f} fC on its floor; df_hold "
            f"{hold.df_hold / 1e6:.2f} MHz from the {hold.side}, the smaller")
        emit("bw_mhz", f_c / 1e6)
        emit("pm_deg", margin)
        emit("pole_magnitude", abs(poles[0]))
        emit("df_hold_mhz", hold.df_hold / 1e6)
        emit("loop_gain_per_cycle", a)
    if results:
        low = min(results, key=lambda r: r[2])
        high = max(results, key=lambda r: r[2])
        log(f"smallest bandwidth {low[2] / 1e6:.2f} MHz at N {low[0]}, band {low[1]}; "
            f"largest {high[2] / 1e6:.2f} MHz at N {high[0]}, band {high[1]}")
    if cycle_gains:
        spread = linear.spread(list(cycle_gains.values()))
        top = max(cycle_gains, key=cycle_gains.get)
        bottom = min(cycle_gains, key=cycle_gains.get)
        log(f"gain per cycle {cycle_gains[bottom]:.2f} at N {bottom} to "
            f"{cycle_gains[top]:.2f} at N {top}: spread {spread:.2f}")
        emit("gain_spread", spread)

    # Frequency error at hand-over
    reached = [n for n in RATIOS
               if starts[n].handover_ssen is not None and starts[n].handover_dzw is not None]
    for n in reached:
        log(f"hand-over N {n}: f - N f_ref {starts[n].handover_ssen / 1e6:+.3f} MHz before "
            f"SSEN rose, {starts[n].handover_dzw / 1e6:+.3f} MHz before DZW rose")
    if len(reached) < len(RATIOS):
        log(f"N {', '.join(str(n) for n in RATIOS if n not in reached)}: the cold start "
            "never raised SSEN or DZW, so handover_mhz has no value")
    else:
        worst = max(RATIOS, key=lambda n: max(abs(starts[n].handover_ssen),
                                               abs(starts[n].handover_dzw)))
        error = max(abs(starts[worst].handover_ssen), abs(starts[worst].handover_dzw))
        log(f"largest hand-over error {error / 1e6:.3f} MHz at N {worst}")
        emit("handover_mhz", error / 1e6)
        if holds:
            least = min(holds, key=holds.get)
            log(f"smallest hold range {holds[least] / 1e6:.2f} MHz at N {least}, half of it "
                f"{holds[least] / 2e6:.2f} MHz against the largest hand-over error "
                f"{error / 1e6:.2f} MHz")

    # A cold start that never locks has no lock time, and the worst over the ratios is
    # then unknown: lock_us is left out, so its row reads as not measured and fails, while
    # the other figures of the run still count.
    never = [n for n in RATIOS if starts[n].lock_time is None]
    if never:
        log(f"N {', '.join(map(str, never))}: the cold start never locked, so lock_us has "
            "no value")
    else:
        slowest = max(RATIOS, key=lambda n: starts[n].lock_time)
        log(f"slowest cold start: N {slowest}, {starts[slowest].lock_time * 1e6:.3f} us")
        for n in RATIOS:
            emit("lock_us", starts[n].lock_time * 1e6)
    emit("locked_n", len(locked))

    # Jitter by source at N = 31
    cpu_before_noise = cpu_minutes()
    if LOCK_RATIO in loop_gains:
        jitter = noise.jitter(c, folder, params, starts[LOCK_RATIO].band,
                              loop_gains[LOCK_RATIO], log)
        if jitter is not None:
            emit("jitter_ps", jitter * 1e12)
    else:
        log(f"N {LOCK_RATIO}: no linearised loop, so there is no jitter estimate")
    log(f"CPU time (min, user + sys): block runs {cpu_blocks:.1f}, cold starts "
        f"{cpu_starts:.1f}, jitter estimate {cpu_minutes() - cpu_before_noise:.1f}, whole "
        f"bench {cpu_minutes():.1f}")
    if failures:
        raise SimError("; ".join(failures))

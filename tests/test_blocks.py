"""Tests of the readers in autssp.blocks on signals with known answers, swapped or scaled
inputs, and garbled input that must fail."""
import json
from pathlib import Path

import numpy as np
import pytest

from autssp import blocks, measure

PS = 1e-12
NS = 1e-9
VDD = 0.7


def squares(t, intervals, level=VDD):
    """0 outside, `level` inside each (start, stop), with 1 ps linear edges."""
    v = np.zeros_like(t)
    for a, b in intervals:
        v = np.maximum(v, level * np.clip(np.minimum(t - a, b - t) / PS + 0.5, 0, 1))
    return v


# ---- SPICE numbers and the filter ---------------------------------------------------------

LPF = """\
* lpf
R1  VCTRL VC1 {1.3k*rscale} ; zero
C1  VC1   VSS {50p*cscale}  ; integrating
C2  VCTRL VSS {2.5p*cscale} ; pole
Cw_vc1 VC1 VSS {0.15f*wireload*cscale}
"""


@pytest.mark.parametrize("text, value", [("1.3k", 1.3e3), ("50p", 50e-12), ("2.5f", 2.5e-15),
                                         ("4meg", 4e6), ("1e-3", 1e-3), (".5u", 0.5e-6)])
def test_spice_number(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k", "1.3kk", "1,3k", "1.3 k", "abc"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        blocks.spice_number(text)


def test_filter_values_scaled():
    v = blocks.filter_values(LPF, 1.2, 0.85)
    assert v["r1"] == pytest.approx(1560.0)
    assert v["c1"] == pytest.approx(42.5e-12)
    assert v["c2"] == pytest.approx(2.125e-12)


def test_filter_values_reads_the_project_cell():
    v = blocks.filter_values((blocks.ROOT / "spice/lpf.sp").read_text(), 1.0, 1.0)
    assert v["r1"] > 0 and v["c1"] > v["c2"] > 0


@pytest.mark.parametrize("change", [
    ("R1  VCTRL VC1 {1.3k*rscale} ; zero\n", ""),                          # missing
    ("C2  VCTRL", "C2  VCTRL VSS {1p*cscale}\nC2  VCTRL"),                 # twice
    ("{50p*cscale}", "{50q*cscale}"),                                      # garbled value
    ("{1.3k*rscale}", "{1.3k*cscale}"),                                    # wrong scale
    ("{2.5p*cscale}", "2.5p"),                                             # no scale at all
])
def test_filter_values_garbled(change):
    with pytest.raises(ValueError):
        blocks.filter_values(LPF.replace(*change), 1.0, 1.0)


# ---- pulses and charge --------------------------------------------------------------------

def test_pulse_widths_known_and_unsorted_edges():
    rises = [1 * NS, 2 * NS]
    falls = [0.5 * NS, 1.3 * NS, 2.25 * NS]        # a fall before the first rise is skipped
    assert blocks.pulse_widths(rises, falls) == pytest.approx([0.3 * NS, 0.25 * NS])


def test_pulse_widths_unended_pulse_raises():
    with pytest.raises(ValueError):
        blocks.pulse_widths([1 * NS, 2 * NS], [1.3 * NS])


def test_pulse_charges_known_and_sign():
    t = np.linspace(0, 4 * NS, 40001)
    base = 1e-9                                     # leakage between pulses
    i = base + 10e-6 * (squares(t, [(1 * NS, 1.3 * NS)], 1.0)
                        - squares(t, [(2.5 * NS, 2.7 * NS)], 1.0))
    q = measure.pulse_charges(t, i, [0.9 * NS, 2.4 * NS], 0.2 * NS, 0.9 * NS)
    assert q == pytest.approx([3e-15, -2e-15], rel=2e-3)


def test_pulse_charges_window_outside_raises():
    t = np.linspace(0, 1 * NS, 101)
    with pytest.raises(ValueError):
        measure.pulse_charges(t, np.zeros_like(t), [0.5 * NS], 0.2 * NS, 0.9 * NS)


# ---- sampler ------------------------------------------------------------------------------

def test_undisturbed_crossing_ignores_the_kicked_crossing():
    period = 129 * PS
    c = 100 * PS + period * np.arange(10)
    kicked = c.copy()
    kicked[8] += 1.5 * PS                           # the sampled crossing, pulled by the kick
    instant = c[8] + 2 * PS
    assert blocks.undisturbed_crossing(kicked, instant) == pytest.approx(c[8], abs=1e-15)


def test_undisturbed_crossing_too_few_raises():
    with pytest.raises(ValueError):
        blocks.undisturbed_crossing([1 * NS, 1.1 * NS], 1.1 * NS)


def _sampled_run(offsets, held):
    """A ring falling through vdd/2 every 129 ps, CKS falling `offsets` after crossings, and
    VSAM at `held` while a 300 ps PULSE is high."""
    period = 129 * PS
    t = np.arange(0, 6 * NS, 0.1 * PS)
    smp = VDD / 2 * (1 + np.cos(2 * np.pi * t / period + 0.3))  # falls through vdd/2 ...
    falls = (np.pi / 2 - 0.3 + 2 * np.pi * np.arange(60)) * period / (2 * np.pi)
    edges, samples, pulses = [], [], []
    for k, dt in enumerate(offsets):
        s = falls[10 + 8 * k] + dt
        e = s - 30 * PS
        edges.append(e)
        samples.append((s, e + 1 * NS))
        pulses.append((s + 5 * PS, s + 305 * PS))
    cks = VDD - squares(t, samples)
    vsam = np.zeros_like(t)
    for (a, b), v in zip(pulses, held):
        vsam = np.where((t > a - 20 * PS) & (t < b + 20 * PS), v, vsam)
    w = {"v(smp)": smp, "v(cks)": cks, "v(pulse)": squares(t, pulses), "v(vsam)": vsam}
    return t, w, edges


def test_held_values_known_offsets():
    offsets = [-3 * PS, 0.0, 1.5 * PS, 20 * PS]
    held = [0.8, 0.5, 0.4, 0.05]
    t, w, edges = _sampled_run(offsets, held)
    rows = blocks.held_values(t, w, VDD, edges)
    assert [r[1] for r in rows] == pytest.approx(offsets, abs=0.02 * PS)
    assert [r[2] for r in rows] == pytest.approx(held, abs=1e-6)


def test_held_values_edge_without_pulse_raises():
    t, w, edges = _sampled_run([0.0, 1 * PS], [0.5, 0.4])
    w["v(pulse)"] = squares(t, [(edges[0] + 40 * PS, edges[0] + 300 * PS)])
    with pytest.raises(ValueError):
        blocks.held_values(t, w, VDD, edges)


def _curve(dts, width=2 * PS):
    return 0.43 - 0.4 * np.tanh(np.asarray(dts) / width)


LEVEL = 0.338


def test_curve_resolved():
    fine = np.concatenate([[-40, -20, -8], np.arange(-2, 2.01, 0.35), [8, 20, 40]]) * PS
    assert blocks.curve_resolved(fine, _curve(fine), LEVEL, VDD)
    coarse = np.array([-40, -20, -8, -4, 0, 4, 8, 20, 40]) * PS
    assert not blocks.curve_resolved(coarse, _curve(coarse), LEVEL, VDD)
    # a rising curve is the wrong crossing
    assert not blocks.curve_resolved(fine, _curve(-fine), LEVEL, VDD)
    # a swing short of half the supply never reached the saturated levels
    assert not blocks.curve_resolved(fine[3:-3], _curve(fine[3:-3], 16 * PS), LEVEL, VDD)
    # points on one side of the crossing only
    one_side = np.concatenate([coarse, np.arange(-1.5, 0.01, 0.3) * PS])
    assert not blocks.curve_resolved(one_side, _curve(one_side), 0.2, VDD)


def _kicked(dts, at=1.2 * PS, wiggle=0.05):
    """A falling curve through LEVEL near `at`, with a wiggle of `wiggle` V within 1.5 ps
    of it, as the sampling edge's kick and the offsets' scatter give."""
    dts = np.asarray(dts)
    return (LEVEL + 0.03 - 0.4 * np.tanh((dts - at) / (2 * PS))
            + wiggle * np.sin(dts / (0.23 * PS)) * (np.abs(dts - at) < 1.5 * PS))


def test_monotone_falling_pools_the_wiggle():
    dts = np.concatenate([[-40, -20, -6, -2, 2, 6, 12, 20, 40],
                          np.arange(-0.2, 2.61, 0.35), np.arange(-0.1, 2.61, 0.35)]) * PS
    v = _kicked(dts)
    assert np.any(np.diff(v[np.argsort(dts)]) > 0)
    x, y = blocks.monotone_falling(dts, v)
    assert np.all(np.diff(x) > 0) and np.all(np.diff(y) <= 0)
    # pooling keeps the mean and leaves points in order untouched
    assert np.mean(y) == pytest.approx(np.mean(v))
    assert y[0] == pytest.approx(v[np.argmin(dts)]) and y[-1] == pytest.approx(v[np.argmax(dts)])
    # one crossing, and the slope fit near it falls
    at = blocks.held_crossing(dts, v, LEVEL)
    assert at == pytest.approx(1.3 * PS, abs=0.5 * PS)
    assert blocks.curve_resolved(dts, v, LEVEL, VDD)


def test_monotone_falling_known_pools():
    x, y = blocks.monotone_falling([3, 1, 2, 4, 2], [0.1, 0.9, 0.5, 0.0, 0.7])
    assert list(x) == [1, 2, 3, 4]
    assert list(y) == pytest.approx([0.9, 0.6, 0.1, 0.0])
    x, y = blocks.monotone_falling([1, 2, 3], [0.2, 0.4, 0.3])
    assert list(y) == pytest.approx([0.3, 0.3, 0.3])
    with pytest.raises(ValueError):
        blocks.monotone_falling([1, 2], [0.3])


def test_straight_near_lock_fits_the_scatter():
    # a 100 mV/ps slope through LEVEL at 2 ps, offsets read with 0.3 ps of scatter: the
    # curve near the crossing takes the line through the points, which falls near 100 mV/ps
    rng = np.random.default_rng(5)
    true = np.concatenate([[-6, -2, 1, 4, 10, 20, 40], 2 + 0.35 * np.arange(-3, 4),
                           2 + 0.35 * np.arange(-3, 4)]) * PS
    held = np.clip(LEVEL - 100e-3 / PS * (true - 2 * PS), 0.03, 0.82)
    read = true + rng.normal(0, 0.3 * PS, true.size)
    x, y = blocks.straight_near_lock(read, held, LEVEL, 2.5 * PS)
    assert np.all(np.diff(x) > 0) and np.all(np.diff(y) <= 0)
    at = blocks.held_crossing(read, held, LEVEL)
    inside = np.abs(x - at) <= 2.5 * PS
    slope = np.polyfit(x[inside], y[inside], 1)[0]
    assert -slope * PS == pytest.approx(0.1, rel=0.25)
    # outside the span the pooled values stand
    px, py = blocks.monotone_falling(read, held)
    assert np.array_equal(px, x)
    assert np.allclose(py[~inside], y[~inside])


def test_straight_near_lock_known_line():
    dts = np.array([-6, -2, 0, 0.5, 1, 1.5, 2, 2.5, 3, 4, 10]) * PS
    v = 0.35 - 0.08 / PS * (dts - 1 * PS)
    v = np.clip(v, 0.05, 0.8)
    x, y = blocks.straight_near_lock(dts, v, 0.35, 1.2 * PS)
    inside = np.abs(x - 1 * PS) <= 1.2 * PS
    assert y[inside] == pytest.approx(0.35 - 0.08 / PS * (x[inside] - 1 * PS))


def test_straight_near_lock_refuses():
    dts = np.array([-6, -2, 1, 4, 10]) * PS
    with pytest.raises(ValueError):          # one point within the span
        blocks.straight_near_lock(dts, [0.8, 0.7, 0.4, 0.1, 0.05], 0.35, 0.5 * PS)
    with pytest.raises(ValueError):          # no crossing
        blocks.straight_near_lock(dts, [0.8, 0.7, 0.6, 0.5, 0.45], 0.35, 3 * PS)


def test_tracking_vsam_holds_each_level_at_the_sample():
    period, hold = 4 * NS, 60 * PS
    edges = [period * (k + 0.5) for k in range(4)]
    levels = [0.0, 0.35, 0.5, VDD]
    pts = blocks.tracking_vsam(edges, levels, period, hold, VDD)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) > 0)
    for e, level in zip(edges, levels):
        # held from the sample to the next track
        assert np.interp(e + hold, t, v) == pytest.approx(level)
        assert np.interp(e + hold + period / 2 - 1 * PS, t, v) == pytest.approx(level)
        # falling at SMP's slope into it, and swinging rail to rail before
        if 0 < level < VDD:
            slope = (np.interp(e + hold, t, v) - np.interp(e + hold - 2 * PS, t, v)) / (2 * PS)
            assert slope == pytest.approx(-VDD / blocks.PUMP_EDGE)
        window = (t > e + hold - period / 2 + 0.2 * NS) & (t < e + hold - 0.2 * NS)
        assert v[window].min() == 0.0 and v[window].max() == VDD
    # the swing runs at the lock frequency
    mid = (t > edges[1] + hold - 1.5 * NS) & (t < edges[1] + hold - 0.3 * NS)
    falls = measure.crossings(t[mid], v[mid], VDD / 2, "fall")
    assert np.median(np.diff(falls)) == pytest.approx(1 / blocks.F_LOCK, rel=1e-6)


def test_held_crossing():
    dts = np.array([-20, -6, -2, 2, 6, 20]) * PS
    at = blocks.held_crossing(dts, _curve(dts - 1 * PS), VDD / 2)
    assert at == pytest.approx(1.25 * PS, abs=0.3 * PS)
    assert blocks.held_crossing(dts[::-1], _curve(dts[::-1] - 1 * PS), VDD / 2) == at
    assert blocks.held_crossing(dts, np.full(dts.size, 0.6), VDD / 2) is None
    assert blocks.held_crossing(dts, np.full(dts.size, 0.1), VDD / 2) is None
    assert blocks.held_crossing([], [], VDD / 2) is None


def test_lock_level():
    vsam = [0.0, 0.3, 0.35, 0.4, 0.7]
    vctrl = [0.2, 0.5]
    q = [[2e-15, 2e-15], [0.5e-15, 0.7e-15], [0.0, 0.2e-15], [-0.5e-15, -0.3e-15],
         [-2e-15, -2e-15]]
    assert blocks.lock_level(vsam, vctrl, q, 0.2, 0.0, VDD) == pytest.approx(0.35)
    # 0.1 fF of charge a pulse: half-way at 0.35 V, so VSAM 0.36 V
    assert blocks.lock_level(vsam, vctrl, q, 0.35, 0.0, VDD) == pytest.approx(0.36)
    # 62.5 nA of leakage into VCTRL brings 0.25 fC a reference period
    assert blocks.lock_level(vsam, vctrl, q, 0.2, 62.5e-9, VDD) == pytest.approx(0.375)
    # a pump that never cancels the leakage
    assert blocks.lock_level(vsam, vctrl, q, 0.2, -1e-6, VDD) == pytest.approx(VDD / 2)


# ---- oscillator ---------------------------------------------------------------------------

def test_osc_schedule_and_step_frequency():
    periods = np.array([160, 150, 140, 130, 125]) * PS
    starts, windows, tstop = blocks._osc_schedule(periods)
    assert starts[0] == pytest.approx(blocks.OSC_START * periods[0])
    assert all(s < lo < hi <= s2 for s, (lo, hi), s2 in zip(starts, windows, starts[1:] + [tstop]))
    # a ring 5% faster than each guess: every window holds one whole period
    t = np.arange(0, tstop, 0.25 * PS)
    freq = 1.05 / periods[np.clip(np.searchsorted(starts, t, "right") - 1, 0, None)]
    phase = np.cumsum(freq) * 0.25 * PS
    v = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    for (lo, hi), p in zip(windows[1:], periods[1:]):
        f = blocks.step_frequency(t, v, VDD / 2, lo, hi)
        assert f == pytest.approx(1.05 / p, rel=2e-3)
    assert blocks.step_frequency(t, v, VDD / 2, windows[0][0], windows[0][0] + 50 * PS) is None


def test_osc_chunks_balance_and_keep_order():
    chunks = blocks._osc_chunks(list(range(64)), 3)
    assert [b for c in chunks for b in c] == list(range(64))
    weight = [sum(5.0 ** (b / 63) for b in c) for c in chunks]
    assert max(weight) < 1.15 * min(weight)
    assert len(chunks[0]) > len(chunks[-1])
    assert blocks._osc_chunks([12, 13, 14], 3) == [[12], [13], [14]]
    assert blocks._osc_chunks([5], 3) == [[5]]


def test_bank_levels():
    items = blocks.bank_levels(0b101001, VDD)
    assert items == ["v(xvco.bb0)=0", "v(xvco.bb1)=0.7", "v(xvco.bb2)=0.7", "v(xvco.bb3)=0",
                     "v(xvco.bb4)=0.7", "v(xvco.bb5)=0"]


def test_far_band():
    lock, low = blocks.F_LOCK, blocks.F_LOW
    # a band whose next code is still above the top of the range even at 0.15 V
    assert blocks.far_band([lock * 1.2, lock * 1.3], 1)
    assert not blocks.far_band([lock * 1.1, lock * 1.3], 1)
    assert not blocks.far_band([lock * 1.2, lock * 1.3], 3)
    # a band below 4 GHz even at 0.55 V: every slower code is too
    assert blocks.far_band([low * 0.8, low * 0.9], 1)
    assert not blocks.far_band([low * 0.8, low * 0.97], 1)
    assert not blocks.far_band([low * 0.9, lock * 1.1], 1)


def test_osc_band_ends_only_fills_the_straight_line(monkeypatch):
    calls = []

    def levels(c, folder, kit, band, periods, vctrl, settings=blocks.OSC_RUN_SETTINGS,
               shortest=None, hint=None):
        calls.append((list(periods), list(vctrl), settings))
        return [3e9 + 2e9 * v for v in vctrl]

    monkeypatch.setattr(blocks, "_osc_band_levels", levels)
    periods = [300 * PS, 290 * PS, 280 * PS, 270 * PS, 260 * PS]
    f = blocks._osc_band(None, None, None, 60, periods, ends_only=True)
    assert calls == [([300 * PS, 260 * PS], [0.15, 0.55], blocks.OSC_FAR_SETTINGS)]
    assert f == pytest.approx([3e9 + 2e9 * v for v in blocks.OSC_VCTRL])
    blocks._osc_band(None, None, None, 30, periods)
    assert calls[-1] == (periods, list(blocks.OSC_VCTRL), blocks.OSC_RUN_SETTINGS)


def test_osc_band_takes_the_lock_grid(monkeypatch):
    # the loop bench's bands step VCTRL 25 mV apart around the lock, far bands included
    calls = []

    def levels(c, folder, kit, band, periods, vctrl, settings=blocks.OSC_RUN_SETTINGS,
               shortest=None, hint=None):
        calls.append(list(vctrl))
        return [3e9 + 2e9 * v for v in vctrl]

    monkeypatch.setattr(blocks, "_osc_band_levels", levels)
    grid = blocks.OSC_VCTRL_LOCK
    assert all(b - a == pytest.approx(0.025) for a, b in zip(grid[1:-2], grid[2:-1]))
    periods = [300 * PS] * len(grid)
    f = blocks._osc_band(None, None, None, 37, periods, levels=grid)
    assert calls[-1] == list(grid) and len(f) == len(grid)
    f = blocks._osc_band(None, None, None, 60, periods, ends_only=True, levels=grid)
    assert calls[-1] == [grid[0], grid[-1]]
    assert f == pytest.approx([3e9 + 2e9 * v for v in grid])
    assert blocks.control_for(3.7e9, f, grid) == pytest.approx(0.35)


def test_sampler_passes_share_their_length():
    # the miss of edge k in one pass moves edge k in the next
    assert len(blocks.SAM_COARSE) + len(blocks.SAM_WIDE) == 2 * blocks.SAM_FINE + 1


def test_osc_first_code_of_a_run_sized_for_speed(monkeypatch):
    seen = []

    def fake_simulate(c, folder, name, title, includes, body, tstop, t_max, vectors,
                      settings, uic=False):
        seen.append((t_max, settings[0][0]))
        raise blocks.SimError("stopped under every setting: test")

    monkeypatch.setattr(blocks, "_simulate", fake_simulate)

    class Corner:
        name = "tt"
        vdd = VDD

    periods = [200 * PS] * 5
    with pytest.raises(blocks.SimError):
        blocks._osc_band(Corner, None, None, 0, periods, shortest=200 * PS / 3.5)
    # every setting is tried, each on the step of the shortest period or its own cap
    caps = [cap for _, cap, _ in blocks.OSC_RUN_SETTINGS]
    assert [t for t, _ in seen] == pytest.approx(
        [min(cap, 200 * PS / 3.5 / 40) for cap in caps])
    seen.clear()
    with pytest.raises(blocks.SimError):
        blocks._osc_band(Corner, None, None, 0, periods)
    assert seen[0] == (pytest.approx(5 * PS), "trap")
    seen.clear()
    with pytest.raises(blocks.SimError):
        blocks._osc_band(Corner, None, None, 60, [400 * PS] * 5, ends_only=True)
    assert seen[0] == (pytest.approx(10 * PS), "trap")
    assert len(seen) == len(blocks.OSC_FAR_SETTINGS)
    # a band beyond the range starts at the setting that ran the last one
    hint = {"setting": 1}
    seen.clear()
    with pytest.raises(blocks.SimError):
        blocks._osc_band(Corner, None, None, 61, [400 * PS] * 5, ends_only=True, hint=hint)
    assert seen[0] == (pytest.approx(5 * PS), "trap")
    assert len(seen) == len(blocks.OSC_FAR_SETTINGS) - 1


def test_operating_point_holds_the_ring(tmp_path, monkeypatch):
    decks = []

    def fake_run(folder, name, deck):
        decks.append(deck)
        return ("nb = 3.6e-01\npb = 2.9e-01\nvref = 3.5e-01\nvsam = 0.0e+00\n"
                "cks = 7.0e-01\nxd0.q = 0.0e+00\nvsmp#branch = 1e-09\n")

    monkeypatch.setattr(blocks, "run", fake_run)
    monkeypatch.setattr(blocks, "write_spiceinit", lambda folder, root: None)
    monkeypatch.setattr(blocks, "deck_head", lambda c, title, includes=(): "* deck\n")
    monkeypatch.setattr(blocks.bench_det, "bias_nodeset",
                        lambda c, folder: ".nodeset v(nb)=0.36 v(pb)=0.29\n")

    class Corner:
        name = "tt"
        vdd = VDD
        pdk_root = tmp_path

    nodes = blocks.operating_point(Corner, tmp_path, "kit", 0.35)
    assert "Xvco" not in decks[0] and "Vsmp SMP 0 0" in decks[0]
    assert ".ic" not in decks[0] and ".nodeset v(nb)=0.36" in decks[0]
    assert nodes["nb"] == pytest.approx(0.36) and "vsmp#branch" not in nodes
    # the divider cell and the PFD are left out of the operating point, and no deck has the
    # whole chain
    assert "Xd0" not in decks[0] and "Xmmd" not in decks[0]
    assert "Xpfd" not in decks[0] and "Cw_up UP" not in decks[0]
    body = blocks._sampler_body(Corner, 5, 0.35, [1e-9], 0.5e-9)
    assert "Xd0 VDD 0 DVI" in body and "Xmmd" not in body and "Xpfd VDD 0 REFD DIV" in body
    # a pass gives the ring its kick and the band's levels, and the cells their held states
    ic = blocks._initial(nodes, 5, VDD)
    assert "v(xvco.n1)=0" in ic and "v(xvco.bb0)=0" in ic and "v(xvco.bb1)=0.7" in ic
    assert "v(nb)=0.36" in ic and "v(xd0.ab)=0.7" in ic and "v(xd0.lb)=0" in ic
    assert "v(xpfd.bu)=0.7" in ic and "v(xpfd.rst)=0" in ic and "v(up)=0" in ic


def test_simulate_hint_carries_breakpoints(tmp_path, monkeypatch):
    decks = []

    def fake_run(folder, tag, deck):
        decks.append(deck)
        if "Vbrk BRK 0 0" in deck:
            raise blocks.SimError("timestep too small; time = 1.05e-09")
        return ""

    monkeypatch.setattr(blocks, "run", fake_run)
    monkeypatch.setattr(blocks, "write_spiceinit", lambda folder, root: None)
    monkeypatch.setattr(blocks, "deck_head", lambda c, title, includes=(): "* deck\n")
    monkeypatch.setattr(blocks, "wrdata",
                        lambda path, n: (np.array([0.0, 1e-9]), [np.array([0.0, 1.0])]))

    class Corner:
        name = "tt"
        pdk_root = tmp_path

    hint = {}
    for name, anchor in (("first", 1e-9), ("second", 2e-9)):
        blocks._simulate(Corner, tmp_path, name, "t", [], "", 3e-9, 1e-12, ["v(a)"],
                         anchors=[[anchor]], hint=hint)
    # the first run was repaired once, the second started with its breakpoints, 50 ps
    # after its own edge
    assert len(decks) == 3
    assert "Vbrk BRK 0 0" not in decks[2] and "2.05" in decks[2].replace("e-09", "")
    assert hint["setting"] == 0 and hint["delays"] == [(0, pytest.approx(50e-12))]
    # a run that shares the hint keeps what another run added to it meanwhile
    def other_run(folder, tag, deck):
        hint["delays"] = hint["delays"] + [(1, 70e-12)]
        return ""

    monkeypatch.setattr(blocks, "run", other_run)
    blocks._simulate(Corner, tmp_path, "third", "t", [], "", 3e-9, 1e-12, ["v(a)"],
                     anchors=[[1e-9], [1.5e-9]], hint=hint)
    assert hint["delays"] == [(0, pytest.approx(50e-12)), (1, pytest.approx(70e-12))]


# ---- divider and helper -------------------------------------------------------------------

def test_divider_run_deck_and_length(tmp_path, monkeypatch):
    seen = {}

    def fake_simulate(c, folder, name, title, includes, body, tstop, t_max, vectors,
                      settings, uic=False):
        seen.update(body=body, tstop=tstop, t_max=t_max, vectors=vectors, uic=uic,
                    settings=settings)
        raise blocks.SimError("stop here")

    monkeypatch.setattr(blocks, "_simulate", fake_simulate)

    class Corner:
        name = "tt"
        vdd = VDD

    with pytest.raises(blocks.SimError):
        blocks.divider_run(Corner, tmp_path, "kit", 13, 0.35, 7.75e9)
    body = seen["body"]
    # the whole chain at N_LOCK, loaded by the PFD; SMP loaded as in the oscillator runs
    assert "Xmmd VDD 0 DVI P0 P1 P2 P3 DIV mmd" in body and "Xpfd VDD 0 REFD DIV" in body
    assert "Xsam VDD 0 SMP VDD 0 VSAM sampler" in body and "v(xvco.bb0)=0" in body
    assert all(f"VP{k} P{k} 0 {{1*vdd}}" in body for k in range(4))
    # one DIV edge after the settling time, whatever the chain's first count
    assert seen["tstop"] >= blocks.DIV_SETTLE + (blocks.N_LOCK + 1) / 7.75e9
    assert seen["t_max"] == pytest.approx(1 / (40 * 7.75e9))
    assert seen["uic"] and seen["vectors"] == ["v(smp)"] + blocks.CHAIN_VECTORS


def test_pump_levels():
    assert blocks.pump_levels(0.354) == (0.35, 0.45)
    assert blocks.pump_levels(0.35) == (0.25, 0.35)
    assert blocks.pump_levels(0.2) == (0.15, 0.25)
    # beyond the table: the end pair
    assert blocks.pump_levels(0.1) == (0.15, 0.25)
    assert blocks.pump_levels(0.6) == (0.45, 0.55)


def test_pump_table_order_and_folders(monkeypatch):
    calls = []

    def fake_pump(c, folder, vctrl, hint):
        calls.append((Path(folder).name, vctrl))
        hint.setdefault("runs", 0)
        hint["runs"] += 1
        return vctrl * 1e-15, 300e-12

    monkeypatch.setattr(blocks, "_pump_run", fake_pump)
    out = blocks.pump_table(None, "pumps", (0.45, 0.55))
    # results in the order given, runs from mid-range outwards, folders by table index
    assert out == [(pytest.approx(0.45e-15), 300e-12), (pytest.approx(0.55e-15), 300e-12)]
    assert calls == [("pump3", 0.45), ("pump4", 0.55)]
    calls.clear()
    blocks.pump_table(None, "pumps")
    assert [v for _, v in calls] == [0.35, 0.25, 0.45, 0.15, 0.55]
    # a level off the table has no folder
    with pytest.raises(ValueError):
        blocks.pump_table(None, "pumps", (0.3, 0.4))


class _Corner:
    name = "tt"
    vdd = VDD


def _pump_waves(delay, charge=5e-15):
    """What a pump run gives: CKS falling `delay` after each edge, PULSE 300 ps wide 10 ps
    later, and `charge` into VCTRL over 200 ps of each pulse."""
    edges = [blocks.PUMP_PERIOD * (k + 0.5) for k in range(len(blocks.PUMP_DVSAM))]
    t = np.arange(0, edges[-1] + blocks.PUMP_PERIOD / 2, 0.5 * PS)
    cks = VDD - squares(t, [(e + delay, e + delay + blocks.PUMP_PERIOD / 2) for e in edges])
    pulse = squares(t, [(e + delay + 10 * PS, e + delay + 310 * PS) for e in edges])
    current = squares(t, [(e + delay + 50 * PS, e + delay + 250 * PS) for e in edges],
                      charge / (200 * PS))
    flat = np.ones_like(t)
    return t, {"i(vct)": current, "v(pulse)": pulse, "v(nb)": 0.36 * flat,
               "v(pb)": (VDD - 0.36) * flat, "v(vref)": VDD / 2 * flat, "v(cks)": cks}


def test_pump_run_finds_the_sampling_instant(monkeypatch):
    runs = []

    def fake_simulate(c, folder, name, title, includes, body, tstop, *args, **kw):
        runs.append((name, body, tstop))
        return _pump_waves(63 * PS)

    monkeypatch.setattr(blocks, "_simulate", fake_simulate)
    monkeypatch.setattr(blocks.bench_det, "bias_nodeset", lambda c, folder: "")
    hint = {}
    q, width = blocks._pump_run(_Corner(), "pump2", 0.35, hint)
    # a short pilot finds the instant, then one run there, which later levels start from
    assert len(runs) == 2 and hint["hold"] == pytest.approx(63 * PS, abs=0.05 * PS)
    assert runs[0][0].endswith("_pilot") and runs[0][2] < runs[1][2] / 10
    assert "Xsam VDD 0 VSAM CKS CKSB VHX sampler" in runs[1][1]
    assert q == pytest.approx(np.full(len(blocks.PUMP_DVSAM), 5e-15), rel=1e-3)
    assert width == pytest.approx(300 * PS, abs=1 * PS)
    runs.clear()
    blocks._pump_run(_Corner(), "pump3", 0.45, hint)
    assert len(runs) == 1


def test_pump_run_whose_instant_keeps_moving_raises(monkeypatch):
    delays = iter([70 * PS, 80 * PS, 90 * PS])
    monkeypatch.setattr(blocks, "_simulate",
                        lambda *a, **kw: _pump_waves(next(delays)))
    monkeypatch.setattr(blocks.bench_det, "bias_nodeset", lambda c, folder: "")
    with pytest.raises(blocks.SimError):
        blocks._pump_run(_Corner(), "pump2", 0.35, {})


def test_fll_run_starts_at_the_tight_tolerance():
    assert blocks.FLL_SETTINGS[0] == ("trap", 1e-16, 2 * blocks.T_CAP)
    assert blocks.FLL_SETTINGS == blocks.PUMP_SETTINGS[1:]


def test_divider_delay_traced_through_the_chain():
    t = np.arange(0, 20 * NS, 0.5 * PS)
    period = 129 * PS
    dvi_rises = period * np.arange(0, 150) + 10 * PS
    dvi = squares(t, [(r, r + period / 2) for r in dvi_rises])
    stage = 15 * PS
    f = {}
    src = dvi_rises
    for k, name in enumerate(("v(xmmd.f1)", "v(xmmd.f2)", "v(xmmd.f3)", "v(div)")):
        src = src[::2] + stage
        f[name] = squares(t, [(r, r + 20 * PS) for r in src])
    smp = VDD - squares(t, [(r - 40 * PS, r - 40 * PS + period / 2) for r in dvi_rises])
    w = {"v(dvi)": dvi, "v(smp)": smp, **f}
    # SMP falls 40 ps before each DVI rise
    expect = 4 * stage + 40 * PS
    assert blocks.divider_delay(t, w, VDD, 0.5 * NS) == pytest.approx(expect, abs=0.05 * PS)
    del w["v(xmmd.f2)"]
    with pytest.raises(KeyError):
        blocks.divider_delay(t, w, VDD, 0.5 * NS)


def _fll_run(dz_narrow=50 * PS, dz_wide=1.1 * NS, swap=False):
    """The fll run's events as square waves: REF at each edge, outputs as the cells would
    give them, dead zones and a 40 ps latch delay."""
    edges = [7 * NS, 11 * NS, 15 * NS, 19 * NS, 27 * NS]
    t = np.arange(0, 31 * NS, 0.5 * PS)
    span, wide, lag = blocks.FLL_SPAN, blocks.FLL_WIDE_SPAN, 60 * PS
    up = [(edges[0] + lag, edges[0] + lag + 30 * PS), (edges[1] + lag, edges[1] + span),
          (edges[3] + lag, edges[3] + wide)]
    dn = [(edges[0] + lag - 10 * PS, edges[0] + lag + 30 * PS),
          (edges[2] - span, edges[2] + lag), (edges[4] - wide, edges[4] + lag)]
    enu = [(a + d, b) for (a, b), d in zip(up[1:], (dz_narrow, dz_wide))]
    endn = [(a + d, b) for (a, b), d in zip(dn[1:], (dz_narrow, dz_wide))]
    fllact = [(a + 40 * PS, a + 2 * NS) for a, _ in enu + endn]
    current = (70e-6 * squares(t, enu, 1.0) - 75e-6 * squares(t, endn, 1.0))
    if swap:
        up, dn = dn, up
    w = {"i(vct)": current, "v(up)": squares(t, up), "v(dn)": squares(t, dn),
         "v(xdz.enu)": squares(t, enu), "v(xdz.endn)": squares(t, endn),
         "v(fllact)": squares(t, fllact)}
    return t, w, edges


def test_fll_figures_known():
    t, w, edges = _fll_run()
    f = blocks.fll_figures(t, w, VDD, edges)
    assert f["pfd_min"] == pytest.approx(30 * PS, abs=0.1 * PS)
    assert f["dz_narrow"] == pytest.approx(50 * PS, abs=0.1 * PS)
    assert f["dz_wide"] == pytest.approx(1.1 * NS, abs=0.1 * PS)
    assert f["fllact_delay"] == pytest.approx(40 * PS, abs=0.1 * PS)
    assert f["fll_i_up"] == pytest.approx(70e-6)
    assert f["fll_i_dn"] == pytest.approx(75e-6)
    t, w, edges = _fll_run(dz_narrow=100 * PS, dz_wide=2.2 * NS / 2)
    assert blocks.fll_figures(t, w, VDD, edges)["dz_narrow"] == pytest.approx(100 * PS,
                                                                              abs=0.1 * PS)


def test_fll_figures_swapped_inputs_raise():
    t, w, edges = _fll_run(swap=True)
    with pytest.raises(ValueError):
        blocks.fll_figures(t, w, VDD, edges)


def test_fll_figures_wrong_current_sign_raises():
    t, w, edges = _fll_run()
    w["i(vct)"] = -w["i(vct)"]
    with pytest.raises(ValueError):
        blocks.fll_figures(t, w, VDD, edges)


# ---- the logic bench's parameter file ----------------------------------------------------

def test_write_logic_params(tmp_path):
    data = {k: 0 for k in blocks.FIELDS}
    (tmp_path / "params.json").write_text(json.dumps(data))
    out = tmp_path / "model.json"
    blocks.write_logic_params(tmp_path, out, "run X")
    assert json.loads(out.read_text())["source"] == "run X"
    del data["d_div"]
    (tmp_path / "params.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        blocks.write_logic_params(tmp_path, out, "run X")


def test_reference_and_breakpoints():
    assert "{vdd}" in blocks.reference_pwl([1 * NS], 0.5 * NS)
    with pytest.raises(Exception):
        blocks.reference_pwl([1 * NS, 1.2 * NS], 0.5 * NS)     # overlapping pulses
    text = blocks.breakpoints([(1 * NS, 1 * NS + 4 * PS, 1 * PS)])
    assert text.count("e-09") == 5 and "Rbrk" in text

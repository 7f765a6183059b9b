"""Tests of the readers in autssp.blocks on signals with known answers, swapped or scaled
inputs, and garbled input that must fail."""
import json

import numpy as np
import pytest

from autssp import blocks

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
    q = blocks.pulse_charges(t, i, [0.9 * NS, 2.4 * NS], 0.2 * NS, 0.9 * NS)
    assert q == pytest.approx([3e-15, -2e-15], rel=2e-3)


def test_pulse_charges_window_outside_raises():
    t = np.linspace(0, 1 * NS, 101)
    with pytest.raises(ValueError):
        blocks.pulse_charges(t, np.zeros_like(t), [0.5 * NS], 0.2 * NS, 0.9 * NS)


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


def test_curve_resolved():
    fine = np.concatenate([[-40, -20, -8], np.arange(-4, 4.01, 0.5), [8, 20, 40]]) * PS
    assert blocks.curve_resolved(fine, _curve(fine), VDD, 0.75 * PS)
    coarse = np.array([-40, -20, -8, -4, 0, 4, 8, 20, 40]) * PS
    assert not blocks.curve_resolved(coarse, _curve(coarse), VDD, 0.75 * PS)
    # a rising curve is the wrong crossing
    assert not blocks.curve_resolved(fine, _curve(-fine), VDD, 0.75 * PS)
    # a swing short of half the supply never reached the saturated levels
    assert not blocks.curve_resolved(fine[3:-3], _curve(fine[3:-3], 16 * PS), VDD,
                                     0.75 * PS)


# ---- divider and helper -------------------------------------------------------------------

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
    edges = [7 * NS, 11 * NS, 15 * NS, 19 * NS, 23 * NS]
    t = np.arange(0, 27 * NS, 0.5 * PS)
    span, lag = blocks.FLL_SPAN, 60 * PS
    up = [(edges[0] + lag, edges[0] + lag + 30 * PS), (edges[1] + lag, edges[1] + span),
          (edges[3] + lag, edges[3] + span)]
    dn = [(edges[0] + lag - 10 * PS, edges[0] + lag + 30 * PS),
          (edges[2] - span, edges[2] + lag), (edges[4] - span, edges[4] + lag)]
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

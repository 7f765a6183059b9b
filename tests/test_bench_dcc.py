"""Tests of the dcc bench's readers (cycles, windowed duty, settling, power, its table) and
of the osc bench's OBI readers (operating point, edge times), on signals with known
answers."""
import numpy as np
import pytest

from autssp import bench_dcc as dcc
from autssp import bench_osc as osc

PS = 1e-12
NS = 1e-9
VDD = 0.7
T = 1 / 7.75e9


def trapezoid(t, period, high, rise, fall, start=10 * PS):
    """0 to VDD, linear edges of `rise` and `fall` (0-100%), the time above VDD/2 `high`,
    rising through VDD/2 at start + k period."""
    phase = np.mod(t - start, period)
    up = np.clip(phase / rise + 0.5, 0, 1)
    down = np.clip((high - phase) / fall + 0.5, 0, 1)
    wrap = np.clip((phase - period) / rise + 0.5, 0, 1)
    return VDD * np.maximum(np.minimum(up, down), wrap)


def grid(span, step=0.25 * PS):
    return np.arange(0.0, span, step)


# ---- cycles and the windowed duty -----------------------------------------------------------

@pytest.mark.parametrize("duty", [0.45, 0.50, 0.55])
def test_cycles_of_a_clock(duty):
    t = grid(12 * T)
    ends, highs, periods = dcc.cycles(t, trapezoid(t, T, duty * T, 10 * PS, 14 * PS), VDD / 2)
    assert periods == pytest.approx(T, rel=1e-4)
    assert 100 * highs / periods == pytest.approx(100 * duty, abs=0.01)
    assert np.diff(ends) == pytest.approx(T, rel=1e-4)


def test_cycles_high_and_low_not_swapped():
    # a 45% clock reads 45, its complement 55
    t = grid(12 * T)
    v = trapezoid(t, T, 0.45 * T, 10 * PS, 10 * PS)
    _, h, p = dcc.cycles(t, v, VDD / 2)
    _, h2, p2 = dcc.cycles(t, VDD - v, VDD / 2)
    assert np.mean(100 * h / p) == pytest.approx(45, abs=0.01)
    assert np.mean(100 * h2 / p2) == pytest.approx(55, abs=0.01)


def test_cycles_need_two_rises():
    t = grid(1.2 * T)
    with pytest.raises(ValueError):
        dcc.cycles(t, trapezoid(t, T, 0.5 * T, 10 * PS, 10 * PS, start=0.5 * T), VDD / 2)


def test_cycles_refuse_garbled_input():
    t = grid(4 * T)
    v = trapezoid(t, T, 0.5 * T, 10 * PS, 10 * PS)
    v[100] = np.nan
    with pytest.raises(ValueError):
        dcc.cycles(t, v, VDD / 2)
    with pytest.raises(ValueError):
        dcc.cycles(t, ["a"] * t.size, VDD / 2)


def test_window_duty_takes_the_last_cycles_by_the_end():
    # the duty steps from 45% to 55% after cycle 10: each window reads its own side
    ends = T * np.arange(1, 21)
    periods = np.full(20, T)
    highs = np.where(np.arange(20) < 10, 0.45, 0.55) * T
    early, (a, b) = dcc.window_duty(ends, highs, periods, 10.5 * T, 8)
    late, _ = dcc.window_duty(ends, highs, periods, 20 * T, 8)
    assert early == pytest.approx(45)
    assert late == pytest.approx(55)
    assert (a, b) == pytest.approx((2 * T, 10 * T))


def test_window_duty_weights_cycles_by_length():
    ends = np.cumsum([T, 2 * T])
    duty, _ = dcc.window_duty(ends, [0.5 * T, 0.5 * T], [T, 2 * T], 3 * T, 2)
    assert duty == pytest.approx(100 / 3)


def test_window_duty_refuses_too_few_cycles_or_bad_arrays():
    ends = T * np.arange(1, 6)
    with pytest.raises(ValueError):
        dcc.window_duty(ends, np.full(5, T / 2), np.full(5, T), 3.5 * T, 4)
    with pytest.raises(ValueError):
        dcc.window_duty(ends, np.full(4, T / 2), np.full(5, T), 5 * T, 2)
    with pytest.raises(ValueError):
        dcc.window_duty(ends, np.full(5, T / 2), np.full(5, T), 5 * T, 0)


# ---- settling -------------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    # 5 points off, tau 2 ns: inside 0.1 points after 2 ln 50 = 7.82 ns
    ends = np.arange(1, 400) * 0.05 * NS
    duties = 50 + 5 * np.exp(-ends / (2 * NS))
    assert dcc.settle_time(ends, duties, 50, 0.1) == pytest.approx(7.8 * NS, abs=0.06 * NS)
    # the same from below (a 45% source), and from a later start
    below = 50 - 5 * np.exp(-ends / (2 * NS))
    settle = dcc.settle_time(ends, below, 50, 0.1, start=1 * NS)
    assert settle == pytest.approx(6.8 * NS, abs=0.06 * NS)


def test_settle_time_zero_when_always_inside():
    ends = np.arange(1, 10) * NS
    assert dcc.settle_time(ends, np.full(9, 50.02), 50, 0.1) == 0.0


def test_settle_time_refuses_a_run_that_has_not_settled():
    ends = np.arange(1, 10) * NS
    with pytest.raises(ValueError):
        dcc.settle_time(ends, np.linspace(55, 50.5, 9), 50, 0.1)
    with pytest.raises(ValueError):
        dcc.settle_time(ends, np.full(8, 50.0), 50, 0.1)
    with pytest.raises(ValueError):
        dcc.settle_time([], [], 50, 0.1)


# ---- power ----------------------------------------------------------------------------------

def test_mean_power_of_a_delivering_supply():
    # 100 uA drawn half the time: 50 uA mean at 0.7 V is 35 uW, positive while delivering
    t = grid(8 * T, 0.1 * PS)
    i = -100e-6 * (np.mod(t, T) < T / 2)
    assert dcc.mean_power(t, i, VDD, T, 7 * T) == pytest.approx(35e-6, rel=2e-3)
    assert dcc.mean_power(t, -i, VDD, T, 7 * T) == pytest.approx(-35e-6, rel=2e-3)


def test_mean_power_refuses_a_window_outside_the_run():
    t = grid(2 * T)
    with pytest.raises(ValueError):
        dcc.mean_power(t, np.zeros(t.size), VDD, T, 3 * T)
    with pytest.raises(ValueError):
        dcc.mean_power(t, np.zeros(t.size), VDD, T, T)


# ---- the table --------------------------------------------------------------------------------

def test_table_reads_back(tmp_path):
    path = tmp_path / "duty.tsv"
    path.write_text("\t".join(dcc.COLUMNS) + "\n"
                    "slow\t45\t0\t50.2320\t47.0416\t0.0000\n"
                    "slow\t55\t3\t50.8100\t56.5000\t-0.0120\n")
    rows = dcc.read_table(path)
    assert [r["seed"] for r in rows] == [0, 3]
    assert rows[1]["source_pct"] == 55.0
    assert rows[1]["duty_pct"] == pytest.approx(50.81)
    assert rows[1]["duty_off_pct"] == pytest.approx(56.5)
    assert rows[1]["drift_pct"] == pytest.approx(-0.012)


@pytest.mark.parametrize("text", [
    "",
    "corner\tsource_pct\tseed\tduty_pct\n",
    "\t".join(dcc.COLUMNS) + "\n",
    "\t".join(dcc.COLUMNS) + "\nslow\t45\t0\t50.2\t47.0\n",
    "\t".join(dcc.COLUMNS) + "\nslow\t45\t0\tfifty\t47.0\t0\n",
    "\t".join(dcc.COLUMNS) + "\nslow\t45\t0\tnan\t47.0\t0\n",
    "\t".join(dcc.COLUMNS) + "\nslow\t45\t0.5\t50\t47.0\t0\n",
])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "duty.tsv"
    path.write_text(text)
    with pytest.raises(ValueError):
        dcc.read_table(path)


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        dcc.read_table(tmp_path / "duty.tsv")


# ---- OBI: operating point and edges ---------------------------------------------------------

def table_of(bands):
    """A band table from {code: (f at each of the code's levels)}; other codes far below."""
    return [list(bands.get(k, [1e9 * (1 + 0.1 * j) for j in range(len(osc.levels_of(k)))]))
            for k in range(64)]


def test_operating_point_nearest_mid_range():
    # band 8 reaches 7.75 GHz at 0.275 V, band 9 at 0.35 V: band 9 is nearer mid-range
    table = table_of({8: [7.5e9, 8.0e9, 8.5e9], 9: [7.0e9, 8.5e9]})
    code, vc, reached = osc.operating_point(table)
    assert (code, reached) == (9, True)
    assert vc == pytest.approx(0.35)
    table = table_of({8: [7.25e9, 7.75e9, 8.25e9], 9: [7.0e9, 7.8e9]})
    code, vc, _ = osc.operating_point(table)
    assert (code, vc) == (8, pytest.approx(0.35))


def test_operating_point_falls_back_to_the_nearest_point():
    table = table_of({0: [7.0e9, 7.5e9, 7.6e9]})
    assert osc.operating_point(table) == (0, osc.V_HIGH, False)


def test_operating_point_refuses_a_falling_band():
    table = table_of({5: [8e9, 7e9]})
    with pytest.raises(ValueError):
        osc.operating_point(table)


def test_edge_times_known_and_not_swapped():
    # linear edges 0-100% of 10 ps up and 20 ps down: 10-90% of 8 and 16 ps
    t = grid(6 * T)
    v = trapezoid(t, T, 0.5 * T, 10 * PS, 20 * PS)
    rise, fall = osc.edge_times(t, v, VDD, T, 5 * T)
    assert rise == pytest.approx(8 * PS, abs=0.05 * PS)
    assert fall == pytest.approx(16 * PS, abs=0.05 * PS)
    rise2, fall2 = osc.edge_times(t, VDD - v, VDD, T, 5 * T)
    assert (rise2, fall2) == (pytest.approx(fall), pytest.approx(rise))


def test_edge_times_refuse_a_window_without_edges():
    t = grid(6 * T)
    v = trapezoid(t, T, 0.5 * T, 10 * PS, 20 * PS)
    with pytest.raises(ValueError):
        osc.edge_times(t, v, VDD, 0.2 * T, 0.3 * T)
    with pytest.raises(ValueError):
        osc.edge_times(t, np.full(t.size, VDD / 2), VDD, T, 5 * T)


# ---- a seed's start -------------------------------------------------------------------------

def nominal_of(duty, off, vtn, vmid=0.35):
    state = {"xdcc.s1": 0.35, "xdcc.sen": 0.35, "xdcc.vmid": vmid, "vtn": vtn, "vtp": vtn}
    return {"duty": duty, "off": off, "state": state}


def test_seed_start_moves_the_trim_by_the_seed_offset():
    # 45% source: 45.0 off, 50.0 on at VTN 0.30 (gain -100 points a volt); a seed 1 point
    # higher with DCCEN low needs VTN 10 mV higher, one 1 point lower 10 mV lower
    nominal = nominal_of(50.0, 45.0, 0.30)
    up = dcc.seed_start(nominal, 46.0)
    down = dcc.seed_start(nominal, 44.0)
    assert up["vtn"] == pytest.approx(0.31)
    assert up["vtp"] == pytest.approx(0.31)
    assert down["vtn"] == pytest.approx(0.29)
    assert up["xdcc.sen"] == nominal["state"]["xdcc.sen"]
    assert nominal["state"]["vtn"] == 0.30


def test_seed_start_other_side_of_neutral():
    # 55% source: 55.0 off, 50.0 on at VTN 0.40: the same gain, the same sense
    nominal = nominal_of(50.0, 55.0, 0.40)
    assert dcc.seed_start(nominal, 56.0)["vtn"] == pytest.approx(0.41)


def test_seed_start_near_neutral_and_clipped():
    assert dcc.seed_start(nominal_of(50.0, 49.9, 0.352), 52.0)["vtn"] == 0.352
    assert dcc.seed_start(nominal_of(50.0, 45.0, 0.30), 70.0)["vtn"] == \
        pytest.approx(0.30 + dcc.MOVE_MAX)


def test_seed_start_refuses_a_trim_of_the_wrong_sense():
    with pytest.raises(ValueError):
        dcc.seed_start(nominal_of(50.0, 55.0, 0.30), 56.0)

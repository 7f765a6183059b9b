"""Tests of the osc bench's measuring window and period reader on signals with known
answers."""
import numpy as np
import pytest

from autssp import bench_osc as osc

PS = 1e-12
NS = 1e-9
VDD = 0.7


def ring(t, period, delay=0.0):
    """A square wave of `period` with 1 ps linear edges, low until `delay`."""
    phase = np.mod(t - delay, period) / period
    v = VDD * np.clip(np.minimum(phase * period, (0.5 - phase) * period) / PS + 0.5, 0, 1)
    return np.where(t < delay, 0.0, v)


# ---- measuring window ----------------------------------------------------------------------

def test_window_at_the_highest_level():
    lo, hi = osc.window(osc.V_HIGH, 50 * PS)
    assert lo == pytest.approx(osc.START_TIME)
    assert hi - lo == pytest.approx(osc.WINDOW * 50 * PS)


@pytest.mark.parametrize("vc", [osc.V_LOW, osc.V_MID])
def test_window_below_the_highest_level_settles(vc):
    lo, _ = osc.window(vc, 100 * PS, settle=0.45 * NS)
    assert lo == pytest.approx(0.45 * NS)
    lo, _ = osc.window(vc, 100 * PS)
    assert lo == pytest.approx(osc.STEP_TIME)


def test_window_of_slow_bands_in_cycles():
    p = 900 * PS
    for vc in (osc.V_LOW, osc.V_HIGH):
        lo, hi = osc.window(vc, p)
        assert lo == pytest.approx(osc.START_CYCLES * p)
        assert hi == pytest.approx((osc.START_CYCLES + osc.WINDOW) * p)


# ---- period reader --------------------------------------------------------------------------

@pytest.mark.parametrize("period", [54 * PS, 123.4 * PS, 760 * PS])
@pytest.mark.parametrize("offset", [0.0, 0.3, 0.77])
def test_level_period_reads_the_period(period, offset):
    t = np.arange(0, 12 * period, period / 300)
    v = ring(t, period, delay=offset * period)
    lo, hi = 4 * period, (4 + osc.WINDOW) * period
    assert osc.level_period(t, v, VDD / 2, lo, hi) == pytest.approx(period, rel=1e-4)


def test_level_period_takes_the_first_periods_in_the_window():
    t = np.arange(0, 2 * NS, 0.2 * PS)
    v = np.where(t < 1 * NS, ring(t, 100 * PS), ring(t, 120 * PS, delay=1 * NS))
    assert osc.level_period(t, v, VDD / 2, 0.5 * NS, 0.75 * NS) == pytest.approx(100 * PS,
                                                                                 rel=1e-4)
    assert osc.level_period(t, v, VDD / 2, 1.2 * NS, 1.5 * NS) == pytest.approx(120 * PS,
                                                                                 rel=1e-4)


def test_level_period_none_without_a_whole_period():
    t = np.arange(0, 1 * NS, 0.2 * PS)
    v = ring(t, 100 * PS)
    assert osc.level_period(t, v, VDD / 2, 0.31 * NS, 0.44 * NS) is None
    assert osc.level_period(t, np.zeros_like(t), VDD / 2, 0, 1 * NS) is None
    assert osc.level_period(t, np.full_like(t, VDD), VDD / 2, 0, 1 * NS) is None


def test_level_period_takes_the_pair_that_ends_first():
    # the falling edge at 352 ps is 2 ps late: the falls' pair (250, 352) ends before the
    # rises' pair (300, 400), so the period read is 100 ps + 2 ps
    t = np.arange(0, 1 * NS, 0.1 * PS)
    v = ring(t, 100 * PS)
    late = (t > 350 * PS) & (t < 352 * PS)
    v[late] = VDD
    assert osc.level_period(t, v, VDD / 2, 245 * PS, 410 * PS) == pytest.approx(102 * PS,
                                                                                 rel=1e-3)
    # rises alone in the window
    assert osc.level_period(t, v, VDD / 2, 290 * PS, 410 * PS) == pytest.approx(100 * PS,
                                                                                 rel=1e-3)


@pytest.mark.parametrize("code, share", [(0, 1), (31, 1), (32, 0.5), (47, 0.5), (48, 0.25),
                                         (62, 1 / 32), (63, 0)])
def test_step_time_follows_the_largest_leg_on(code, share):
    assert osc.step_time(code) == pytest.approx(osc.STEP_TIME * share)

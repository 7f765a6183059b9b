import math

import numpy as np

from autssp import false_lol


def test_window_tail_matches_binomial_for_equal_cycles():
    p = 0.05
    tail = false_lol.window_tail(np.full(200, p))
    first_reach = (p * (1 - p) * math.comb(31, 7) * p ** 7 * (1 - p) ** 24)
    assert np.allclose(tail, first_reach, rtol=1e-9)


def test_window_tail_needs_a_low_at_the_end():
    p = np.full(100, 0.2)
    p[70] = 0.0
    assert false_lol.window_tail(p)[70 - 32] == 0.0


def test_events_count_each_rise_to_eight_once():
    low = np.zeros(400, dtype=bool)
    low[10:20] = True                 # one run of ten
    low[100:104] = low[120:124] = True   # 4 + 4 within 32 cycles
    low[200:204] = low[240:244] = True   # 4 + 4, 40 cycles apart
    assert false_lol.events(low) == 2


def test_late_threshold_reads_the_held_curve():
    params = false_lol.Params.from_json(false_lol.PARAMS)
    theta = false_lol.late_threshold(params, 7.75e9)
    threshold = params.vdd / 2 - params.vsok_window
    assert abs(params.held(theta, 7.75e9) - threshold) < 1e-6
    assert params.held(theta + 1e-12, 7.75e9) < threshold < params.held(theta - 1e-12, 7.75e9)

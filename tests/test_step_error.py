"""Tests of measure.step_error_pct: known pairs, a factor of 2, swapped arguments, garbled
and short input."""
import numpy as np
import pytest

from autssp.measure import step_error_pct

PS = 1e-12
STEP = 20 * PS
K = np.arange(60)
# two damped responses to a 20 ps step: the second rings a little more
MODEL = STEP * np.exp(-K / 8.0)
TRANSISTOR = STEP * np.exp(-K / 8.0) * np.cos(K / 12.0)


def worst_gap(a, b):
    return max(abs(x - y) for x, y in zip(a[:40], b[:40]))


def test_known_pair():
    want = 100 * worst_gap(MODEL, TRANSISTOR) / STEP
    assert step_error_pct(MODEL, TRANSISTOR, STEP) == pytest.approx(want, rel=1e-12)


def test_constant_offset():
    # a model 3 ps above the transistors throughout: 15% of a 20 ps step
    assert step_error_pct(TRANSISTOR + 3 * PS, TRANSISTOR, STEP) == pytest.approx(15.0)


def test_identical_is_zero():
    assert step_error_pct(MODEL, MODEL.copy(), STEP) == 0.0


def test_factor_of_two():
    # a model twice the transistors' response differs by the whole response: 100% at k = 0
    assert step_error_pct(2 * MODEL, MODEL, STEP) == pytest.approx(100.0)
    assert step_error_pct(MODEL, TRANSISTOR, 2 * STEP) == pytest.approx(
        step_error_pct(MODEL, TRANSISTOR, STEP) / 2)


def test_swapped_trajectories_and_step_sign():
    a = step_error_pct(MODEL, TRANSISTOR, STEP)
    assert step_error_pct(TRANSISTOR, MODEL, STEP) == pytest.approx(a)
    assert step_error_pct(-MODEL, -TRANSISTOR, -STEP) == pytest.approx(a)


def test_step_in_the_wrong_place_raises():
    with pytest.raises(ValueError):
        step_error_pct(STEP, MODEL, TRANSISTOR)
    with pytest.raises(ValueError):
        step_error_pct(MODEL, STEP, TRANSISTOR)


def test_only_the_first_40_cycles_count():
    late = TRANSISTOR.copy()
    late[40:] += 50 * PS
    assert step_error_pct(MODEL, late, STEP) == pytest.approx(
        step_error_pct(MODEL, TRANSISTOR, STEP))
    early = TRANSISTOR.copy()
    early[39] += 50 * PS
    assert step_error_pct(MODEL, early, STEP) > 200


def test_unequal_lengths_use_the_common_40():
    assert step_error_pct(MODEL[:40], TRANSISTOR, STEP) == pytest.approx(
        step_error_pct(MODEL, TRANSISTOR, STEP))


@pytest.mark.parametrize("model, transistor, step", [
    (MODEL[:39], TRANSISTOR, STEP),                       # short
    (MODEL, TRANSISTOR[:10], STEP),
    (MODEL, TRANSISTOR, 0.0),                             # no step
    (np.where(K == 5, np.nan, MODEL), TRANSISTOR, STEP),  # NaN
    (MODEL, np.where(K == 7, np.inf, TRANSISTOR), STEP),
    (MODEL, TRANSISTOR, np.nan),
    (MODEL, TRANSISTOR, "20p"),                           # text
    (["a"] * 40, TRANSISTOR, STEP),
    (MODEL, None, STEP),
    (np.vstack([MODEL, MODEL]), TRANSISTOR, STEP),        # 2-D
    (MODEL, TRANSISTOR, True),
])
def test_garbled_raises(model, transistor, step):
    with pytest.raises(ValueError):
        step_error_pct(model, transistor, step)

"""Tests of measure.tail_error_pct: known pairs, offsets, scaling, the window, and garbled
input."""
import numpy as np
import pytest

from autssp.measure import tail_error_pct

PS = 1e-12
K = np.arange(44)
LOCK = 2.1 * PS
# a tail that rings with period 2 and decays by 0.9 a cycle, as the fast corner's does
RING = LOCK + 0.4 * PS * (-0.9) ** K
# a tail that settles at once
FLAT = np.full(K.size, LOCK)


def excursion(b):
    tail = b[6:40] - np.mean(b[24:40])
    return np.max(np.abs(tail))


def test_known_pair():
    other = LOCK + 0.4 * PS * (-0.7) ** K
    a, b = other[6:40] - np.mean(other[24:40]), RING[6:40] - np.mean(RING[24:40])
    want = 100 * np.max(np.abs(a - b)) / excursion(RING)
    assert tail_error_pct(other, RING) == pytest.approx(want, rel=1e-12)


def test_identical_is_zero_and_a_flat_model_reads_100():
    assert tail_error_pct(RING, RING.copy()) == 0.0
    # a flat model misses the whole tail; its mean over cycles 24-39 is the lock value
    flat_vs_ring = tail_error_pct(FLAT, RING)
    assert flat_vs_ring == pytest.approx(100.0, rel=1e-3)


def test_static_offset_does_not_count():
    assert tail_error_pct(RING + 3 * PS, RING) == pytest.approx(0.0, abs=1e-9)


def test_a_fifth_more_swing_reads_20():
    assert tail_error_pct(LOCK + 1.2 * (RING - LOCK), RING) == pytest.approx(20.0, rel=2e-3)


def test_opposite_phase_reads_200():
    assert tail_error_pct(LOCK - (RING - LOCK), RING) == pytest.approx(200.0, rel=2e-3)


def test_only_cycles_6_to_39_count():
    early = RING.copy()
    early[:6] += 20 * PS
    late = RING.copy()
    late[40:] += 20 * PS
    assert tail_error_pct(early, RING) == pytest.approx(0.0, abs=1e-9)
    assert tail_error_pct(late, RING) == pytest.approx(0.0, abs=1e-9)
    inside = RING.copy()
    inside[10] += 1 * PS
    assert tail_error_pct(inside, RING) > 100


def test_sign_and_scale_free():
    other = LOCK + 0.4 * PS * (-0.7) ** K
    a = tail_error_pct(other, RING)
    assert tail_error_pct(-other, -RING) == pytest.approx(a)
    assert tail_error_pct(other * 1e12, RING * 1e12) == pytest.approx(a)


@pytest.mark.parametrize("model, transistor", [
    (RING[:39], RING),                                    # short
    (RING, RING[:20]),
    (RING, FLAT),                                         # no excursion
    (np.where(K == 8, np.nan, RING), RING),               # NaN
    (RING, np.where(K == 9, np.inf, RING)),
    (["a"] * 40, RING),                                   # text
    (RING, None),
    (np.vstack([RING, RING]), RING),                      # 2-D
])
def test_garbled_raises(model, transistor):
    with pytest.raises(ValueError):
        tail_error_pct(model, transistor)

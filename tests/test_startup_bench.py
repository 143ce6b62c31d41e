import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
import startup_bench  # noqa: E402

RING = 200e-12
RELEASE = 2e-9


def ring_edges(stop=20e-9):
    return np.arange(0.1e-9, stop, RING)


def test_fb_at_ring_over_n_passes():
    fb = RELEASE + 0.3e-9 + 10 * RING * np.arange(5)
    assert startup_bench.fb_ok(fb, ring_edges(), 10, RELEASE) == 1


def test_fb_at_twice_or_half_the_rate_fails():
    for period in (5 * RING, 20 * RING):
        fb = RELEASE + 0.3e-9 + period * np.arange(5)
        assert startup_bench.fb_ok(fb, ring_edges(), 10, RELEASE) == 0


def test_six_percent_off_fails_and_four_percent_passes_either_way():
    for scale, expected in ((1.06, 0), (0.94, 0), (1.04, 1), (0.96, 1)):
        fb = RELEASE + 0.3e-9 + 10 * RING * scale * np.arange(5)
        assert startup_bench.fb_ok(fb, ring_edges(), 10, RELEASE) == expected


def test_one_bad_period_among_good_ones_fails_in_either_place():
    good = 10 * RING * np.ones(4)
    for k in (0, 3):
        periods = good.copy()
        periods[k] *= 1.5
        fb = RELEASE + 0.3e-9 + np.concatenate(([0.0], np.cumsum(periods)))
        assert startup_bench.fb_ok(fb, ring_edges(), 10, RELEASE) == 0


def test_fb_stuck_or_toggling_only_before_release_fails():
    assert startup_bench.fb_ok([], ring_edges(), 10, RELEASE) == 0
    early = RELEASE - 0.1e-9 - 2 * RING * np.arange(5)[::-1]
    assert startup_bench.fb_ok(early[early > 0], ring_edges(), 10, RELEASE) == 0


def test_too_few_fb_cycles_fails():
    fb = RELEASE + 0.3e-9 + 10 * RING * np.arange(startup_bench.FB_CYCLES)
    assert startup_bench.fb_ok(fb, ring_edges(), 10, RELEASE) == 0


def test_dead_ring_fails():
    fb = RELEASE + 0.3e-9 + 10 * RING * np.arange(5)
    assert startup_bench.fb_ok(fb, [0.1e-9], 10, RELEASE) == 0


def test_garbled_edges_raise():
    with pytest.raises(measure.MeasureError):
        startup_bench.fb_ok([3e-9, 2.9e-9, 5e-9], ring_edges(), 10, RELEASE)
    with pytest.raises(measure.MeasureError):
        startup_bench.fb_ok([3e-9, np.nan], ring_edges(), 10, RELEASE)


def drifting_ring(first=76e-12, last=98e-12, count=120):
    """Ring rises whose period grows linearly from first to last, as the ring slows while its filtered gate charges."""
    return 0.1e-9 + np.concatenate(([0.0], np.cumsum(np.linspace(first, last, count - 1))))


def test_drifting_ring_with_a_right_divider_passes():
    ring = drifting_ring()
    after = np.nonzero(ring > RELEASE)[0][0]
    fb = ring[after + 3::10][:5] + 15e-12
    assert startup_bench.fb_ok(fb, ring, 10, RELEASE) == 1


def test_drifting_ring_with_one_count_dropped_or_added_fails():
    ring = drifting_ring()
    after = np.nonzero(ring > RELEASE)[0][0]
    for change in (-1, 1):
        steps = [10, 10, 10 + change, 10]
        fb = ring[after + 3 + np.concatenate(([0], np.cumsum(steps)))] + 15e-12
        assert startup_bench.fb_ok(fb, ring, 10, RELEASE) == 0

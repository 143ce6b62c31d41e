import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import characterise  # noqa: E402
import ring_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 200e-12


def taps(shifts=None, cycles=6):
    """Rising edges of ten taps spaced by a tenth of a period, each shifted by shifts[i]."""
    shifts = shifts or {}
    return [np.arange(cycles) * PERIOD + i * PERIOD / 10 + shifts.get(i, 0.0) for i in range(10)]


# band overlap

def test_overlap_known_answer():
    lows, highs = [4.0, 3.0, 2.0], [6.0, 4.5, 3.2]
    assert ring_bench.band_overlap(lows, highs) == pytest.approx(0.2 / 1.2)


def test_overlap_worst_pair_in_either_place():
    first = ring_bench.band_overlap([4.0, 3.0, 2.0], [5.5, 4.2, 3.5])
    last = ring_bench.band_overlap([4.0, 3.0, 2.0], [6.0, 4.5, 3.2])
    assert first == pytest.approx(0.2 / 1.2)
    assert last == pytest.approx(0.2 / 1.2)


def test_overlap_uses_narrower_span():
    assert ring_bench.band_overlap([3.0, 2.0], [5.0, 3.5]) == pytest.approx(0.5 / 1.5)


def test_gap_between_bands_is_negative():
    assert ring_bench.band_overlap([3.0, 1.0], [4.0, 2.5]) == pytest.approx(-0.5 / 1.0)


@pytest.mark.parametrize("lows, highs", [
    ([4.0, 3.0], [6.0]),
    ([4.0], [6.0]),
    ([4.0, 3.0], [6.0, np.nan]),
    ([4.0, 3.0], [3.5, 4.5]),
    ([3.0, 4.0], [4.5, 6.0]),
    ([4.0, 3.0], [4.0, 4.5]),
])
def test_overlap_rejects_garbled_bands(lows, highs):
    with pytest.raises(MeasureError):
        ring_bench.band_overlap(lows, highs)


# phase spacing

def test_even_taps_have_no_spacing_error():
    assert characterise.phase_spacing_error(taps(), PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_one_late_tap_known_answer():
    assert characterise.phase_spacing_error(taps({3: 3e-12}), PERIOD) == pytest.approx(0.15)


def test_worst_tap_in_either_place():
    early = characterise.phase_spacing_error(taps({1: 1e-12, 7: 3e-12}), PERIOD)
    late = characterise.phase_spacing_error(taps({1: 3e-12, 7: 1e-12}), PERIOD)
    assert early == pytest.approx(0.15)
    assert late == pytest.approx(0.15)


def test_wrap_from_last_tap_to_first_is_checked():
    assert characterise.phase_spacing_error(taps({0: 4e-12}), PERIOD) == pytest.approx(0.2)


def test_reversed_order_fails():
    edges = taps()[::-1]
    assert characterise.phase_spacing_error(edges, PERIOD) == pytest.approx(8.0)


def test_spacing_rejects_missing_taps():
    with pytest.raises(MeasureError):
        characterise.phase_spacing_error(taps()[:9], PERIOD)
    edges = taps()
    edges[4] = np.array([])
    with pytest.raises(MeasureError):
        characterise.phase_spacing_error(edges, PERIOD)


# gain against the secant

def test_straight_line_has_no_gain_error():
    v = [0.2, 0.3, 0.4, 0.5, 0.6]
    assert ring_bench.gain_error(v, [2 + 10 * x for x in v], 0.3, 0.6) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_known_answer_both_orders():
    v = [0.3, 0.4, 0.5, 0.6]
    assert ring_bench.gain_error(v, [1.0, 2.0, 3.0, 5.0], 0.3, 0.6) == pytest.approx(50.0)
    assert ring_bench.gain_error(v, [1.0, 3.0, 4.0, 5.0], 0.3, 0.6) == pytest.approx(50.0)


def test_gain_error_picks_low_slope():
    v = [0.3, 0.4, 0.5, 0.6]
    assert ring_bench.gain_error(v, [1.0, 2.5, 3.5, 5.0], 0.3, 0.6) == pytest.approx(25.0)


def test_points_outside_the_window_are_ignored():
    v = [0.2, 0.3, 0.4, 0.5, 0.6]
    assert ring_bench.gain_error(v, [-9.0, 1.0, 2.0, 3.0, 4.0], 0.3, 0.6) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("v, f, low, high", [
    ([0.3, 0.4, 0.5], [3.0, 2.0, 1.0], 0.3, 0.5),
    ([0.3, 0.5, 0.4], [1.0, 2.0, 3.0], 0.3, 0.4),
    ([0.3, 0.4, 0.5], [1.0, 2.0, 3.0], 0.3, 0.55),
    ([0.3, 0.4, 0.5], [1.0, np.nan, 3.0], 0.3, 0.5),
    ([0.3, 0.4, 0.5], [1.0, 2.0], 0.3, 0.5),
    ([0.3, 0.4, 0.5], [1.0, 2.0, 3.0], 0.3, 0.4),
])
def test_gain_error_rejects_garbled_input(v, f, low, high):
    with pytest.raises(MeasureError):
        ring_bench.gain_error(v, f, low, high)


# segment frequency

def test_segment_frequency_known_answer():
    assert ring_bench.segment_frequency(np.arange(5) * PERIOD) == pytest.approx(5e9)


def test_segment_frequency_needs_steady_edges():
    with pytest.raises(MeasureError):
        ring_bench.segment_frequency(np.arange(2) * PERIOD)
    with pytest.raises(MeasureError):
        ring_bench.segment_frequency(np.array([0.0, 1.0, 2.0, 4.0]) * PERIOD)


def test_tap_frequency_known_answer():
    period = 200e-12
    taps = [np.array([i * period / 10, i * period / 10 + period]) for i in range(10)]
    assert characterise.tap_frequency(taps) == pytest.approx(5e9)
    taps = [np.array([i * 400e-12 / 10]) for i in range(10)] + []
    taps[0] = np.append(taps[0], 400e-12)
    assert characterise.tap_frequency(taps) == pytest.approx(2.5e9)


def test_tap_frequency_needs_a_period_of_ten_taps():
    with pytest.raises(MeasureError):
        characterise.tap_frequency([np.array([i * 20e-12]) for i in range(10)])
    with pytest.raises(MeasureError):
        characterise.tap_frequency([np.array([0.0])] * 9)
    bunched = [np.array([0.0, 1e-12 * (i + 1)]) for i in range(10)]
    with pytest.raises(MeasureError):
        characterise.tap_frequency(bunched)


# in-band gain, count difference and bank step

def test_band_gain_known_answer():
    gains = ring_bench.band_gains([4.0e9, 2.0e9], [5.0e9, 2.4e9], 0.25, 0.45)
    assert gains == pytest.approx([1.0e9 / 0.2 / 4.5e9, 0.4e9 / 0.2 / 2.2e9])


def test_band_gain_catches_a_factor_of_two_and_a_swapped_tap():
    single = ring_bench.band_gains([4.0e9], [5.0e9], 0.25, 0.45)[0]
    double = ring_bench.band_gains([4.0e9], [5.0e9], 0.25, 0.35)[0]
    swapped = ring_bench.band_gains([5.0e9], [4.0e9], 0.25, 0.45)[0]
    assert double == pytest.approx(2 * single)
    assert swapped == pytest.approx(-single)


def test_gain_extremes_in_either_place():
    first = ring_bench.band_gains([4.0e9, 3.0e9, 2.0e9], [5.0e9, 3.3e9, 2.4e9], 0.2, 0.4)
    last = ring_bench.band_gains([2.0e9, 3.0e9, 4.0e9], [2.4e9, 3.3e9, 5.0e9], 0.2, 0.4)
    assert np.argmax(first) == 0 and np.argmin(first) == 1
    assert np.argmax(last) == 2 and np.argmin(last) == 1
    assert max(first) == max(last) == pytest.approx(1.0 / 0.2 / 4.5)
    assert min(first) == min(last) == pytest.approx(0.3 / 0.2 / 3.15)


@pytest.mark.parametrize("lows, highs, v_low, v_high", [
    ([4.0e9, 2.0e9], [5.0e9], 0.25, 0.45),
    ([], [], 0.25, 0.45),
    ([4.0e9, np.nan], [5.0e9, 2.4e9], 0.25, 0.45),
    ([4.0e9, 0.0], [5.0e9, 2.4e9], 0.25, 0.45),
    ([4.0e9, 2.0e9], [5.0e9, 2.4e9], 0.45, 0.25),
    ([4.0e9, 2.0e9], [5.0e9, 2.4e9], 0.25, 0.25),
])
def test_band_gain_rejects_garbled_input(lows, highs, v_low, v_high):
    with pytest.raises(MeasureError):
        ring_bench.band_gains(lows, highs, v_low, v_high)


def test_count_difference_known_answer():
    # a 20 % rise about f_mid over 512 cycles is 102.4 counts; the smaller band sets the figure
    assert ring_bench.count_difference([4.5e9, 2.2e9], [5.5e9, 2.5e9]) == pytest.approx(512 * 0.3 / 2.35)
    assert ring_bench.count_difference([2.2e9, 4.5e9], [2.5e9, 5.5e9]) == pytest.approx(512 * 0.3 / 2.35)
    assert ring_bench.count_difference([4.5e9], [5.5e9], cycles=256) == pytest.approx(256 * 0.2)


def test_count_difference_rejects_missing_band():
    with pytest.raises(MeasureError):
        ring_bench.count_difference([4.5e9, 2.2e9], [5.5e9])


def test_step_span_ratio_known_answer():
    # steps 1.25 - 1 and 1.2 - 1 at the bottom, 1.2 - 1 and 1.25 - 1 at the top; spans 0.5, 0.5 and 0.5625
    lows, highs = [5.0, 4.0, 3.2], [7.5, 6.0, 4.8]
    assert ring_bench.step_span_ratio(lows, highs) == pytest.approx(0.25 / 0.5)


def test_step_span_ratio_worst_in_either_place():
    fast = ring_bench.step_span_ratio([6.0, 4.0, 3.5], [8.0, 6.0, 5.0])
    slow = ring_bench.step_span_ratio([6.0, 5.0, 10.0 / 3], [8.0, 7.0, 5.0])
    assert fast == pytest.approx(0.5 / (8.0 / 6.0 - 1))
    assert slow == pytest.approx(0.5 / (8.0 / 6.0 - 1))


@pytest.mark.parametrize("lows, highs", [
    ([5.0, 4.0], [7.5]),
    ([4.0, 5.0], [6.0, 7.5]),
    ([5.0, 4.0], [7.5, np.inf]),
    ([5.0, -4.0], [7.5, 6.0]),
])
def test_step_span_ratio_rejects_garbled_bands(lows, highs):
    with pytest.raises(MeasureError):
        ring_bench.step_span_ratio(lows, highs)


def test_step_tap_ratio_known_answer():
    # steps 0.25 and 0.2 at vref_lo, 0.2 and 0.25 at vref_hi; tap spans 0.5, 0.5 and 0.5625
    lows, highs = [5.0, 4.0, 3.2], [7.5, 6.0, 4.8]
    assert ring_bench.step_tap_ratio(lows, highs) == pytest.approx(0.25 / 0.5, rel=1e-12)


def test_step_tap_ratio_takes_the_spans_of_the_two_bands_it_joins():
    # band 0's narrow span (0.2) sits beside a small step, and the large step (9.5 / 7 - 1) joins bands 1 and 2,
    # whose narrower span is band 1's 11.9 / 9.5 - 1: the figure is that pair's, not the largest step over the
    # narrowest span anywhere
    lows, highs = [10.0, 9.5, 7.0], [12.0, 11.9, 9.8]
    large = 9.5 / 7.0 - 1
    assert ring_bench.step_tap_ratio(lows, highs) == pytest.approx(large / (11.9 / 9.5 - 1), rel=1e-12)
    assert ring_bench.step_tap_ratio(lows, highs) < large / 0.2


def test_step_tap_ratio_worst_in_either_order():
    first = ring_bench.step_tap_ratio([6.0, 4.0, 3.5], [8.0, 6.0, 5.0])
    last = ring_bench.step_tap_ratio([6.0, 5.25, 3.5], [8.0, 7.0, 5.0])
    assert first == pytest.approx(0.5 / min(8.0 / 6.0 - 1, 0.5), rel=1e-12)
    assert last == pytest.approx(0.5 / min(7.0 / 5.25 - 1, 5.0 / 3.5 - 1), rel=1e-12)


@pytest.mark.parametrize("lows, highs", [
    ([5.0, 4.0], [7.5]),
    ([4.0, 5.0], [6.0, 7.5]),
    ([5.0, 4.0], [7.5, np.nan]),
    ([5.0, -4.0], [7.5, 6.0]),
])
def test_step_tap_ratio_rejects_garbled_bands(lows, highs):
    with pytest.raises(MeasureError):
        ring_bench.step_tap_ratio(lows, highs)


# run plan and figures

def test_plan_holds_every_band_at_both_taps_and_window_ends():
    vdd = 0.7
    settings = ring_bench.plan(vdd)
    low, top = characterise.window(vdd)
    for vctrl in (low, ring_bench.REF_LOW * vdd, ring_bench.REF_HIGH * vdd, top):
        assert sorted(b for b, v in settings if np.isclose(v, vctrl)) == list(range(ring_bench.BANDS))
    steps = [abs(b - a) for (_, a), (_, b) in zip(settings, settings[1:])]
    assert sum(step > 0.05 for step in steps) == 4


def test_taps_lie_40_mv_inside_the_window_at_every_supply():
    for vdd in (0.665, 0.70, 0.735):
        low, top = characterise.window(vdd)
        ref_low, ref_high = ring_bench.taps(vdd)
        assert ref_low >= low + 0.040 and ref_high <= top - 0.040


def synthetic_run(gain=0.7, vdd=0.7):
    """Frequencies of a ring whose bands are 12 % apart and whose frequency rises as exp(gain v)."""
    settings = ring_bench.plan(vdd)
    frequencies = [6.5e9 / 1.12 ** band * np.exp(gain * (v - 0.35)) for band, v in settings]
    return settings, frequencies


def test_figures_of_a_known_ring():
    where = ring_bench.common.Point("tt", "tt", 0.7, 25.0, {"wire": 1})
    settings, frequencies = synthetic_run()
    result = ring_bench.figures(where, settings, frequencies, 0.02)
    ref_low, ref_high = ring_bench.taps(0.7)
    expected = 2 * np.tanh(0.7 * (ref_high - ref_low) / 2) / (ref_high - ref_low)
    assert result["gain_min"] == pytest.approx(expected) and result["gain_max"] == pytest.approx(expected)
    assert result["count_diff_min"] == pytest.approx(512 * expected * (ref_high - ref_low))
    low, top = characterise.window(0.7)
    assert result["step_span_ratio"] == pytest.approx(0.12 / (np.exp(0.7 * (top - low)) - 1))
    assert result["cal_high_ghz"] == pytest.approx(6.5 * np.exp(0.7 * (ref_high - 0.35)))
    assert result["cal_low_ghz"] == pytest.approx(6.5 / 1.12 ** 15 * np.exp(0.7 * (ref_low - 0.35)))


def test_figures_fail_on_a_missing_segment():
    where = ring_bench.common.Point("tt", "tt", 0.7, 25.0, {"wire": 1})
    settings, frequencies = synthetic_run()
    with pytest.raises(MeasureError):
        ring_bench.figures(where, settings[1:], frequencies[1:], 0.02)


def test_segments_shrink_with_the_corners_speed():
    slow = characterise.segment_length(15, 0.18, speed=1.0) - characterise.SETTLE
    fast = characterise.segment_length(15, 0.18, speed=1.5) - characterise.SETTLE
    assert slow == pytest.approx(1.5 * fast)
    assert characterise.expected_frequency(0, 0.51, 1.35) == pytest.approx(1.35 * 4.4e9)

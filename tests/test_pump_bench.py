import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import pump_bench  # noqa: E402
from pump_bench import CheckError  # noqa: E402

PERIOD = 4e-9
STEP = 1e-12


def pulse(time, start, width, high=0.7, edge=20e-12):
    """Trapezoid from 0 to high whose half-height crossings lie at start and start + width."""
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return high * (rise - fall)


def pulse_train(time, starts, widths):
    return sum(pulse(time, start, width) for start, width in zip(starts, widths))


def test_step_currents_known_means():
    time = np.arange(0, 12e-9 + STEP, STEP)
    current = np.where(time < 6e-9, 300e-6, -150e-6)
    means = pump_bench.step_currents(time, current, [0, 6e-9], 6e-9)
    assert means == pytest.approx([300e-6, -150e-6], rel=1e-3)


def test_step_currents_use_second_half_only():
    time = np.arange(0, 6e-9 + STEP, STEP)
    current = np.where(time < 3e-9, 1e-3, 100e-6)
    assert pump_bench.step_currents(time, current, [0], 6e-9)[0] == pytest.approx(100e-6, rel=1e-3)


def test_step_currents_reject_step_beyond_run():
    time = np.arange(0, 6e-9, STEP)
    with pytest.raises(CheckError):
        pump_bench.step_currents(time, np.ones_like(time), [4e-9], 6e-9)


def test_step_currents_reject_garbled_current():
    time = np.arange(0, 6e-9, STEP)
    current = np.ones_like(time)
    current[100] = np.nan
    with pytest.raises(CheckError):
        pump_bench.step_currents(time, current, [0], 6e-9)
    with pytest.raises(CheckError):
        pump_bench.step_currents(time, current[:-1], [0], 6e-9)


def test_mismatch_known_answer():
    assert pump_bench.mismatch_pct([103.0], [97.0]) == pytest.approx(6.0)
    assert pump_bench.mismatch_pct([100.0], [100.0]) == pytest.approx(0.0)


def test_mismatch_takes_worst_point_in_both_orders():
    up = [100.0, 104.0, 100.0]
    down = [100.0, 100.0, 101.0]
    assert pump_bench.mismatch_pct(up, down) == pytest.approx(200 * 4 / 204)
    assert pump_bench.mismatch_pct(down, up) == pytest.approx(200 * 4 / 204)
    assert pump_bench.mismatch_pct(up[::-1], down[::-1]) == pytest.approx(200 * 4 / 204)


def test_mismatch_ignores_sign_of_down_current():
    assert pump_bench.mismatch_pct([100.0], [-98.0]) == pytest.approx(pump_bench.mismatch_pct([100.0], [98.0]))


@pytest.mark.parametrize("up, down", [([], []), ([100.0], [100.0, 99.0]), ([100.0], [0.0]), ([np.nan], [100.0])])
def test_mismatch_rejects_bad_input(up, down):
    with pytest.raises(CheckError):
        pump_bench.mismatch_pct(up, down)


def test_cycle_charges_known_answer():
    time = np.arange(0, 3 * PERIOD, STEP)
    edges = np.array([1.5e-9, 1.5e-9 + PERIOD])
    current = np.where((time >= edges[0]) & (time < edges[0] + 50e-12), 320e-6, 0.0)
    current += np.where((time >= edges[1]) & (time < edges[1] + 50e-12), -160e-6, 0.0)
    charges = pump_bench.cycle_charges(time, current, edges, PERIOD)
    assert charges == pytest.approx([16e-15, -8e-15], rel=0.03)


def test_cycle_charges_reject_window_beyond_run():
    time = np.arange(0, PERIOD, STEP)
    with pytest.raises(CheckError):
        pump_bench.cycle_charges(time, np.zeros_like(time), [0.5e-9], PERIOD)


def test_reset_width_takes_shorter_pulse():
    time = np.arange(0, 2 * PERIOD, STEP)
    edges = np.array([1e-9, 1e-9 + PERIOD])
    up = pulse_train(time, edges, [80e-12, 100e-12])
    down = pulse_train(time, edges + [0, 20e-12], [95e-12, 80e-12])
    widths = pump_bench.reset_widths(time, up, down, 0.35, edges, PERIOD)
    assert widths == pytest.approx([80e-12, 80e-12], abs=0.2e-12)
    assert pump_bench.reset_widths(time, down, up, 0.35, edges, PERIOD) == pytest.approx(widths, abs=1e-15)


def test_reset_width_needs_one_pulse_each_side():
    time = np.arange(0, PERIOD, STEP)
    edges = np.array([1e-9])
    up = pulse(time, 1e-9, 80e-12)
    with pytest.raises(CheckError):
        pump_bench.reset_widths(time, up, np.zeros_like(time), 0.35, edges, PERIOD)


def test_paired_skew_known_answer_both_orders():
    first = np.array([1e-9, 5e-9])
    second = np.array([1.0015e-9, 4.997e-9])
    assert pump_bench.paired_skew(first, second, 50e-12) == pytest.approx(3e-12)
    assert pump_bench.paired_skew(second, first, 50e-12) == pytest.approx(3e-12)


def test_paired_skew_rejects_missing_partner():
    with pytest.raises(CheckError):
        pump_bench.paired_skew([1e-9, 5e-9], [1e-9], 50e-12)
    with pytest.raises(CheckError):
        pump_bench.paired_skew([], [1e-9], 50e-12)


def test_dead_zone_rising_charge():
    errors = np.arange(-20e-12, 21e-12, 5e-12)
    charges = 320e-6 * errors
    assert pump_bench.dead_zone(errors, charges, 20e-12) == pytest.approx(1.6e-15)


def test_dead_zone_flat_middle_fails_in_either_order():
    errors = np.arange(-20e-12, 21e-12, 5e-12)
    charges = 320e-6 * errors
    charges[4] = charges[3]
    assert pump_bench.dead_zone(errors, charges, 20e-12) <= 0
    assert pump_bench.dead_zone(errors[::-1], charges[::-1], 20e-12) <= 0


def test_dead_zone_reversed_sign_is_negative():
    errors = np.arange(-20e-12, 21e-12, 5e-12)
    assert pump_bench.dead_zone(errors, -320e-6 * errors, 20e-12) == pytest.approx(-1.6e-15)


def test_dead_zone_needs_full_span():
    errors = np.arange(0, 21e-12, 5e-12)
    with pytest.raises(CheckError):
        pump_bench.dead_zone(errors, 320e-6 * errors, 20e-12)
    with pytest.raises(CheckError):
        pump_bench.dead_zone(errors, 320e-6 * errors[:-1], 20e-12)


def test_sign():
    assert pump_bench.sign_ok(0.02, -0.03) == 1
    assert pump_bench.sign_ok(-0.02, 0.03) == 0
    assert pump_bench.sign_ok(0.02, 0.03) == 0
    with pytest.raises(CheckError):
        pump_bench.sign_ok(np.nan, -0.03)


def test_code_bits_most_significant_first():
    assert pump_bench.code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert pump_bench.code_bits(19) == [0, 1, 0, 0, 1, 1]
    with pytest.raises(CheckError):
        pump_bench.code_bits(64)


def test_window_ends():
    levels = pump_bench.window(0.7)
    assert levels[0] == pytest.approx(0.18)
    assert levels[-1] == pytest.approx(0.51)


def test_unit_current_known_answer():
    up = [23.4e-6, 24.3e-6, 25.0e-6, 25.5e-6, 25.9e-6]
    down = [23.5e-6, 24.3e-6, 24.6e-6, 25.4e-6, 25.7e-6]
    assert pump_bench.unit_current(up, down, 32) == pytest.approx(24.8e-6 / 32)
    assert pump_bench.unit_current(down, up, 32) == pytest.approx(24.8e-6 / 32)
    assert pump_bench.unit_current(up, [-value for value in down], 32) == pytest.approx(24.8e-6 / 32)


def test_unit_current_scales_with_code():
    up = down = [42e-6, 42e-6, 42e-6]
    assert pump_bench.unit_current(up, down, 56) == pytest.approx(0.75e-6)
    assert pump_bench.unit_current(up, down, 14) == pytest.approx(3e-6)


@pytest.mark.parametrize("up, down, code", [([1e-6, 2e-6], [1e-6, 2e-6], 32), ([1e-6], [1e-6, 2e-6, 3e-6], 32),
                                            ([1e-6], [np.nan], 32), ([0.0], [0.0], 32), ([1e-6], [1e-6], 0)])
def test_unit_current_rejects_bad_input(up, down, code):
    with pytest.raises(CheckError):
        pump_bench.unit_current(up, down, code)


def test_far_end_of_window():
    assert pump_bench.far_end(0.245, 0.7) == pytest.approx(0.51)
    assert pump_bench.far_end(0.448, 0.7) == pytest.approx(0.18)
    assert pump_bench.far_end(0.3325, 0.665) == pytest.approx(0.18)
    assert pump_bench.far_end(0.4, 0.665) == pytest.approx(0.18)


def test_far_end_rejects_tap_outside_window():
    with pytest.raises(CheckError):
        pump_bench.far_end(0.1, 0.7)
    with pytest.raises(CheckError):
        pump_bench.far_end(0.6, 0.7)


def exponential(time, start, target, initial, tau):
    return np.where(time < start, initial, target + (initial - target) * np.exp(-(time - start) / tau))


def test_settle_time_known_answer():
    time = np.arange(0, 400e-9, 10e-12)
    fast = exponential(time, 2e-9, 0.33, 0.18, 10e-9)
    slow = exponential(time, 2e-9, 0.33, 0.18, 20e-9)
    expected = 20e-9 * np.log(0.15 / 2e-3)
    assert pump_bench.settle_time(time, [fast, slow], 0.33, 2e-3, 2e-9) == pytest.approx(expected, abs=20e-12)
    assert pump_bench.settle_time(time, [slow, fast], 0.33, 2e-3, 2e-9) == pytest.approx(expected, abs=20e-12)
    falling = exponential(time, 2e-9, 0.245, 0.51, 20e-9)
    assert pump_bench.settle_time(time, [falling], 0.245, 2e-3, 2e-9) == pytest.approx(20e-9 * np.log(0.265 / 2e-3),
                                                                                        abs=20e-12)


def test_settle_time_counts_the_last_excursion():
    time = np.arange(0, 200e-9, 10e-12)
    wave = exponential(time, 2e-9, 0.33, 0.18, 5e-9)
    wave = wave + np.where((time > 100e-9) & (time < 110e-9), 5e-3, 0.0)
    assert pump_bench.settle_time(time, [wave], 0.33, 2e-3, 2e-9) == pytest.approx(108e-9, abs=0.05e-9)


def test_settle_time_none_when_it_stays_off():
    time = np.arange(0, 200e-9, 10e-12)
    wave = exponential(time, 2e-9, 0.336, 0.18, 5e-9)
    assert pump_bench.settle_time(time, [wave], 0.33, 2e-3, 2e-9) is None
    assert pump_bench.settle_time(time, [wave, wave - 6e-3], 0.33, 2e-3, 2e-9) is None


def test_settle_time_rejects_garbled_input():
    time = np.arange(0, 200e-9, 10e-12)
    wave = exponential(time, 2e-9, 0.33, 0.18, 5e-9)
    with pytest.raises(CheckError):
        pump_bench.settle_time(time, [wave[:-1]], 0.33, 2e-3, 2e-9)
    broken = wave.copy()
    broken[50] = np.nan
    with pytest.raises(CheckError):
        pump_bench.settle_time(time, [broken], 0.33, 2e-3, 2e-9)
    with pytest.raises(CheckError):
        pump_bench.settle_time(time, [wave], 0.33, 2e-3, 300e-9)
    with pytest.raises(CheckError):
        pump_bench.settle_time(time[::-1], [wave], 0.33, 2e-3, 2e-9)


def test_switch_on_time_known_answer():
    time = np.arange(0, 30e-9, 1e-12)
    rising = exponential(time, 1e-9, 25e-6, 0.0, 20e-12)
    falling = exponential(time, 1e-9, -25e-6, 0.0, 40e-12)
    assert pump_bench.switch_on_time(time, rising, 1e-9, 25e-6) == pytest.approx(20e-12 * np.log(10), abs=1.5e-12)
    assert pump_bench.switch_on_time(time, falling, 1e-9, -25e-6) == pytest.approx(40e-12 * np.log(10), abs=1.5e-12)


def test_switch_on_time_waits_out_the_feedthrough_spike():
    time = np.arange(0, 30e-9, 1e-12)
    current = exponential(time, 1e-9, 25e-6, 0.0, 20e-12)
    current = current + np.where((time > 1.09e-9) & (time < 1.1e-9), -40e-6, 0.0)
    assert pump_bench.switch_on_time(time, current, 1e-9, 25e-6) == pytest.approx(100e-12, abs=1.5e-12)


def test_switch_on_time_rejects_a_current_that_never_arrives():
    time = np.arange(0, 30e-9, 1e-12)
    current = exponential(time, 1e-9, 25e-6, 0.0, 20e-12)
    with pytest.raises(CheckError):
        pump_bench.switch_on_time(time, current, 1e-9, 40e-6)
    with pytest.raises(CheckError):
        pump_bench.switch_on_time(time, current, 1e-9, 0.0)
    with pytest.raises(CheckError):
        pump_bench.switch_on_time(time, current, 29e-9, 25e-6)
    with pytest.raises(CheckError):
        pump_bench.switch_on_time(time, current[:-1], 1e-9, 25e-6)


def test_step_currents_take_one_hold_a_step():
    time = np.arange(0, 20e-9 + STEP, STEP)
    current = np.where(time < 12e-9, np.where(time < 5e-9, 1e-3, 40e-6), np.where(time < 15e-9, 1e-3, -20e-6))
    means = pump_bench.step_currents(time, current, [0, 12e-9], [12e-9, 8e-9])
    assert means == pytest.approx([40e-6, -20e-6], rel=1e-2)
    with pytest.raises(CheckError):
        pump_bench.step_currents(time, current, [0, 12e-9], [12e-9, 8e-9, 8e-9])


def test_worst_offset_keeps_sign_in_both_orders():
    assert pump_bench.worst_offset([1e-3, -4e-3, 2e-3]) == pytest.approx(-4e-3)
    assert pump_bench.worst_offset([2e-3, -4e-3, 1e-3][::-1]) == pytest.approx(-4e-3)
    assert pump_bench.worst_offset([-1e-3, 5e-3]) == pytest.approx(5e-3)
    with pytest.raises(CheckError):
        pump_bench.worst_offset([])
    with pytest.raises(CheckError):
        pump_bench.worst_offset([1e-3, np.nan])


def test_held_schedule_reaches_the_bottom_with_up_only_first():
    segments = pump_bench.held_schedule(0.7, 56)
    assert [side for side, _, _ in segments] == ["up"] * 3 + ["down"] * 3
    assert {code for _, code, _ in segments} == {56}
    assert [level for _, _, level in segments] == pytest.approx([0.18, 0.345, 0.51, 0.51, 0.345, 0.18])


def test_held_timing_resets_after_up_and_holds_down_before_its_reading():
    segments = pump_bench.held_schedule(0.7, 14)
    starts, lengths, ref_rise, fb_rises, stop = pump_bench.held_timing(segments)
    assert ref_rise < starts[0] + lengths[0] / 2
    assert fb_rises[0] == pytest.approx(starts[3] + pump_bench.RESET_DELAY)
    assert fb_rises[0] > starts[2] + lengths[2]
    assert fb_rises[1] - fb_rises[0] == pytest.approx(pump_bench.REF_PERIOD)
    assert fb_rises[1] < starts[3] + lengths[3] / 2
    assert stop > starts[-1] + lengths[-1]


def held_case(up_scale=1.0, dummy_worst=-3e-3):
    segments = pump_bench.held_schedule(0.7, 14) + pump_bench.held_schedule(0.7, 56)
    currents, offsets = [], []
    for side, code, level in segments:
        unit = 0.78e-6 * code * (1 + 0.02 * level)
        currents.append(unit * up_scale if side == "up" else -unit)
        offsets.append(1e-3 if side == "up" else -1e-3)
    at = segments.index(("down", 56, segments[-1][2]))
    offsets[at] = dummy_worst
    return segments, np.array(currents), np.array(offsets)


def test_held_figures_known_answer():
    segments, currents, offsets = held_case(up_scale=1.03)
    figures = pump_bench.held_figures(segments, currents, offsets, (0.18, 0.51))
    assert figures[14]["mismatch"] == pytest.approx(200 * 0.03 / 2.03)
    assert figures[56]["mismatch"] == pytest.approx(200 * 0.03 / 2.03)
    assert figures[56]["dummy"] == pytest.approx(-3e-3)
    assert figures[14]["dummy"] == pytest.approx(1e-3)
    assert figures[56]["down"] == pytest.approx(0.78e-6 * 56 * (1 + 0.02 * np.array([0.18, 0.345, 0.51])))


def test_held_figures_worst_in_both_orders():
    segments, currents, offsets = held_case(dummy_worst=-6e-3)
    order = list(range(len(segments)))[::-1]
    reordered = pump_bench.held_figures([segments[k] for k in order], currents[order], offsets[order], (0.18, 0.51))
    assert reordered[56]["dummy"] == pytest.approx(-6e-3)
    middle = segments.index(("down", 56, 0.345))
    offsets[middle] = 20e-3
    assert pump_bench.held_figures(segments, currents, offsets, (0.18, 0.51))[56]["dummy"] == pytest.approx(-6e-3)


def test_held_figures_reject_bad_input():
    segments, currents, offsets = held_case()
    with pytest.raises(CheckError):
        pump_bench.held_figures(segments[:-1], currents[:-1], offsets[:-1], (0.18, 0.51))
    with pytest.raises(CheckError):
        pump_bench.held_figures(segments, -currents, offsets, (0.18, 0.51))
    with pytest.raises(CheckError):
        pump_bench.held_figures(segments, currents[:-1], offsets, (0.18, 0.51))
    with pytest.raises(CheckError):
        pump_bench.held_figures(segments, currents, offsets, (0.1, 0.6))


def test_sweep_ends_and_sign():
    errors = np.arange(-20e-12, 21e-12, 10e-12)
    charges = 25e-6 * errors
    late, early = pump_bench.sweep_ends(errors, charges)
    assert late == pytest.approx(0.5e-15) and early == pytest.approx(-0.5e-15)
    assert pump_bench.sweep_ends(errors[::-1], charges[::-1]) == pytest.approx((late, early))
    assert pump_bench.sign_ok(*pump_bench.sweep_ends(errors, -charges)) == 0
    with pytest.raises(CheckError):
        pump_bench.sweep_ends(errors[2:], charges[2:])
    with pytest.raises(CheckError):
        pump_bench.sweep_ends(errors, charges[:-1])


def pace_times(text):
    source = text.splitlines()[0]
    points = source[source.index("PWL(") + 4:source.rindex(")")].split()
    return np.array([float(value) for value in points[2::2]])


def test_pacing_known_answer():
    times = pace_times(pump_bench.pacing([2e-9], after=1e-9))
    assert times[0] == pytest.approx(1.98e-9)
    assert times[-1] == pytest.approx(3e-9, abs=2.1e-12)
    assert np.allclose(np.diff(times), 2e-12)
    reset = pace_times(pump_bench.pacing([2e-9], [4e-9]))
    assert reset[0] == pytest.approx(1.98e-9) and reset[-1] == pytest.approx(4.1e-9, abs=2.1e-12)
    assert np.count_nonzero(reset < 3e-9) == 160


@pytest.mark.parametrize("rises, falls, after", [([], [], 300e-12), ([2e-9], [], 0), ([2e-9], [], -1e-9)])
def test_pacing_rejects_bad_input(rises, falls, after):
    with pytest.raises(CheckError):
        pump_bench.pacing(rises, falls, after)


def test_force_deck_paces_the_force_start(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(pump_bench.common, "netlist", lambda folder, cells: tmp_path / "cells.spice")
    monkeypatch.setattr(pump_bench.common, "header", lambda where, folder: tmp_path / "header.spice")
    monkeypatch.setattr(pump_bench.common, "ngspice_klu_first", lambda text, folder, name: decks.append(text))
    monkeypatch.setattr(pump_bench.measure, "read_wrdata", lambda path, names: (None, None))
    pump_bench.run_force(pump_bench.common.Point("tt", "tt", 0.7, 25.0), tmp_path, "lo", 0.51)
    assert len(decks) == 1
    pace = [line for line in decks[0].splitlines() if line.startswith("Vpace ")]
    assert len(pace) == 1
    times = pace_times(pace[0])
    assert times[0] < pump_bench.FORCE_DELAY and times[-1] > pump_bench.FORCE_DELAY + 0.99e-9
    assert [line for line in decks[0].splitlines() if line.startswith(".tran")] == [".tran 1e-10 6.2e-08"]

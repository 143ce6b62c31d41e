import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import common  # noqa: E402
import measure  # noqa: E402
import mux_bench  # noqa: E402

PERIOD = 200e-12
VDD = 0.7


def clock(edges, stop, high=0.5 * PERIOD, step=1e-12, slew=8e-12):
    """Clock with rising edges at edges, each high for high, sampled every step."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / slew + 0.5, 0, 1)
        fall = np.clip((time - edge - high) / slew + 0.5, 0, 1)
        value = np.maximum(value, VDD * (rise - fall))
    return time, value


def fb_and_clock(steps, n=10, first=1e-9):
    edges = [first]
    for y in [0] + list(steps):
        for _ in range(n):
            edges.append(edges[-1] + PERIOD)
        edges[-1] -= y / 20 * PERIOD
    clk = np.array(edges)
    return clk[::n] + 30e-12, clk


def test_ci_chains_make_every_jump_size_once_from_reset_phase():
    for case in mux_bench.ci_cases()[:2]:
        steps = mux_bench.jumps_of(case.codes)
        assert case.codes[0] == 0
        assert sorted(steps) == sorted(mux_bench.JUMPS)
        assert case.counted == len(steps)
        assert case.times == [mux_bench.LATEST] * len(steps)
    assert {case.frequency for case in mux_bench.ci_cases()[:2]} == {5.0e9, 2.5e9}


def test_ci_decoder_case_crosses_seven_and_eight_both_ways_at_twelve():
    case = mux_bench.ci_cases()[2]
    assert case.n == 12
    counted = list(zip(case.codes[:-1], case.codes[1:]))[-case.counted:]
    assert sorted(counted) == [(7, 8), (8, 7)]


def test_full_pieces_make_every_jump_from_every_phase_once():
    moves = []
    for case in mux_bench.full_cases():
        if case.name.startswith("5g0_") and case.n == 10:
            pairs = list(zip(case.codes[:-1], mux_bench.jumps_of(case.codes)))
            lead = pairs[:len(pairs) - case.counted]
            assert case.codes[0] == 0
            assert all(y in range(-9, 4) for _, y in lead)
            moves += pairs[len(pairs) - case.counted:]
    assert sorted(moves) == sorted((p, y) for p in range(20) for y in mux_bench.JUMPS)


def test_sequencer_times_follow_the_arrival_sweep():
    for case in mux_bench.full_cases():
        assert len(case.times) == len(case.codes) - 1
        assert set(case.times) <= set(mux_bench.ARRIVALS)


def test_chain_makes_every_jump_from_every_phase_once():
    codes = mux_bench.chain()
    steps = mux_bench.jumps_of(codes)
    pairs = sorted(zip(codes[:-1], steps))
    assert pairs == sorted((p, y) for p in range(20) for y in (-1, 0, 1, 2, 3))
    assert codes[0] == 0


def test_jump_sign_follows_pointer_moving_earlier():
    assert mux_bench.jumps_of([0, 17, 18, 18, 17]) == [3, -1, 0, 1]
    assert mux_bench.jumps_of([7, 8, 7]) == [-1, 1]


def test_arrivals_sweep_window_for_each_jump_size():
    times = mux_bench.arrivals([3, 3, -1, 3, -1])
    assert times == pytest.approx([1.0e-9, 0.75e-9, 1.0e-9, 0.5e-9, 0.75e-9])


def test_good_jumps_pass():
    steps = [3, -1, 0, 2, 1]
    fb, clk = fb_and_clock(steps)
    verdicts = mux_bench.judge(fb[1:], clk, [], steps, PERIOD, 10)[0]
    assert verdicts == ["ok"] * 5


def test_period_off_by_three_picoseconds_fails_in_both_directions():
    steps = [3, -1]
    for shift in (3e-12, -3e-12):
        fb, clk = fb_and_clock(steps)
        fb = fb.copy()
        fb[2:] += shift
        verdicts = mux_bench.judge(fb[1:], clk, [], steps, PERIOD, 10)[0]
        assert verdicts == ["period", "ok"]


def test_wrong_sign_of_jump_is_a_period_error():
    fb, clk = fb_and_clock([3])
    assert mux_bench.judge(fb[1:], clk, [], [-3], PERIOD, 10)[0] == ["period"]


def test_lost_and_extra_edges_are_named():
    steps = [1, 2]
    fb, clk = fb_and_clock(steps)
    lost = np.delete(clk, 14)
    assert mux_bench.judge(fb[1:], lost, [], steps, PERIOD, 10)[0] == ["lost", "ok"]
    extra = np.sort(np.append(clk, clk[25] + 0.5 * PERIOD))
    assert mux_bench.judge(fb[1:], extra, [], steps, PERIOD, 10)[0] == ["ok", "extra"]


def test_missing_fb_edge_counts_as_lost():
    steps = [0, 0]
    fb, clk = fb_and_clock(steps)
    assert mux_bench.judge(fb[1:2], clk, [], steps, PERIOD, 10)[0] == ["lost", "lost"]


def test_runt_is_found_and_charged_to_its_cycle():
    edges = 1e-9 + PERIOD * np.arange(8)
    time, value = clock(edges, 3e-9)
    glitch = (time > 1.95e-9) & (time < 1.97e-9)
    value[glitch] = 0.45
    rises, runts = mux_bench.excursions(time, value, VDD)
    assert rises.size == 8
    assert runts.size == 1 and 1.94e-9 < runts[0] < 1.96e-9
    fb = np.array([1e-9, 1.8e-9, 2.6e-9])
    assert mux_bench.judge(fb, rises, runts, [0, 0], PERIOD, 4)[0] == ["ok", "runt"]


def test_full_swing_edges_at_half_supply():
    edges = 1e-9 + PERIOD * np.arange(3)
    time, value = clock(edges, 2e-9)
    rises, runts = mux_bench.excursions(time, value, VDD)
    assert rises == pytest.approx(edges, abs=0.2e-12)
    assert runts.size == 0


def test_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        mux_bench.excursions([0.0, 1.0], [0.0, np.nan], VDD)
    with pytest.raises(measure.MeasureError):
        mux_bench.excursions([], [], VDD)
    with pytest.raises(measure.MeasureError):
        mux_bench.judge([2e-9, 1e-9], [], [], [0], PERIOD, 10)


def phase(rises, stop, high=0.5 * PERIOD, step=0.5e-12):
    return clock(rises, stop, high=high, step=step)


def test_handoff_reads_the_delay_from_the_old_phase_edge():
    rises = 1e-9 + PERIOD * np.arange(6)
    time, old = phase(rises, 2.4e-9)
    node = np.where(time < rises[2] + 53e-12, VDD, 0.0)
    node = np.interp(time, time, node)
    delay, at = mux_bench.handoff(time, old, node, VDD, rises[1] + 120e-12, "fall")
    assert delay == pytest.approx(53e-12, abs=0.6e-12)
    assert at == pytest.approx(rises[2] + 53e-12, abs=0.6e-12)


def test_handoff_edge_and_scale_are_not_swapped():
    rises = 1e-9 + PERIOD * np.arange(6)
    time, old = phase(rises, 2.4e-9)
    node = np.where((time >= rises[2] + 53e-12) & (time < rises[3] + 110e-12), 0.0, VDD)
    falling, _ = mux_bench.handoff(time, old, node, VDD, rises[1] + 120e-12, "fall")
    rising, _ = mux_bench.handoff(time, old, node, VDD, rises[1] + 120e-12, "rise")
    assert falling == pytest.approx(53e-12, abs=0.6e-12)
    assert rising == pytest.approx(110e-12, abs=0.6e-12)
    assert abs(rising - 2 * falling) > 3e-12


def test_handoff_without_edges_fails():
    rises = 1e-9 + PERIOD * np.arange(3)
    time, old = phase(rises, 1.8e-9)
    flat = np.full_like(time, VDD)
    with pytest.raises(measure.MeasureError):
        mux_bench.handoff(time, old, flat, VDD, 1.1e-9, "fall")
    with pytest.raises(measure.MeasureError):
        mux_bench.handoff(time, np.zeros_like(time), 1 - flat, VDD, 0.0, "rise")
    garbled = old.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        mux_bench.handoff(time, garbled, old, VDD, 0.0, "rise")


def test_arrival_is_read_from_the_first_bit_edge_after_fb():
    time = np.arange(0, 6e-9, 1e-12)
    fb = np.array([1e-9, 3e-9, 5e-9])
    bit = np.where(time >= 2.0e-9, VDD, 0.0)
    other = np.where(time >= 5.8e-9, VDD, 0.0)
    delays = mux_bench.arrival_times(time, [bit, other], fb, VDD, [0, 1, 1, 3])
    assert delays[0] == pytest.approx(1.0e-9, abs=1e-12)
    assert np.isnan(delays[1])
    assert delays[2] == pytest.approx(0.8e-9, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        mux_bench.arrival_times(time, [bit], fb[:1], VDD, [0, 1, 2])


def test_start_predicts_the_first_fb_edge_at_another_rate():
    start = mux_bench.Start(edges=3, to_clock=45e-12, to_fb=70e-12)
    for frequency in (5.0e9, 2.5e9):
        period = 1 / frequency
        first = start.first_fb(frequency)
        assert first == pytest.approx(mux_bench.PHASE_START + 4 * period + 115e-12)
        assert first > mux_bench.release(frequency)


def test_start_is_read_back_from_a_probe():
    frequency = 5.0e9
    period = 1 / frequency
    clocks = mux_bench.PHASE_START + 45e-12 + period * np.arange(8)
    time, clock_wave = clock(clocks, 3e-9)
    fb_edge = clocks[4] + 70e-12
    _, fb = clock([fb_edge], 3e-9, high=400e-12)
    start = mux_bench.start_of(time, clock_wave, fb, VDD, frequency)
    assert start.first_fb(frequency) == pytest.approx(fb_edge, abs=1e-12)
    assert start.first_fb(2.5e9) == pytest.approx(mux_bench.PHASE_START + 4 * 400e-12 + 115e-12, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        mux_bench.start_of(time, clock_wave, np.zeros_like(time), VDD, frequency)


def test_plan_places_each_move_at_its_arrival():
    case = mux_bench.Case("t", 5.0e9, 10, [0, 17, 18], 2)
    start = mux_bench.Start(edges=3, to_clock=45e-12, to_fb=70e-12)
    schedule, stop = mux_bench.plan(case, start)
    first = start.first_fb(5.0e9)
    assert schedule[0] == (0.0, 0)
    assert schedule[1][0] == pytest.approx(first + 1.0e-9) and schedule[1][1] == 17
    assert schedule[2][0] == pytest.approx(first + 9.85 * PERIOD + 1.0e-9) and schedule[2][1] == 18
    assert stop == pytest.approx(first + (9.85 + 10.05 + 0.5) * PERIOD)


def test_run_ends_after_the_last_counted_fb_edge_at_both_rates():
    start = mux_bench.Start(edges=3, to_clock=45e-12, to_fb=70e-12)
    for frequency in (5.0e9, 2.5e9):
        case = mux_bench.Case("t", frequency, 10, [0, 17, 18], 2)
        _, stop = mux_bench.plan(case, start)
        last = start.first_fb(frequency) + (9.85 + 10.05) / frequency
        assert last + mux_bench.ARRIVAL_SLIP < stop < last + 1 / frequency


def test_reset_falls_half_a_period_after_the_first_phase_zero_edge():
    assert mux_bench.release(5.0e9) == pytest.approx(mux_bench.PHASE_START + 100e-12)
    assert mux_bench.release(2.5e9) == pytest.approx(mux_bench.PHASE_START + 200e-12)


def test_steps_divide_the_phase_spacing_at_both_rates():
    assert mux_bench.max_step(5.0e9) == pytest.approx(3.333333e-12)
    assert mux_bench.max_step(2.5e9) == pytest.approx(5e-12)
    for frequency in (5.0e9, 2.5e9):
        ratio = 1 / frequency / mux_bench.PHASES / mux_bench.max_step(frequency)
        assert ratio == pytest.approx(round(ratio)) and round(ratio) >= 3
    with pytest.raises(common.BenchError):
        mux_bench.max_step(3.0e9)


def test_deck_has_no_breakpoint_source_after_the_ramp():
    case = mux_bench.ci_cases()[0]
    start = mux_bench.Start(edges=1, to_clock=45e-12, to_fb=70e-12)
    schedule, stop = mux_bench.plan(case, start)
    text = mux_bench.deck(case, "cells.spice", "header.spice", schedule, stop, "wave.txt", case.timed)
    assert "0 3.333333e-12 uic" in text
    pwl = [line for line in text.splitlines() if "pwl(" in line]
    assert pwl and all(line.split()[0] == "vdd" or line.split()[0].startswith("vn") for line in pwl)
    assert sum(line.startswith("bptr") for line in text.splitlines()) == 5


def collapsing_ngspice(tmp_path, collapses, message="doAnalyses: TRAN:  Timestep too small; trouble with node \"p0\""):
    """A stand-in for common.ngspice whose first `collapses` runs stop with message; records each deck."""
    decks = []

    def run(text, run_folder, name, measures=()):
        decks.append(text)
        if len(decks) <= collapses:
            (tmp_path / f"{name}.log").write_text(message)
            raise common.BenchError("ngspice stopped")
        (tmp_path / f"{name}.log").write_text("ok")
        return "ok", {}
    return run, decks


def fallback_deck(step):
    return f"title\n{common.OPTIONS}\n.tran 10p 2e-08 0 {step:.6e} uic\n.end\n"


def test_collapse_falls_back_to_gear_then_to_the_fine_step(tmp_path, monkeypatch):
    for collapses, expected in ((0, ("trap", 5e-12)), (1, ("gear", 5e-12)), (2, ("trap", mux_bench.FINE_STEP))):
        run, decks = collapsing_ngspice(tmp_path, collapses)
        monkeypatch.setattr(common, "ngspice", run)
        method, step = mux_bench.simulate(fallback_deck(5e-12), tmp_path, "2g5", 5e-12)
        assert (method, step) == (expected[0], pytest.approx(expected[1]))
        assert len(decks) == collapses + 1
    assert "method=gear" in decks[1] and "method=trap" in decks[2]
    assert f" 0 {mux_bench.FINE_STEP:.6e} uic" in decks[2] and " 0 5.000000e-12 uic" not in decks[2]


def test_fine_step_run_that_collapses_fails(tmp_path, monkeypatch):
    run, decks = collapsing_ngspice(tmp_path, 3)
    monkeypatch.setattr(common, "ngspice", run)
    with pytest.raises(common.BenchError):
        mux_bench.simulate(fallback_deck(5e-12), tmp_path, "2g5", 5e-12)
    assert len(decks) == 3
    run, decks = collapsing_ngspice(tmp_path, 2)
    monkeypatch.setattr(common, "ngspice", run)
    with pytest.raises(common.BenchError):
        mux_bench.simulate(fallback_deck(mux_bench.FINE_STEP), tmp_path, "5g0", mux_bench.FINE_STEP)
    assert len(decks) == 2


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    run, decks = collapsing_ngspice(tmp_path, 1, message="Error: unknown subckt")
    monkeypatch.setattr(common, "ngspice", run)
    with pytest.raises(common.BenchError):
        mux_bench.simulate(fallback_deck(5e-12), tmp_path, "2g5", 5e-12)
    assert len(decks) == 1
    with pytest.raises(common.BenchError):
        mux_bench.simulate(fallback_deck(5e-12).replace(" uic", ""), tmp_path, "2g5", 5e-12)

import random
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import div_bench  # noqa: E402
import measure  # noqa: E402

PERIOD = 100e-12
VDD = 0.7


def square(rises, falls, stop, step=1e-12, slew=10e-12):
    """A 0 to VDD waveform with linear edges starting at the given times."""
    events = sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls])
    times, levels, level = [0.0], [0.0], 0.0
    for t, new in events:
        times += [t, t + slew]
        levels += [level, new]
        level = new
    time = np.arange(0, stop, step)
    return time, np.interp(time, times, levels)


def divider_waves(ratios, delay=35e-12, high_clocks=4, load_at=6, low_fraction=0.4):
    """Clock, fb and load of an ideal divider that runs through the given ratios in turn."""
    edges = [2 * PERIOD + k * PERIOD for k in range(sum(ratios) + 6)]
    starts = np.cumsum([0] + list(ratios))
    fb_rises = [edges[k] + delay for k in starts]
    stop = edges[-1] + PERIOD
    time, clock = square(edges, [e + (1 - low_fraction) * PERIOD for e in edges], stop)
    _, fb = square(fb_rises, [edges[k + high_clocks] + delay for k in starts], stop)
    _, load = square([edges[k + load_at] + delay for k in starts[:-1]], [edges[k + load_at + 1] + delay for k in starts[:-1]], stop)
    return time, {"clk": clock, "fb": fb, "load": load}


def test_edge_counts_known_ratios():
    clock = np.arange(0, 100) * PERIOD
    fb = np.array([0.3, 20.3, 40.3, 50.3]) * PERIOD
    assert div_bench.edge_counts(clock, fb).tolist() == [20, 20, 10]


def test_edge_counts_ignore_a_delay_longer_than_a_period():
    clock = np.arange(0, 100) * PERIOD
    fb = (np.array([0, 20, 40, 50]) + 1.6) * PERIOD
    assert div_bench.edge_counts(clock, fb).tolist() == [20, 20, 10]


def test_edge_counts_need_two_fb_edges():
    with pytest.raises(div_bench.CountError):
        div_bench.edge_counts(np.arange(10) * PERIOD, [3 * PERIOD])


def test_edge_counts_reject_unordered_edges():
    with pytest.raises(div_bench.CountError):
        div_bench.edge_counts(np.arange(50) * PERIOD, [30 * PERIOD, 10 * PERIOD])


def test_counts_match_exact_and_ordered():
    assert div_bench.counts_match([20, 20, 11, 10, 10, 10], [20, 20, 11, 10, 10])
    assert not div_bench.counts_match([20, 21, 11, 10, 10], [20, 20, 11, 10, 10])
    assert not div_bench.counts_match([10, 10, 11, 20, 20], [20, 20, 11, 10, 10])
    assert not div_bench.counts_match([40, 40, 22, 20, 20], [20, 20, 11, 10, 10])


def test_counts_match_needs_every_period():
    with pytest.raises(div_bench.CountError):
        div_bench.counts_match([20, 20, 10], [20, 20, 11, 10, 10])


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_highest_passing_in_any_order(seed):
    trials = [(5e9, True), (7e9, True), (9e9, False), (8e9, True), (12e9, False)]
    random.Random(seed).shuffle(trials)
    assert div_bench.highest_passing(trials) == 8e9


def test_highest_passing_ignores_a_pass_above_a_failure():
    assert div_bench.highest_passing([(5e9, True), (6e9, False), (7e9, True)]) == 5e9
    assert div_bench.highest_passing([(7e9, True), (6e9, False), (5e9, True)]) == 5e9


def test_highest_passing_fails_without_a_pass():
    with pytest.raises(div_bench.CountError):
        div_bench.highest_passing([(5e9, False), (7e9, True)])
    with pytest.raises(div_bench.CountError):
        div_bench.highest_passing([])


def test_high_times_and_their_complement():
    rises, falls = np.array([0, 10, 20.0]), np.array([4, 14, 24.0])
    assert div_bench.high_times(rises, falls).tolist() == [4, 4, 4]
    assert div_bench.high_times(falls, rises).tolist() == [6, 6]


def test_clocks_after_counts_edges_to_the_event():
    clock = np.arange(0, 40) + 0.0
    assert div_bench.clocks_after(clock, [0.2, 20.2], [6.2, 26.2]).tolist() == [6, 6]
    assert div_bench.clocks_after(clock, [0.2, 20.2], [7.2, 27.2]).tolist() == [7, 7]


def test_analyse_an_ideal_divider():
    time, waves = divider_waves(div_bench.expected())
    result = div_bench.analyse(time, waves, VDD)
    assert result["passed"]
    assert result["counts"][:7] == [20, 20, 11, 11, 10, 10, 10]
    assert result["fb_high"] == pytest.approx(4 * PERIOD, abs=2e-12)
    assert result["load_clocks"] == [6]
    assert result["clock_low"] == pytest.approx(0.4 * PERIOD, abs=2e-12)


def test_analyse_catches_a_wrong_count():
    time, waves = divider_waves([20, 21, 11, 11, 10, 10, 10])
    assert not div_bench.analyse(time, waves, VDD)["passed"]


def test_analyse_catches_halved_ratios():
    time, waves = divider_waves([10, 10, 10, 10, 6, 5, 6, 5, 5, 5, 5, 5, 5, 5])
    assert not div_bench.analyse(time, waves, VDD)["passed"]


def test_analyse_fails_when_fb_never_toggles():
    time, waves = divider_waves(div_bench.expected())
    waves["fb"] = np.zeros_like(time)
    assert not div_bench.analyse(time, waves, VDD)["passed"]


def test_analyse_rejects_a_garbled_waveform():
    time, waves = divider_waves(div_bench.expected())
    waves["clk"][len(time) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        div_bench.analyse(time, waves, VDD)


def test_read_of_a_truncated_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 0\n1e-12 0.1 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["clk", "fb", "load"])


def test_ratio_bits_most_significant_first():
    assert div_bench.bits(20) == [1, 0, 1, 0, 0]
    assert div_bench.bits(10) == [0, 1, 0, 1, 0]
    assert div_bench.bits(11) == [0, 1, 0, 1, 1]


def test_trial_retries_with_half_the_step(monkeypatch, tmp_path):
    decks = []

    def ngspice(deck, run_folder, name, measures=()):
        decks.append(deck)
        if len(decks) == 1:
            raise div_bench.common.BenchError("Timestep too small")
        return "", {}

    monkeypatch.setattr(div_bench.common, "ngspice", ngspice)
    monkeypatch.setattr(div_bench, "deck", lambda where, folder, rate, steps=30: f"max step {1 / rate / steps:.4g}")
    monkeypatch.setattr(div_bench.measure, "read_wrdata", lambda path, names: (None, None))
    monkeypatch.setattr(div_bench, "analyse", lambda time, waves, vdd: {"passed": True})
    result = div_bench.trial(type("Where", (), {"vdd": VDD})(), tmp_path, 10e9)
    assert decks == ["max step 3.333e-12", "max step 1.667e-12"]
    assert result == {"passed": True, "rate": 10e9}


def test_trial_fails_when_no_start_runs(monkeypatch, tmp_path):
    def ngspice(deck, run_folder, name, measures=()):
        raise div_bench.common.BenchError("Timestep too small")

    monkeypatch.setattr(div_bench.common, "ngspice", ngspice)
    monkeypatch.setattr(div_bench, "deck", lambda where, folder, rate, steps=30: "deck")
    with pytest.raises(div_bench.common.BenchError):
        div_bench.trial(type("Where", (), {"vdd": VDD})(), tmp_path, 10e9)

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import common  # noqa: E402
import measure  # noqa: E402
import steps_bench  # noqa: E402

PERIOD = 200e-12
STEP = PERIOD / 20


def outputs(steps=None, cycles=4, start=100e-12, drift=0.0):
    """Rising edges of p0 to p19 over cycles periods, p[j+1] steps[j] after p[j]; drift lengthens each period."""
    steps = np.full(20, STEP) if steps is None else np.asarray(steps, float)
    offsets = np.concatenate([[0.0], np.cumsum(steps[:-1])])
    starts = start + np.cumsum([0.0] + [PERIOD + drift * k for k in range(cycles - 1)])
    return [starts + offset for offset in offsets]


def alternating(even, odd):
    return np.array([even if j % 2 == 0 else odd for j in range(20)])


# steps

def test_steps_known_answer():
    steps = alternating(10.9e-12, 9.1e-12)
    found, period = steps_bench.cycle_steps(outputs(steps), 0, 1e-9)
    assert found.shape == (3, 20)
    assert np.allclose(found, steps, atol=1e-16)
    assert period == pytest.approx(PERIOD)


def test_last_step_wraps_to_next_period():
    steps = np.full(20, STEP)
    steps[19] = 12e-12
    steps[0] = 8e-12
    found, _ = steps_bench.cycle_steps(outputs(steps), 0, 1e-9)
    assert found[0, 19] == pytest.approx(12e-12)
    assert found[0, 0] == pytest.approx(8e-12)


def test_swapped_edges_fail():
    edges = outputs()
    edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(measure.MeasureError, match="out of order"):
        steps_bench.cycle_steps(edges, 0, 1e-9)


def test_missing_edge_fails():
    edges = outputs()
    edges[7] = np.delete(edges[7], 1)
    with pytest.raises(measure.MeasureError, match="p7 rises 0 times"):
        steps_bench.cycle_steps(edges, 0, 1e-9)


def test_extra_edge_fails():
    edges = outputs()
    edges[5] = np.sort(np.append(edges[5], edges[5][1] + 3e-12))
    with pytest.raises(measure.MeasureError, match="p5 rises 2 times"):
        steps_bench.cycle_steps(edges, 0, 1e-9)


def test_unsettled_periods_fail():
    with pytest.raises(measure.MeasureError, match="not settled"):
        steps_bench.cycle_steps(outputs(drift=0.5e-12), 0, 1e-9)
    steps_bench.cycle_steps(outputs(drift=0.02e-12), 0, 1e-9)


def test_too_few_cycles_fail():
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        steps_bench.cycle_steps(outputs(cycles=2), 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        steps_bench.cycle_steps(outputs()[:19], 0, 1e-9)


def test_window_frequency():
    assert steps_bench.window_frequency(outputs()[0], 0, 1e-9) == pytest.approx(1 / PERIOD)
    with pytest.raises(measure.MeasureError):
        steps_bench.window_frequency(outputs()[0], 0, 150e-12)


# figures

def test_step_errors_pick_the_worst_in_either_place():
    high = np.full(20, STEP)
    high[3] = STEP + 2e-12
    high[11] = STEP - 1e-12
    low = np.full(20, STEP)
    low[3] = STEP + 1e-12
    low[11] = STEP - 2e-12
    errors, indices = steps_bench.step_errors([high, low])
    assert errors == pytest.approx([2e-12, 2e-12])
    assert list(indices) == [3, 11]


@pytest.mark.parametrize("steps", [np.full(19, STEP), np.full((2, 21), STEP), np.append(np.full(19, STEP), np.nan)])
def test_step_errors_reject_garbled_rows(steps):
    with pytest.raises(measure.MeasureError):
        steps_bench.step_errors(steps)


def test_even_odd_signs():
    even, odd = steps_bench.even_odd(alternating(10.9e-12, 9.1e-12))
    assert even == pytest.approx(0.9e-12)
    assert odd == pytest.approx(-0.9e-12)
    even, odd = steps_bench.even_odd(alternating(9.1e-12, 10.9e-12))
    assert even == pytest.approx(-0.9e-12)


def test_even_odd_error_known_answer():
    assert steps_bench.even_odd_error(alternating(10.97e-12, 9.03e-12)) == pytest.approx(0.97e-12)
    assert steps_bench.even_odd_error(np.full(20, STEP)) == pytest.approx(0.0, abs=1e-18)


def test_even_odd_error_takes_the_larger_in_either_order():
    late_odd = alternating(11.0e-12, 9.2e-12)
    early_odd = alternating(9.2e-12, 11.0e-12)
    assert steps_bench.even_odd_error(late_odd) == pytest.approx(1.0e-12)
    assert steps_bench.even_odd_error(early_odd) == pytest.approx(1.0e-12)
    assert steps_bench.even_odd_error(alternating(10.8e-12, 9.0e-12)) == pytest.approx(1.0e-12)


def test_even_odd_error_sees_one_pair_in_ten():
    steps = np.full(20, STEP)
    steps[6], steps[7] = STEP + 2e-12, STEP - 2e-12
    assert steps_bench.even_odd_error(steps) == pytest.approx(0.2e-12)


@pytest.mark.parametrize("steps", [np.full(19, STEP), np.full((2, 20), STEP), np.append(np.full(19, STEP), np.nan),
                                   []])
def test_even_odd_error_rejects_garbled_steps(steps):
    with pytest.raises(measure.MeasureError):
        steps_bench.even_odd_error(steps)


def test_seed_free_figures_print_the_even_odd_error():
    nominal = steps_bench.Result(alternating(10.6e-12, 9.4e-12), 5.0e9, 0.3, 1)
    figures = steps_bench.free_figures(nominal)
    assert figures["even_odd_err_ps"] == pytest.approx(0.6)
    assert figures["even_err_ps"] == pytest.approx(0.6)
    assert figures["odd_err_ps"] == pytest.approx(-0.6)
    assert steps_bench.seed_figures(nominal, {}, {})["even_odd_err_ps"] == pytest.approx(0.6)


def ramps(rise, fall=None, period=200e-12, low=0.1, high=0.6, stop=1e-9, sample=0.1e-12):
    """A trapezoid between low and high: rising for rise from 0.8 * rise after each period's start (20 to 80 % in
    0.6 * rise), then falling for fall from half a period on."""
    fall = rise if fall is None else fall
    time = np.arange(0.0, stop, sample)
    phase = time % period
    level = np.clip((phase - 0.8 * rise) / rise, 0, 1) - np.clip((phase - period / 2) / fall, 0, 1)
    return time, low + (high - low) * level


def test_rise_time_known_answer():
    time, wave = ramps(20e-12)
    assert steps_bench.rise_time(time, wave, 0, 1e-9) == pytest.approx(12e-12, rel=1e-3)
    time, wave = ramps(40e-12, low=0.0, high=0.7)
    assert steps_bench.rise_time(time, wave, 0, 1e-9) == pytest.approx(24e-12, rel=1e-3)


def test_rise_time_takes_rising_edges_only():
    time, wave = ramps(20e-12, fall=60e-12)
    assert steps_bench.rise_time(time, wave, 0, 1e-9) == pytest.approx(12e-12, rel=1e-3)
    time, wave = ramps(40e-12, fall=10e-12)
    assert steps_bench.rise_time(time, wave, 0, 1e-9) == pytest.approx(24e-12, rel=1e-3)


@pytest.mark.parametrize("case", ["flat", "nan", "outside", "no edge"])
def test_rise_time_rejects_garbled_waves(case):
    time, wave = ramps(20e-12)
    window = (0, 1e-9)
    if case == "flat":
        wave = np.full_like(wave, 0.35)
    elif case == "nan":
        wave[500] = np.nan
    elif case == "outside":
        window = (2e-9, 3e-9)
    else:
        window = (0.1e-12, 15e-12)
    with pytest.raises(measure.MeasureError):
        steps_bench.rise_time(time, wave, *window)


def test_random_sigma_about_the_seed_free_steps():
    nominal = alternating(10.9e-12, 9.1e-12)
    spread = np.array([1, -1, 1, -1]) * 0.5e-12
    seeded = nominal + spread[:, None]
    assert steps_bench.random_sigma(seeded, nominal) == pytest.approx(np.std(spread, ddof=1))
    assert steps_bench.random_sigma(seeded[::-1], nominal) == pytest.approx(np.std(spread, ddof=1))
    with pytest.raises(measure.MeasureError):
        steps_bench.random_sigma(seeded[:1], nominal)


def test_retuned_moves_toward_target():
    assert steps_bench.retuned(0.3, 4.9e9, 4e9) == pytest.approx(0.325)
    assert steps_bench.retuned(0.3, 5.1e9, 4e9) == pytest.approx(0.275)
    with pytest.raises(common.BenchError):
        steps_bench.retuned(0.3, 4.9e9, 0.0)


def result(error_ps, frequency=5.0e9, runs=1):
    return steps_bench.Result(np.full(20, STEP + error_ps * 1e-12), frequency, 0.3, runs)


def test_seed_figures_take_the_worst_seed():
    nominal = steps_bench.Result(alternating(10.5e-12, 9.5e-12), 5.0e9, 0.3, 1)
    seeds = {1: result(0.4), 2: result(-1.2, 5.004e9, 2), 3: result(0.8)}
    figures = steps_bench.seed_figures(nominal, seeds, {})
    assert figures["step_err_ps"] == pytest.approx(1.2)
    assert figures["worst_seed"] == 2
    assert figures["systematic_err_ps"] == pytest.approx(0.5)
    assert figures["freq_err_ppm"] == pytest.approx(800)
    assert figures["retuned_runs"] == 1


def test_seed_figures_leave_the_row_out_when_a_seed_failed():
    nominal = steps_bench.Result(np.full(20, STEP), 5.0e9, 0.3, 1)
    figures = steps_bench.seed_figures(nominal, {1: result(0.4), 2: result(0.2)}, {3: "phases out of order"})
    assert "step_err_ps" not in figures
    assert figures["seeds_failed"] == 1
    assert figures["passing_err_ps"] == pytest.approx(0.4)


# model check and saved state

def test_model_check_judges_the_draw():
    good = {"in0": 1e-5, "in1": 1.2e-5, "in2": 1.2e-5, "ip0": -1e-5, "ip1": -1.2e-5, "ip2": -1.2e-5}
    assert steps_bench.judge_model_check(good)["in"] == pytest.approx(1.2)
    for ignored in ({**good, "in2": 1e-5}, {**good, "ip2": -0.8e-5}, {**good, "in1": 1e-5}, {**good, "in0": 0.0}):
        with pytest.raises(common.BenchError):
            steps_bench.judge_model_check(ignored)


def test_model_check_runs_on_the_kit(tmp_path):
    ratios = steps_bench.model_check(common.point(["--corner", "tt"]), tmp_path)
    assert 1.1 < ratios["in"] < 1.5 and 1.1 < ratios["ip"] < 1.5


def test_saved_state_and_start_lines(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text("* Recorded at simulation time: 8e-09\n.ic v(vdd) = 0.7\n.ic v(ph0) = 0.123\n"
                    ".ic v(xbias.fixed_gate) = 0.2\n.ic v(vctrl) = 0.27\n")
    state = steps_bench.saved_state(path)
    assert state == {"vdd": 0.7, "ph0": 0.123, "xbias.fixed_gate": 0.2, "vctrl": 0.27}
    lines = steps_bench.start_lines(state, {"xbias.fixed_gate": 0.19})
    assert lines == [".ic v(ph0)=0.123", ".ic v(xbias.fixed_gate)=0.19"]


@pytest.mark.parametrize("text", ["", "* nothing\n", ".ic v(ph0) = abc\n"])
def test_garbled_state_raises(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    with pytest.raises(common.BenchError):
        steps_bench.saved_state(path)
    with pytest.raises(common.BenchError):
        steps_bench.saved_state(tmp_path / "absent.ic")


def test_deck_loads_every_output():
    lines = steps_bench.top_lines()
    assert sum(line.startswith("Xmux_input") for line in lines) == 20
    assert any(line.startswith("Xphases") and line.split()[-1] == "phases" for line in lines)


def test_sensitivity_positions():
    paths = ["xring.xstage0.ninp_p", "xring.xstage1.ninp_p", "xphases.xp1.nap", "xphases.xp2.nap", "xbias.nsense",
             "npump_diode", "xmux_input0.nn_inputs", "xmux_input3.nn_inputs", "xring.xbuffer0.nm0",
             "xring.xrails.namp_cm"]
    assert steps_bench.positions(paths) == ["xring.xstage0.ninp_p", "xring.xrails.namp_cm", "xring.xbuffer0.nm0",
                                            "xphases.xp1.nap", "xmux_input0.nn_inputs", "xbias.nsense"]
    with pytest.raises(common.BenchError):
        steps_bench.positions(["npump_diode"])


def test_shaped_top_keeps_the_ring_load():
    lines = steps_bench.shaped_top(steps_bench.copied)
    measured = [line for line in lines if line.startswith("Xphases")]
    assert measured == ["Xphases in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 " + " ".join(f"p{j}" for j in range(20)) +
                        " vdd vss phases"]
    spare = [line for line in lines if line.startswith("Xspare ")]
    assert spare and spare[0].split()[1:11] == [f"ph{i}" for i in range(10)]
    assert sum(line.startswith("Xspare_input") for line in lines) == 20
    assert sum(line.startswith("Xmux_input") for line in lines) == 20
    assert "Ecopy4 in4 0 ph4 0 1" in lines


def test_copies_of_the_taps():
    assert steps_bench.slowed(2e3, 1e-15)(2) == ["Ecopy2 source2 0 ph2 0 1", "Rcopy2 source2 in2 2000",
                                                 "Ccopy2 in2 0 1e-15"]
    line = steps_bench.sharpened(0.1, 0.5, 2.0)(7)[0]
    assert line == "Bcopy7 in7 0 v = max(0.1, min(0.5, 0.3 + 2 * (v(ph7) - 0.3)))"


def test_input_rise_reads_the_run_window(tmp_path):
    time, wave = ramps(20e-12, stop=2e-9)
    columns = [time, wave] * 10
    np.savetxt(tmp_path / "edges_0_probe.data", np.column_stack(columns))
    run = result(0.0)
    run.name, run.span = "edges_0", (0.5e-9, 1.5e-9)
    time, waves = steps_bench.input_waves(tmp_path, run)
    assert steps_bench.input_rise(time, waves, run.span) == pytest.approx(12e-12, rel=1e-3)
    slow = dict(waves, in9=ramps(40e-12, stop=2e-9)[1])
    assert steps_bench.input_rise(time, slow, run.span) == pytest.approx(13.2e-12, rel=1e-3)
    with pytest.raises(common.BenchError):
        steps_bench.input_rise(time, {name: wave for name, wave in waves.items() if name != "in3"}, run.span)
    np.savetxt(tmp_path / "edges_0_probe.data", np.column_stack(columns[:18]))
    with pytest.raises(common.BenchError):
        steps_bench.input_waves(tmp_path, run)
    run.name = "absent_0"
    with pytest.raises(common.BenchError):
        steps_bench.input_waves(tmp_path, run)


def test_every_tap_drives_the_same_input_fingers():
    cells = {}
    for name in ("interp", "interp_even"):
        path = ROOT / "build" / "netlist" / f"{name}.spice"
        assert path.exists(), f"{path} is missing: run make netlists"
        fingers = {"a": 0, "b": 0}
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].startswith("N") and words[2] in fingers:
                fingers[words[2]] += int(line.split("m=")[1].split()[0])
        cells[name] = fingers
    load = {}
    for line in (ROOT / "spice" / "phases.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("xp"):
            for port, tap in zip("ab", words[1:3]):
                load[tap] = load.get(tap, 0) + cells[words[-1]][port]
    assert cells["interp"] == {"a": 16, "b": 16}
    assert load == {f"ph{i}": 64 for i in range(10)}

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loop_bench  # noqa: E402
import measure  # noqa: E402

PERIOD = 4e-9


def divider_edges(counts, vco=200e-12):
    """clk_div rises and fb rises for fb periods of the given counts."""
    clk, fb, time = [], [0.0], 0.0
    for count in counts:
        for _ in range(count):
            clk.append(time)
            time += vco
        fb.append(time)
    return np.array(fb), np.array(clk)


def test_exact_count_gives_zero():
    fb, clk = divider_edges([20] * 10)
    assert np.max(loop_bench.count_errors(fb, clk, 20)) == 0


def test_lost_and_extra_edges_are_counted():
    fb, clk = divider_edges([20, 19, 20, 22])
    assert list(loop_bench.count_errors(fb, clk, 20)) == [0, 1, 0, 2]
    fb, clk = divider_edges([22, 20, 19, 20])
    assert list(loop_bench.count_errors(fb, clk, 20)) == [2, 0, 1, 0]


def test_count_needs_two_fb_edges():
    with pytest.raises(measure.MeasureError):
        loop_bench.count_errors([1e-9], [0.5e-9], 20)


def test_start_error_sign():
    ref = np.arange(5) * PERIOD
    assert loop_bench.start_errors(ref, ref + 20e-12) == pytest.approx(np.full(5, 20e-12))
    assert loop_bench.start_errors(ref, ref - 15e-12) == pytest.approx(np.full(5, -15e-12))


def test_start_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        loop_bench.start_errors([], [1e-9])


def test_correction_sign():
    assert loop_bench.corrects(20e-12, 1e-15)
    assert not loop_bench.corrects(20e-12, -1e-15)
    assert loop_bench.corrects(-20e-12, -1e-15)
    assert not loop_bench.corrects(-20e-12, 1e-15)
    assert not loop_bench.corrects(20e-12, 0.0)


def test_filter_charge_from_both_capacitors():
    time = np.array([0.0, 1e-9, 2e-9])
    waves = {"xpll.vzero": np.array([0.30, 0.30, 0.31]), "vctrl": np.array([0.30, 0.32, 0.30])}
    assert loop_bench.filter_charge(time, waves, 90e-12, 1.5e-12, 0.0, 2e-9) == pytest.approx(0.9e-12)
    assert loop_bench.filter_charge(time, waves, 90e-12, 1.5e-12, 0.0, 1e-9) == pytest.approx(30e-15)
    assert loop_bench.filter_charge(time, waves, 90e-12, 1.5e-12, 1e-9, 2e-9) == pytest.approx(0.9e-12 - 30e-15)


def test_steady_edge_skips_the_short_first_periods():
    clk = np.arange(1.0e-9, 12e-9, 200e-12)
    fb = np.array([1.12e-9, 1.92e-9, 5.92e-9, 9.92e-9])
    assert loop_bench.steady_edge(fb, clk, 20, 1e-9) == pytest.approx(5.92e-9)


def test_steady_edge_with_a_clean_start():
    clk = np.arange(1.0e-9, 12e-9, 200e-12)
    fb = np.array([1.5e-9, 5.5e-9, 9.5e-9])
    assert loop_bench.steady_edge(fb, clk, 20, 1e-9) == pytest.approx(5.5e-9)


def test_steady_edge_fails_without_a_whole_period():
    clk = np.arange(1.0e-9, 5e-9, 200e-12)
    with pytest.raises(measure.MeasureError):
        loop_bench.steady_edge([1.12e-9, 1.92e-9], clk, 20, 1e-9)
    with pytest.raises(measure.MeasureError):
        loop_bench.steady_edge([1.12e-9, 9e-9], [0.5e-9], 20, 1e-9)


def synthetic_run(monkeypatch, tmp_path, vco_hz, charge_sign, early=(1.12e-9,), first=4, loop_first=None):
    # times are written for a release at 1 ns and moved to the bench's own
    shift = loop_bench.RELEASE - 1e-9
    early = tuple(t + shift for t in early)
    """run() on made-up waves: a clk_div at vco_hz, early fb edges, then fb every 20 of its edges, ref at 250 MHz."""
    where = loop_bench.common.point(["--corner", "tt"])
    monkeypatch.setattr(loop_bench.common, "point", lambda: where)
    monkeypatch.setattr(loop_bench.common, "folder", lambda bench, where: tmp_path)
    monkeypatch.setattr(loop_bench.shutil, "copy", lambda *args: None)
    monkeypatch.setattr(loop_bench.characterise, "band_ends", lambda where, folder, vctrl: (6.2e9, 2.1e9))
    pump = {"i_unit": 0.75e-6, "mismatch": 0.01, "vref_lo": 0.235, "vref_mid": 0.35, "vref_hi": 0.455}
    monkeypatch.setattr(loop_bench.characterise, "pump", lambda where, folder: pump)
    monkeypatch.setattr(loop_bench.characterise, "reset_pulse", lambda where, folder: 60e-12)
    monkeypatch.setattr(loop_bench.characterise, "cal_gain", lambda: 2530)
    monkeypatch.setattr(loop_bench.characterise, "filter_values", lambda path, rscale, cscale: (5e3, 90e-12, 1.5e-12))

    def simulate(where, run_folder, name, band, vlock, ref_rises, hold_off, stop, icp, spread=False):
        time = np.linspace(0, stop, 20001)
        clk = np.arange(1.05e-9 + shift, stop, 1 / vco_hz)
        start = loop_first if name == "loop" and loop_first is not None else first
        fb = np.concatenate((early, clk[start::20]))
        fb = fb[fb < stop]
        # the reference driver's delay is 15 ps
        ref = np.array([t + 15e-12 for t in ref_rises if t + 15e-12 < stop])
        # the first measured correction follows the second reference edge after the one that clears the detector
        correction = sorted(ref_rises)[2] + 0.1e-9 if len(ref_rises) > 2 else stop
        zero = 0.31 + charge_sign * 1e-6 * (time > correction)
        waves = {"xpll.vzero": zero, "vctrl": np.full_like(time, 0.31), "i(vsupply)": np.full_like(time, -1e-3)}
        waves.update({name: np.zeros_like(time) for name in loop_bench.POINTER})
        return time, waves, {"ref": ref, "fb": fb, "clk_div": clk}

    monkeypatch.setattr(loop_bench, "simulate", simulate)
    loop_bench.run()


def test_run_reports_count_sign_and_power(monkeypatch, tmp_path, capsys):
    synthetic_run(monkeypatch, tmp_path, 5e9, +1)
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.strip().splitlines())
    assert values["count_err"] == "0"
    assert float(values["power_mw"]) == pytest.approx(0.7, rel=1e-3)
    assert float(values["probe_freq_err_ppm"]) == pytest.approx(0, abs=1)
    assert float(values["anchor_freq_err_ppm"]) == pytest.approx(0, abs=1)
    assert values["sign_ok"] == "1"
    assert float(values["ref_delay_ps"]) == pytest.approx(15, abs=0.1)
    assert float(values["start_err_ps"]) == pytest.approx(20, abs=1)
    # no jumps in these waves; both probes read 5.0 GHz at the middle tap, so the line takes the design gain
    # (3.25 GHz/V): 4.626 GHz at 0.235 V counts 473 and 5.341 GHz at 0.455 V counts 546, so
    # icp = (2530 + 36) // 73 = 35
    assert values["jumps"] == "0"
    assert values["icp"] == "35"
    assert float(values["model_err_pct"]) >= 0


def test_run_flags_a_correction_of_the_wrong_sign(monkeypatch, tmp_path, capsys):
    synthetic_run(monkeypatch, tmp_path, 5e9, -1)
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert values["sign_ok"] == "0"


def test_ring_frequency_reads_the_window_only():
    slow = np.arange(0, 1e-9, 0.4e-9)
    fast = np.arange(1e-9, 5e-9, 0.2e-9)
    edges = np.concatenate((slow, fast))
    assert loop_bench.ring_frequency(edges, 1.05e-9, 2.5e-9) == pytest.approx(5e9)
    assert loop_bench.ring_frequency(edges, -1e-12, 0.9e-9) == pytest.approx(2.5e9)


def test_ring_frequency_fails_with_too_few_edges():
    with pytest.raises(loop_bench.measure.MeasureError):
        loop_bench.ring_frequency([1.1e-9, 1.3e-9, 3e-9], 1e-9, 2.5e-9)


def test_period_tuning_reads_one_divider_period_at_its_mean_vctrl():
    time = np.linspace(0, 10e-9, 1001)
    vctrl = np.interp(time, [0, 2e-9, 6e-9, 10e-9], [0.25, 0.30, 0.32, 0.40])
    tuning = loop_bench.period_tuning(2, time, vctrl, 2e-9, 6e-9, 20, 3.2e9)
    assert tuning.frequency(2, 0.31) == pytest.approx(5e9)
    assert tuning.frequency(2, 0.32) == pytest.approx(5e9 + 3.2e7)
    # twice the period reads half the frequency
    assert loop_bench.period_tuning(2, time, vctrl, 2e-9, 10e-9, 20, 3.2e9).frequency(2, 0.31) < 3e9


@pytest.mark.parametrize("start, stop", [(6e-9, 2e-9), (2e-9, 2e-9), (-1e-9, 4e-9), (2e-9, 11e-9)])
def test_period_tuning_fails_on_a_period_outside_the_run(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        loop_bench.period_tuning(2, time, np.full_like(time, 0.3), start, stop, 20, 3.2e9)


def test_period_tuning_fails_on_garbled_vctrl_or_a_falling_slope():
    time = np.linspace(0, 10e-9, 101)
    vctrl = np.full_like(time, 0.3)
    with pytest.raises(measure.MeasureError):
        loop_bench.period_tuning(2, time, np.where(time > 3e-9, np.nan, vctrl), 2e-9, 6e-9, 20, 3.2e9)
    with pytest.raises(measure.MeasureError):
        loop_bench.period_tuning(2, time, vctrl[:-1], 2e-9, 6e-9, 20, 3.2e9)
    with pytest.raises(ValueError):
        loop_bench.period_tuning(2, time, vctrl, 2e-9, 6e-9, 20, -3.2e9)


def test_secant_slope_either_order():
    assert loop_bench.secant_slope(0.30, 4.80e9, 0.32, 5.06e9, 1.0) == pytest.approx(13e9)
    assert loop_bench.secant_slope(0.32, 5.06e9, 0.30, 4.80e9, 1.0) == pytest.approx(13e9)


def test_secant_slope_falls_back():
    assert loop_bench.secant_slope(0.30, 4.8e9, 0.30002, 4.9e9, 7.0) == 7.0
    assert loop_bench.secant_slope(0.30, 5.0e9, 0.32, 4.9e9, 7.0) == 7.0


def test_run_starts_after_two_early_edges(monkeypatch, tmp_path, capsys):
    # early edges at 1.12 and 1.9 ns, then whole periods from 1.9 ns, as the divider gives them
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, early=(1.12e-9,), first=4)
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["start_err_ps"]) == pytest.approx(20, abs=1)


def test_run_fails_when_the_first_whole_period_ends_after_the_long_probe(monkeypatch, tmp_path):
    # a short period after 2.3 ns, so the first whole period ends near 9.9 ns, after the long probe
    with pytest.raises(loop_bench.common.BenchError, match="no whole divider period"):
        synthetic_run(monkeypatch, tmp_path, 5e9, +1, early=(1.12e-9, 2.3e-9), first=24)


def test_run_fails_when_the_loop_run_divides_otherwise_than_the_probe(monkeypatch, tmp_path):
    # the loop run's whole periods start one clock later than the probe's
    with pytest.raises(loop_bench.common.BenchError, match="wrong fb edge"):
        synthetic_run(monkeypatch, tmp_path, 5e9, +1, first=4, loop_first=5)


def test_jump_sizes_every_step_and_the_wrap():
    # from 0: down-spread steps move the pointer earlier, so +1 goes 0 -> 19
    assert list(loop_bench.jump_sizes([0, 19, 16, 16, 17, 15])) == [1, 3, 0, -1, 2]
    assert list(loop_bench.jump_sizes([18, 19, 0, 1])) == [-1, -1, -1]
    assert list(loop_bench.jump_sizes([1, 0, 17])) == [1, 3]


@pytest.mark.parametrize("pointers", [[0, 5], [0, 12], [3], [0, 20], [-1, 0]])
def test_jump_sizes_reject_impossible_moves(pointers):
    with pytest.raises(measure.MeasureError):
        loop_bench.jump_sizes(pointers)


def test_pointer_codes_read_msb_first():
    time = np.linspace(0, 10e-9, 101)
    high, low = np.full_like(time, 0.7), np.zeros_like(time)
    step = np.where(time < 5e-9, 0.0, 0.7)
    codes = loop_bench.pointer_codes(time, [high, low, low, step, high], [2e-9, 8e-9], 0.7)
    assert list(codes) == [17, 19]


def test_pointer_codes_reject_a_bit_mid_rail():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        loop_bench.pointer_codes(time, [np.full_like(time, 0.35)], [2e-9], 0.7)
    with pytest.raises(measure.MeasureError):
        loop_bench.pointer_codes(time, [np.full(5, 0.7)], [2e-9], 0.7)


def test_agreement_known_case():
    transistor = np.array([20.0, 15.0, 11.0, 8.0])
    open_loop = np.array([20.0, 20.0, 20.0, 20.0])
    model = np.array([20.0, 16.0, 12.0, 10.0])
    response, gain = loop_bench.agreement(transistor, model, open_loop)
    assert response == pytest.approx(10.0)
    assert gain == pytest.approx(100 * 2 / 12)
    # the same error in the other direction, and the sequences swapped
    response, gain = loop_bench.agreement(transistor, transistor - (model - transistor), open_loop)
    assert (response, gain) == (pytest.approx(10.0), pytest.approx(100 * 2 / 12))


def test_agreement_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        loop_bench.agreement([20.0, 10.0], [20.0], [20.0, 20.0])
    with pytest.raises(measure.MeasureError):
        loop_bench.agreement([20.0, np.nan], [20.0, 10.0], [20.0, 20.0])
    with pytest.raises(measure.MeasureError):
        loop_bench.agreement([20.0, 20.0], [20.0, 10.0], [20.0, 20.0])


def test_band_step_toward_the_target_either_way():
    taps = (0.235, 0.35, 0.455)
    # 4.0 GHz at the middle tap spans 3.70 to 4.27 GHz with the design gain
    assert loop_bench.band_step(4.0e9, 0.35, taps, 5.0e9) == -1
    assert loop_bench.band_step(6.5e9, 0.35, taps, 5.0e9) == 1
    assert loop_bench.band_step(5.1e9, 0.35, taps, 5.0e9) == 0


def test_band_step_fails_on_a_garbled_speed():
    with pytest.raises(measure.MeasureError):
        loop_bench.band_step(float("nan"), 0.35, (0.235, 0.35, 0.455), 5.0e9)
    with pytest.raises(measure.MeasureError):
        loop_bench.band_step(-5e9, 0.35, (0.235, 0.35, 0.455), 5.0e9)


def test_reference_source_edges():
    text = loop_bench.reference_source([1e-9, 5e-9], 4e-9)
    values = [float(v) if v[0].isdigit() else v for v in text[4:-1].split()]
    times = values[0::2]
    assert times == sorted(times)
    # source falls at each rise and comes back half a period later
    assert text.startswith("pwl(0 {vdd} 1e-09 {vdd} 1.02e-09 0 3e-09 0 3.02e-09 {vdd} 5e-09 {vdd}")
    # a clearing edge 3.9 ns before the next one falls midway
    assert "2.95e-09 0" in loop_bench.reference_source([1e-9, 4.9e-9], 4e-9)


def test_reference_source_refuses_edges_too_close():
    with pytest.raises(loop_bench.common.BenchError):
        loop_bench.reference_source([1e-9, 1.03e-9], 4e-9)

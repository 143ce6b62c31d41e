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
    # early edges at 1.12 and 1.9 ns, then a whole period of 20 clk_div periods at 5 GHz
    clk = np.arange(1.05e-9, 10e-9, 200e-12)
    assert loop_bench.steady_edge([1.12e-9, 1.9e-9, 5.9e-9], clk, 20, 1e-9) == pytest.approx(5.9e-9)


def test_steady_edge_fails_without_a_whole_period():
    with pytest.raises(measure.MeasureError):
        loop_bench.steady_edge([1.12e-9, 2.3e-9, 5.9e-9], np.arange(1.05e-9, 10e-9, 200e-12), 20, 1e-9)
    with pytest.raises(measure.MeasureError):
        loop_bench.steady_edge([1.12e-9, 9e-9], [0.5e-9], 20, 1e-9)


def synthetic_run(monkeypatch, tmp_path, vco_hz, charge_sign, early=(1.12e-9,), first=4, gain=0.8, drift=0.0,
                  jumps=None, ref_shift=0.0, charge_offset=0.0):
    """run() on made-up waves. The lock run: a clk_div at vco_hz from 1.05 ns, early fb edges, then fb every 20 of its
    edges 50 ps after a clk_div edge, ref at 250 MHz from its crossing with a driver delay of 15 ps, and seven saved
    states. The two runs go on from the chosen state: each error decays by gain a cycle from its start, both runs
    share a drift of drift a cycle, and the filter's zero node steps by charge_sign times the start's sign. jumps is
    a pair of jump lists for the plus and minus runs, and ref_shift moves the lock run's reference."""
    monkeypatch.undo()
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
    clk = np.arange(1.05e-9, 60e-9, 1 / vco_hz)
    fb = np.concatenate((early, clk[first::20] + 50e-12))
    saved = {}

    def simulate(where, run_folder, name, band, vlock, crossing, stop, icp, spread=False, state=None, saves=()):
        time = np.linspace(0, stop, 20001)
        waves = {"vctrl": np.full_like(time, 0.31), "i(vsupply)": np.full_like(time, -1e-3)}
        waves.update({bit: np.zeros_like(time) for bit in loop_bench.POINTER})
        # the source is periodic, so the lock run's reference also rises a period and more before its crossing
        ref = crossing + 15e-12 + np.arange(-2 if state is None else 0, 20) / 250e6
        ref = ref[ref > 0]
        if name == "lock":
            ref = ref + ref_shift
        if state is None:
            for k, moment in enumerate(saves):
                # a marker node carries the moment into the runs' .ic lines
                lines = [f"* Recorded at simulation time: {moment:.12g}", ".ic v(vctrl)=0.31", ".ic v(xpll.vzero)=0.31",
                         f".ic v(marker)={moment * 1e9:.12g}"]
                (run_folder / f"{name}_state{k}.ic").write_text("\n".join(lines) + "\n")
            waves["xpll.vzero"] = np.full_like(time, 0.31)
            edges = {"ref": ref[ref < stop], "fb": fb[fb < stop], "clk_div": clk[clk < stop]}
            saved[name] = edges
            return time, waves, edges
        moment = float(next(line for line in state if "v(marker)" in line).split("=")[1]) * 1e-9
        run_clk = clk - moment
        run_fb = fb[fb > moment] - moment
        sign = 1 if ref[0] < run_fb[0] else -1
        errors = sign * 20e-12 * gain ** np.arange(20) + drift * np.arange(20)
        run_fb = ref + errors
        if jumps is not None:
            codes = np.cumsum(np.concatenate(([0], -np.asarray(jumps[0 if sign > 0 else 1])))) % 20
            for k, code in enumerate(codes):
                later = time > (run_fb[k - 1] + 0.2e-9 if k else 0)
                for index, bit in enumerate(loop_bench.POINTER):
                    waves[bit][later] = 0.7 * (code >> (4 - index) & 1)
        waves["xpll.vzero"] = 0.31 + (sign * charge_sign + charge_offset) * 1e-6 * (time > ref[0] + 0.1e-9)
        return time, waves, {"ref": ref[ref < stop], "fb": run_fb[run_fb < stop],
                              "clk_div": run_clk[(run_clk > 0) & (run_clk < stop)]}

    monkeypatch.setattr(loop_bench, "simulate", simulate)
    loop_bench.run()


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())


def test_run_reports_count_sign_and_power(monkeypatch, tmp_path, capsys):
    synthetic_run(monkeypatch, tmp_path, 5e9, +1)
    values = figures(capsys)
    assert values["count_err"] == "0"
    assert float(values["power_mw"]) == pytest.approx(0.7, rel=1e-3)
    assert float(values["probe_freq_err_ppm"]) == pytest.approx(0, abs=1)
    assert float(values["anchor_freq_err_ppm"]) == pytest.approx(0, abs=1)
    assert values["sign_ok"] == "1"
    assert float(values["ref_delay_ps"]) == pytest.approx(15, abs=0.1)
    assert float(values["start_err_ps"]) == pytest.approx(20, abs=0.1)
    assert float(values["start_err_minus_ps"]) == pytest.approx(-20, abs=0.1)
    assert float(values["step_ps"]) == pytest.approx(20, abs=0.1)
    # each run's error decays by 0.8 a cycle, so the half difference ends at 20 ps 0.8^9
    assert float(values["end_err_ps"]) == pytest.approx(20 * 0.8 ** 9, abs=0.01)
    assert float(values["save_lead_ps"]) == pytest.approx(850, abs=60)
    # no jumps in these waves; both probes read 5.0 GHz at the middle tap, so the line takes the design gain
    # (3.25 GHz/V): 4.626 GHz at 0.235 V counts 473 and 5.341 GHz at 0.455 V counts 546, so
    # icp = (2530 + 36) // 73 = 35
    assert values["jumps"] == "0"
    assert values["icp"] == "35"
    assert float(values["model_err_pct"]) >= 0


def test_run_flags_a_correction_of_the_wrong_sign(monkeypatch, tmp_path, capsys):
    synthetic_run(monkeypatch, tmp_path, 5e9, -1)
    assert figures(capsys)["sign_ok"] == "0"


def test_run_sign_from_the_two_runs_difference(monkeypatch, tmp_path, capsys):
    # both runs lose 3 units of charge at the first pulse, and the plus run still gets 2 more than the minus run
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, charge_offset=-3.0)
    values = figures(capsys)
    assert float(values["first_charge_fc"]) < 0 and float(values["first_charge_minus_fc"]) < 0
    assert float(values["first_charge_step_fc"]) == pytest.approx(90e-12 * 1e-6 * 1e15, rel=1e-3)
    assert values["sign_ok"] == "1"
    synthetic_run(monkeypatch, tmp_path, 5e9, -1, charge_offset=+3.0)
    values = figures(capsys)
    assert float(values["first_charge_fc"]) > 0 and float(values["first_charge_minus_fc"]) > 0
    assert values["sign_ok"] == "0"


def test_run_agreement_ignores_a_drift_both_runs_share(monkeypatch, tmp_path, capsys):
    synthetic_run(monkeypatch, tmp_path, 5e9, +1)
    still = figures(capsys)
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, drift=3e-12)
    drifting = figures(capsys)
    assert float(drifting["drift_end_ps"]) == pytest.approx(27, abs=0.01)
    assert float(still["drift_end_ps"]) == pytest.approx(0, abs=0.01)
    for name in ("model_err_pct", "model_gain_err_pct", "end_err_ps"):
        assert float(drifting[name]) == pytest.approx(float(still[name]), rel=1e-6, abs=1e-9)


def test_run_agreement_follows_the_loop_response(monkeypatch, tmp_path, capsys):
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, gain=0.8)
    slow = figures(capsys)
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, gain=0.4)
    fast = figures(capsys)
    assert float(fast["end_err_ps"]) < float(slow["end_err_ps"])
    assert float(fast["model_gain_err_pct"]) != pytest.approx(float(slow["model_gain_err_pct"]), rel=1e-3)


def test_run_reads_the_jumps(monkeypatch, tmp_path, capsys):
    steps = [0, 0, 0, 0, 0, 1, 2, 3, 2]
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, jumps=(steps, steps))
    values = figures(capsys)
    assert (values["jumps"], values["first_jump_cycle"], values["largest_jump"]) == ("4", "5", "3")


def test_run_fails_when_the_runs_jump_differently(monkeypatch, tmp_path):
    with pytest.raises(loop_bench.common.BenchError, match="different jumps"):
        synthetic_run(monkeypatch, tmp_path, 5e9, +1, jumps=([0] * 5 + [1, 2, 2, 2], [0] * 5 + [1, 2, 3, 2]))


def test_run_starts_after_two_early_edges(monkeypatch, tmp_path, capsys):
    # early edges at 1.12 and 1.9 ns, then whole periods from 1.9 ns, as the divider gives them
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, early=(1.12e-9,), first=4)
    assert float(figures(capsys)["start_err_ps"]) == pytest.approx(20, abs=0.1)


def test_run_fails_without_a_whole_period_in_the_long_probe(monkeypatch, tmp_path):
    # a short period after 2.3 ns, so the first whole period ends near 9.9 ns, after the long probe
    with pytest.raises(loop_bench.common.BenchError, match="no whole divider period"):
        synthetic_run(monkeypatch, tmp_path, 5e9, +1, early=(1.12e-9, 2.3e-9), first=24)


def test_run_fails_when_the_reference_misses_the_whole_period(monkeypatch, tmp_path):
    with pytest.raises(loop_bench.common.BenchError, match="would not start clear"):
        synthetic_run(monkeypatch, tmp_path, 5e9, +1, ref_shift=0.3e-9)


def test_half_difference_removes_a_shared_drift():
    response = np.array([20.0, 14.0, 9.0, 5.0])
    drift = np.array([0.0, 3.0, 7.0, 12.0])
    assert loop_bench.half_difference(response + drift, -response + drift) == pytest.approx(response)
    assert loop_bench.half_difference(-response + drift, response + drift) == pytest.approx(-response)


def test_half_difference_rejects_garbled_runs():
    with pytest.raises(measure.MeasureError):
        loop_bench.half_difference([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasureError):
        loop_bench.half_difference([1.0, np.nan], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        loop_bench.half_difference([], [])


def test_agreement_on_two_runs_with_a_shared_drift():
    # the transistors and the model each with a drift of their own: the figures are those of the drift-free responses
    transistor = np.array([20.0, 15.0, 11.0, 8.0])
    model = np.array([20.0, 16.0, 12.0, 10.0])
    open_loop = np.full(4, 20.0)
    expected = loop_bench.agreement(transistor, model, open_loop)
    drift, model_drift = np.array([0.0, 4.0, 9.0, 15.0]), np.array([0.0, 1.0, 2.5, 4.0])
    halves = [loop_bench.half_difference(x + d, -x + d) for x, d in
              ((transistor, drift), (model, model_drift), (open_loop, model_drift))]
    assert loop_bench.agreement(*halves) == pytest.approx(expected)
    assert expected == (pytest.approx(10.0), pytest.approx(100 * 2 / 12))


def test_choose_state_nearest_the_lead():
    states = [(moment, {"k": moment}) for moment in (8.0e-9, 8.1e-9, 8.2e-9, 8.3e-9)]
    # the next fb edge at 9.05 ns: leads of 1.05, 0.95, 0.85 and 0.75 ns
    assert loop_bench.choose_state(states, 9.05e-9)[0] == pytest.approx(8.2e-9)
    assert loop_bench.choose_state(states[::-1], 9.05e-9)[0] == pytest.approx(8.2e-9)
    # too close to the edge is never taken, even when nearest
    assert loop_bench.choose_state(states, 9.05e-9, lead=0.7e-9)[0] == pytest.approx(8.3e-9)
    assert loop_bench.choose_state(states, 9.0e-9, lead=0.7e-9)[0] == pytest.approx(8.2e-9)
    with pytest.raises(measure.MeasureError):
        loop_bench.choose_state(states, 8.5e-9)
    # nor too far before it
    assert loop_bench.choose_state(states, 9.05e-9, lead=1.4e-9, most=1.0e-9)[0] == pytest.approx(8.1e-9)
    with pytest.raises(measure.MeasureError):
        loop_bench.choose_state(states, 10e-9)


def test_state_lines_keep_the_state_and_leave_sources():
    values = {"vdd": 0.7, "ref_source": 0.7, "ph0": 0.1, "vctrl": 0.30, "xpll.vzero": 0.29, "xpll.xcp.dummy": 0.18}
    lines = loop_bench.state_lines(values)
    assert sorted(lines) == sorted([".ic v(ph0)=0.1", ".ic v(vctrl)=0.3", ".ic v(xpll.vzero)=0.29",
                                    ".ic v(xpll.xcp.dummy)=0.18"])
    with pytest.raises(loop_bench.common.BenchError):
        loop_bench.state_lines({"ph0": 0.1, "vctrl": 0.3})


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

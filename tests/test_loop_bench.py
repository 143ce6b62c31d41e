import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop_bench  # noqa: E402
import measure  # noqa: E402
from loopmodel.params import Corner, Tuning  # noqa: E402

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


VCTRLS = [0.18, 0.2345, 0.455, 0.51]


def block_corner(mismatch=0.02, **changes):
    """A model corner as the block fits give it: period 150 ps + 20 ps a band code at 0.35 V and 0.7 of f per volt
    around it, so that the controller's search and calibration at N = 20 give band 2 and code 30, and band 2 reaches
    5.0 GHz at 0.2786 V."""
    surface = [[(1 + 0.7 * (v - 0.35)) / (150e-12 + 20e-12 * band) for v in VCTRLS] for band in (0, 4, 8, 12, 15)]
    values = dict(vdd=0.7, tuning=Tuning([0, 4, 8, 12, 15], VCTRLS, surface), i_unit=0.75e-6, r1=5e3, c1=90e-12,
                  c2=1.5e-12, t_reset=60e-12, mismatch=mismatch, vref_lo=0.2345, vref_mid=0.35, vref_hi=0.455,
                  window_lo=0.18, window_hi=0.51, tau_force=None, cal_gain=loop_bench.characterise.cal_gain(),
                  f_ref=250e6)
    values.update(changes)
    return Corner(**values)


def synthetic_run(monkeypatch, tmp_path, vco_hz, charge_sign, early=(1.12e-9,), first=4, gain=0.8, drift=0.0,
                  jumps=None, ref_shift=0.0, charge_offset=0.0, offset=0.0):
    """run() on made-up waves. The probe and the lock run: a clk_div at vco_hz from 1.05 ns, early fb edges, then fb
    every 20 of its edges 50 ps after a clk_div edge, ref at 250 MHz from its crossing with a driver delay of 15 ps,
    and in the lock run fb offset later once the hold is released, and seven saved states. The two runs go on from
    the chosen state: each error decays by gain a cycle from its start, both runs share a drift of drift a cycle, and
    the filter's zero node steps by charge_sign times the start's sign plus charge_offset (in uV). jumps is a pair of
    jump lists for the plus and minus runs, and ref_shift moves the lock run's reference."""
    monkeypatch.undo()
    where = loop_bench.common.point(["--corner", "tt"])
    monkeypatch.setattr(loop_bench.common, "point", lambda: where)
    monkeypatch.setattr(loop_bench.common, "folder", lambda bench, where: tmp_path)
    monkeypatch.setattr(loop_bench.shutil, "copy", lambda *args: None)
    monkeypatch.setattr(loop_bench.characterise, "block_fits", lambda where, folder: (block_corner(), {}, None))
    clk = np.arange(1.05e-9, 120e-9, 1 / vco_hz)
    fb = np.concatenate((early, clk[first::20] + 50e-12))

    def simulate(where, run_folder, name, band, vlock, crossing, stop, icp, spread=False, state=None, saves=(),
                 free=None):
        time = np.linspace(0, stop, 40001)
        waves = {"vctrl": np.full_like(time, 0.31), "i(vsupply)": np.full_like(time, -1e-3)}
        waves.update({bit: np.zeros_like(time) for bit in loop_bench.POINTER})
        # the source is periodic, so the lock run's reference also rises a period and more before its crossing
        ref = crossing + 15e-12 + np.arange(-2 if state is None else 0, 30) / 250e6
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
            lock_fb = fb + (offset if free is not None else 0.0) * (fb > (free or 0.0))
            return time, waves, {"ref": ref[ref < stop], "fb": lock_fb[lock_fb < stop], "clk_div": clk[clk < stop]}
        moment = float(next(line for line in state if "v(marker)" in line).split("=")[1]) * 1e-9
        run_clk = clk - moment
        run_fb = fb[fb > moment] + offset - moment
        sign = 1 if ref[0] < run_fb[0] else -1
        errors = sign * 20e-12 * gain ** np.arange(30) + drift * np.arange(30)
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
    assert values["free_count_err"] == "0"
    assert float(values["power_mw"]) == pytest.approx(0.7, rel=1e-3)
    assert float(values["speed_freq_err_ppm"]) == pytest.approx(0, abs=1)
    assert float(values["probe_freq_err_ppm"]) == pytest.approx(0, abs=1)
    assert float(values["anchor_freq_err_ppm"]) == pytest.approx(0, abs=1)
    assert values["sign_ok"] == "1"
    assert float(values["ref_delay_ps"]) == pytest.approx(15, abs=0.1)
    assert float(values["start_err_ps"]) == pytest.approx(20, abs=0.1)
    assert float(values["start_err_minus_ps"]) == pytest.approx(-20, abs=0.1)
    assert float(values["step_ps"]) == pytest.approx(20, abs=0.1)
    # each run's error decays by 0.8 a cycle, so the half difference ends at 20 ps 0.8^9, with a loop gain of -ln 0.8
    assert float(values["end_err_ps"]) == pytest.approx(20 * 0.8 ** 9, abs=0.01)
    assert float(values["loop_gain"]) == pytest.approx(-np.log(0.8), rel=1e-3)
    assert float(values["save_lead_ps"]) == pytest.approx(850, abs=60)
    # the hold is released 1 ns after the reference edge at 5.9 ns, and the state is saved near 49.05 ns, so ten
    # reference edges (9.9 to 45.9 ns) run free, each on its fb edge
    assert values["free_cycles"] == "10"
    assert float(values["static_offset_ps"]) == pytest.approx(0, abs=0.1)
    # the model's band and code: the controller's search and calibration on the block fits, and its lock voltage
    assert (values["band"], values["icp"]) == ("2", "30")
    assert float(values["model_vlock_v"]) == pytest.approx(0.35 - (1 - 5e9 * 190e-12) / 0.7, abs=1e-5)
    assert values["jumps"] == "0"
    assert float(values["model_err_pct"]) >= 0


def test_run_reads_the_static_offset_of_the_free_cycles(monkeypatch, tmp_path, capsys):
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, offset=3e-12)
    values = figures(capsys)
    assert float(values["static_offset_ps"]) == pytest.approx(3, abs=0.1)
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, offset=-7e-12)
    assert float(figures(capsys)["static_offset_ps"]) == pytest.approx(-7, abs=0.1)


def test_run_flags_a_correction_of_the_wrong_sign(monkeypatch, tmp_path, capsys):
    synthetic_run(monkeypatch, tmp_path, 5e9, -1)
    assert figures(capsys)["sign_ok"] == "0"


def test_run_judges_the_sign_on_each_run_alone(monkeypatch, tmp_path, capsys):
    # both runs lose 3 units of charge at the first pulse: the difference still has the step's sign, but the plus run
    # corrects the wrong way
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, charge_offset=-3.0)
    values = figures(capsys)
    assert float(values["first_charge_fc"]) < 0 and float(values["first_charge_minus_fc"]) < 0
    assert float(values["first_charge_step_fc"]) == pytest.approx(90e-12 * 1e-6 * 1e15, rel=1e-3)
    assert values["sign_ok"] == "0"
    # the same in the other direction flips the minus run
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, charge_offset=+3.0)
    values = figures(capsys)
    assert float(values["first_charge_fc"]) > 0 and float(values["first_charge_minus_fc"]) > 0
    assert values["sign_ok"] == "0"
    # a common charge smaller than the step's leaves both runs right
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, charge_offset=-0.5)
    assert figures(capsys)["sign_ok"] == "1"


def test_run_agreement_ignores_a_drift_both_runs_share(monkeypatch, tmp_path, capsys):
    synthetic_run(monkeypatch, tmp_path, 5e9, +1)
    still = figures(capsys)
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, drift=3e-12)
    drifting = figures(capsys)
    assert float(drifting["drift_end_ps"]) == pytest.approx(27, abs=0.01)
    assert float(still["drift_end_ps"]) == pytest.approx(0, abs=0.01)
    for name in ("model_err_pct", "model_gain_err_pct", "end_err_ps", "loop_gain"):
        assert float(drifting[name]) == pytest.approx(float(still[name]), rel=1e-6, abs=1e-9)


def test_run_agreement_follows_the_loop_response(monkeypatch, tmp_path, capsys):
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, gain=0.8)
    slow = figures(capsys)
    synthetic_run(monkeypatch, tmp_path, 5e9, +1, gain=0.4)
    fast = figures(capsys)
    assert float(fast["end_err_ps"]) < float(slow["end_err_ps"])
    assert float(fast["loop_gain"]) == pytest.approx(-np.log(0.4), rel=1e-3)
    assert float(fast["model_gain_err_pct"]) != pytest.approx(float(slow["model_gain_err_pct"]), rel=1e-3)
    assert float(fast["model_loop_gain"]) == pytest.approx(float(slow["model_loop_gain"]), rel=1e-9)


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


def test_run_fails_without_a_whole_period_in_the_probe(monkeypatch, tmp_path):
    # a short period after 2.3 ns, so the first whole period ends near 9.9 ns, after the probe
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
    assert expected[0] == pytest.approx(10.0)
    assert expected[2] == pytest.approx(100 * 2 / 12)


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
    # the transistors remove 20 % of the error a cycle and the model 10 %: -ln 0.9 against -ln 0.8 is 52.8 % low
    cycles = np.arange(10)
    transistor = 20.0 * 0.8 ** cycles
    model = 20.0 * 0.9 ** cycles
    open_loop = np.full(10, 20.0)
    response, gain, correction = loop_bench.agreement(transistor, model, open_loop)
    assert response == pytest.approx(100 * np.max(model - transistor) / 20)
    assert gain == pytest.approx(100 * (1 - np.log(0.9) / np.log(0.8)))
    assert correction == pytest.approx(100 * (1 - (1 - 0.9 ** 9) / (1 - 0.8 ** 9)))
    # a model as much too fast reads a gain error too, and the sequences swapped read the transistors' gain as the bar
    _, fast, _ = loop_bench.agreement(transistor, 20.0 * 0.8 ** (cycles * np.log(0.8 ** 2 / 0.9) / np.log(0.8)),
                                      open_loop)
    assert fast == pytest.approx(gain, rel=1e-6)
    _, swapped, _ = loop_bench.agreement(model, transistor, open_loop)
    assert swapped == pytest.approx(100 * (np.log(0.8) / np.log(0.9) - 1))


def test_agreement_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        loop_bench.agreement([20.0, 10.0, 5.0], [20.0, 10.0], [20.0] * 3)
    with pytest.raises(measure.MeasureError):
        loop_bench.agreement([20.0, np.nan, 5.0], [20.0, 10.0, 5.0], [20.0] * 3)
    with pytest.raises(measure.MeasureError):
        loop_bench.agreement([20.0, 20.0, 20.0], [20.0, 10.0, 5.0], [20.0] * 3)
    with pytest.raises(measure.MeasureError):
        loop_bench.agreement([20.0, 10.0, -1.0], [20.0, 10.0, 5.0], [20.0] * 3)


def test_loop_gain_known_decay():
    errors = 20.0 * 0.8 ** np.arange(10)
    assert loop_bench.loop_gain(errors) == pytest.approx(-np.log(0.8))
    assert loop_bench.loop_gain(-errors) == pytest.approx(-np.log(0.8))
    # twice the share removed a cycle reads a gain of -ln 0.6, not the same figure
    assert loop_bench.loop_gain(20.0 * 0.6 ** np.arange(10)) == pytest.approx(-np.log(0.6))
    # a growing error reads a negative gain
    assert loop_bench.loop_gain(20.0 * 1.1 ** np.arange(10)) == pytest.approx(-np.log(1.1))


@pytest.mark.parametrize("errors", [[20.0, 10.0], [20.0, 10.0, -2.0], [0.0, 1.0, 2.0], [20.0, np.nan, 5.0],
                                    [[20.0, 10.0, 5.0]]])
def test_loop_gain_rejects_garbled_errors(errors):
    with pytest.raises(measure.MeasureError):
        loop_bench.loop_gain(errors)


def step_responses(corner, offset=0.0, shared=None, noise=0.0, seed=1):
    """Half difference of two model runs from +20 and -20 ps about offset with the jumps of the N = 20 peak, each
    with a shared drift and seeded noise added as a stand-in for the transistors."""
    jumps = [0, 0, 0, 0, 0, 1, 3, 2, 2, 2]
    rng = np.random.default_rng(seed)
    vctrl = loop_bench.lock_voltage(corner.tuning.curve(2), 5e9, 0.18, 0.51)
    runs = []
    for sign in (1, -1):
        errors = loop_bench.model_errors(corner, 2, 30, vctrl, offset + sign * 20e-12, jumps, 10)
        if shared is not None:
            errors = errors + shared
        runs.append(errors + noise * rng.standard_normal(errors.size))
    return loop_bench.half_difference(*runs)


def test_agreement_resolves_a_gain_or_resistor_error():
    # the transistors' stand-in: the unperturbed model, started 3 ps off lock, with a shared drift of 2 ps a cycle and
    # 0.05 ps of seeded noise on each run
    nominal = block_corner()
    transistor = step_responses(nominal, offset=3e-12, shared=2e-12 * np.arange(10), noise=0.05e-12)
    # without its pump the loop keeps its step
    open_loop = np.full(10, 20e-12)
    figures = {}
    for name, changes in (("same", {}), ("gain 0.75", {"i_unit": 0.75 * 0.75e-6}), ("gain 1.3", {"i_unit": 1.3 * 0.75e-6}),
                          ("r1 0.75", {"r1": 0.75 * 5e3}), ("r1 1.3", {"r1": 1.3 * 5e3})):
        model = step_responses(block_corner(**changes))
        figures[name] = loop_bench.agreement(transistor, model, open_loop)
    # the loop gain's figure reads 0.04 % unperturbed, and 27.7, 36.8, 23.4 and 27.6 % for the four
    assert figures["same"][1] < 2
    for name in ("gain 0.75", "gain 1.3", "r1 0.75", "r1 1.3"):
        assert figures[name][1] > 20, name
    # the error sequence's figure moves far less: 10.9, 11.5, 9.0 and 9.0 % for the four, 0.17 % unperturbed
    assert figures["same"][0] < 1
    assert all(5 < figures[name][0] < 15 for name in ("gain 0.75", "gain 1.3", "r1 0.75", "r1 1.3"))


def test_lock_voltage_on_a_known_line():
    curve = block_corner().tuning.curve(2)
    # band 2 runs 1 / 190 ps at 0.35 V with 0.7 of it per volt: 5.0 GHz at 0.35 - 0.05 / 0.7 V
    assert loop_bench.lock_voltage(curve, 5e9, 0.18, 0.51) == pytest.approx(0.35 - 0.05 / 0.7, abs=1e-6)
    assert loop_bench.lock_voltage(curve, 5.5e9, 0.18, 0.51) > 0.35
    with pytest.raises(measure.MeasureError):
        loop_bench.lock_voltage(curve, 7e9, 0.18, 0.51)
    with pytest.raises(measure.MeasureError):
        loop_bench.lock_voltage(curve, 3e9, 0.18, 0.51)


def test_free_cycles_read_the_offset_of_the_last_cycles():
    ref = 5.9e-9 + np.arange(14) * PERIOD
    # the placement error decays from 4 ps to a 1.5 ps offset
    errors = 1.5e-12 + 2.5e-12 * 0.5 ** np.arange(14)
    errors_read, offset = loop_bench.free_cycles(ref, ref + errors, 6.9e-9, 49.05e-9)
    # the reference edges at 9.9 to 45.9 ns
    assert errors_read.size == 10
    assert errors_read == pytest.approx(errors[1:11])
    assert offset == pytest.approx(np.mean(errors[6:11]))
    _, early = loop_bench.free_cycles(ref, ref - errors, 6.9e-9, 49.05e-9)
    assert early == pytest.approx(-offset)


def test_free_cycles_need_ten_reference_cycles():
    ref = 5.9e-9 + np.arange(14) * PERIOD
    with pytest.raises(measure.MeasureError):
        loop_bench.free_cycles(ref, ref, 6.9e-9, 44e-9)
    with pytest.raises(measure.MeasureError):
        loop_bench.free_cycles(ref, ref[:5], 6.9e-9, 49.05e-9)


def test_signs_on_each_run_alone():
    assert loop_bench.signs_ok(20e-12, 0.4e-15, -20e-12, -0.4e-15)
    # a common charge that flips one run
    assert not loop_bench.signs_ok(20e-12, -2.6e-15, -20e-12, -3.4e-15)
    assert not loop_bench.signs_ok(20e-12, 3.4e-15, -20e-12, 2.6e-15)
    # the runs must straddle lock: an offset beyond the step leaves both runs late
    assert not loop_bench.signs_ok(45e-12, 0.9e-15, 5e-12, 0.1e-15)


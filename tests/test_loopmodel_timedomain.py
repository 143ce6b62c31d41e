import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from loopmodel.params import Corner, Tuning  # noqa: E402
from loopmodel.timedomain import Loop, phase_step_response  # noqa: E402

VCTRLS = [0.15, 0.25, 0.35, 0.45, 0.55]
T_REF = 4e-9

# band 4 of the made-up ring runs 4.857 GHz (1 + 0.7 (v - 0.35)), so 5 GHz at 0.392017 V with 3.4 GHz/V
V_LOCK = 0.35 + (5e9 * 1.4 / 6.8e9 - 1) / 0.7


def surface(band, v):
    return 6.8e9 * (1 + 0.7 * (v - 0.35)) / (1 + 0.1 * band)


def made_up_corner(**changes):
    bands = (0, 5, 10, 15)
    values = dict(vdd=0.7, tuning=Tuning(bands, VCTRLS, [[surface(b, v) for v in VCTRLS] for b in bands]),
                  i_unit=0.75e-6, r1=5e3, c1=90e-12, c2=1.5e-12, t_reset=80e-12, mismatch=0.0, vref_lo=0.23,
                  vref_mid=0.35, vref_hi=0.47, window_lo=0.18, window_hi=0.51, tau_force=20e-9)
    values.update(changes)
    return Corner(**values)


def run_until(loop, stop):
    events = []
    while loop.time < stop:
        events.append(loop.next_event())
    return events


def last_error(loop):
    ref, fb, _ = [row for row in loop.record if row[1] is not None][-1]
    return fb - ref


def test_first_correction_by_hand():
    # fb 20 ps late: up alone for 20 ps puts Q = 22.5 uA x 20 ps = 4.5e-16 C on C2, a step of 0.300 mV that
    # relaxes with tau = 7.377 ns to Q / 91.5 pF = 4.92 uV. Over the 3.98 ns to the next fb edge the ring
    # gains 3.4 GHz/V x (4.92 uV x 3.98 ns + 0.295 mV x 7.377 ns x (1 - exp(-3.98 / 7.377))) = 3.15e-3
    # cycles, so the second fb edge comes 0.63 ps earlier: 19.37 ps late.
    errors = phase_step_response(made_up_corner(), 20, 4, 30, V_LOCK, 20e-12, [0] * 10, 10)
    assert errors[0] == pytest.approx(20e-12, abs=1e-16)
    assert errors[1] == pytest.approx(19.37e-12, abs=0.03e-12)


@pytest.mark.parametrize("start", [20e-12, -20e-12])
def test_phase_error_settles_toward_zero(start):
    corner = made_up_corner()
    errors = phase_step_response(corner, 20, 4, 30, V_LOCK, start, [0] * 10, 10)
    assert len(errors) == 10
    assert errors[0] == pytest.approx(start, abs=1e-16)
    assert np.all(np.diff(errors) * np.sign(start) < 0)
    assert 0 < errors[9] / start < 0.9

    loop = Loop(corner, 20, 4, 30, V_LOCK, phase_error=start)
    run_until(loop, 3e-6)
    assert abs(last_error(loop)) < 0.05e-12
    assert loop.vctrl == pytest.approx(V_LOCK, abs=1e-5)


@pytest.mark.parametrize("mismatch", [0.05, -0.05])
def test_static_offset_from_mismatch(mismatch):
    # up and down both on for the 80 ps reset pulse leave mismatch x Icp x 80 ps, which down alone for
    # 0.05 x 80 ps / 0.975 = 4.10 ps (fb early) cancels; up alone for as long when the mismatch is negative
    loop = Loop(made_up_corner(mismatch=mismatch), 20, 4, 30, V_LOCK)
    run_until(loop, 3e-6)
    assert last_error(loop) == pytest.approx(-mismatch * 80e-12 / 0.975, abs=0.02e-12)


def test_forced_mid_settles_within_five_tau():
    loop = Loop(made_up_corner(), 20, 4, 30, 0.25)
    loop.set_controls(pump_en=False, force="mid")
    run_until(loop, 100e-9)
    expected = 0.35 - 0.1 * math.exp(-loop.time / 20e-9)
    assert loop.vctrl == pytest.approx(expected, abs=1e-9)
    assert loop.vzero == pytest.approx(expected, abs=1e-9)
    assert abs(loop.vctrl - 0.35) <= 0.1 * math.exp(-5) * (1 + 1e-9)

    # a later control leaves the force alone; an explicit None releases it
    loop.set_controls(jump=0)
    assert loop.force == "mid"
    loop.set_controls(force=None)
    assert loop.force is None


def test_fb_count_at_lock_and_off_lock():
    loop = Loop(made_up_corner(), 20, 4, 30, V_LOCK, t0=0.0, phase_error=3e-12)
    events = run_until(loop, 300 * T_REF)
    start = 200 * T_REF
    fb = [t for kind, t in events if kind == "fb" and start <= t < start + 64 * T_REF]
    assert abs(len(fb) - 64) <= 1

    # band 3 at the same vctrl runs 5.385 GHz with the pump off: 68.9 edges in 64 reference periods
    loop = Loop(made_up_corner(), 20, 3, 30, V_LOCK)
    loop.set_controls(pump_en=False)
    events = run_until(loop, 300e-9)
    fb = [t for kind, t in events if kind == "fb" and 10 * T_REF <= t < 74 * T_REF]
    assert len(fb) in (68, 69)


@pytest.mark.parametrize("jump", [3, -1])
def test_jump_shortens_divider_period(jump):
    # with the pump off the ring holds 5 GHz, so each period is (20 - y / 20) / 5 GHz
    loop = Loop(made_up_corner(), 20, 4, 30, V_LOCK)
    loop.set_controls(pump_en=False)
    edges = []
    while len(edges) < 4:
        kind, t = loop.next_event()
        if kind == "fb":
            edges.append(t)
            loop.set_controls(jump=jump)
    assert np.diff(edges) == pytest.approx([(20 - jump / 20) / 5e9] * 3, abs=1e-16)


def test_divider_reset_holds_fb():
    loop = Loop(made_up_corner(), 20, 4, 30, V_LOCK)
    loop.set_controls(pump_en=False, div_rst=True)
    events = run_until(loop, 40e-9)
    assert all(kind == "ref" for kind, _ in events)
    released = loop.time
    loop.set_controls(div_rst=False)
    kind, t = loop.next_event()
    while kind != "fb":
        kind, t = loop.next_event()
    assert t - released == pytest.approx(20 / 5e9, abs=1e-16)


def test_record_pairs_edges():
    loop = Loop(made_up_corner(), 20, 4, 30, V_LOCK, phase_error=10e-12)
    run_until(loop, 20 * T_REF)
    rows = loop.record
    assert len(rows) >= 20
    assert rows[0][0] == 0.0 and rows[0][1] == pytest.approx(10e-12, abs=1e-16)
    assert all(abs(fb - ref) < 12e-12 for ref, fb, _ in rows if fb is not None)
    assert rows[0][2] == pytest.approx(V_LOCK)


def test_twenty_microseconds_of_loop():
    loop = Loop(made_up_corner(), 20, 4, 30, V_LOCK, phase_error=20e-12)
    start = time.process_time()
    run_until(loop, 20e-6)
    print(f"cpu {time.process_time() - start:.2f} s for 20 us")
    assert len(loop.record) == 5001


def test_loop_rejects_garbled_controls():
    corner = made_up_corner()
    with pytest.raises(ValueError):
        Loop(corner, 9, 4, 30, V_LOCK)
    with pytest.raises(ValueError):
        Loop(corner, 20, 4, 64, V_LOCK)
    loop = Loop(corner, 20, 4, 30, V_LOCK)
    with pytest.raises(ValueError):
        loop.set_controls(force="top")
    with pytest.raises(ValueError):
        loop.set_controls(jump=4)
    with pytest.raises(ValueError):
        loop.set_controls(band=16)
    with pytest.raises(ValueError):
        phase_step_response(corner, 20, 4, 30, V_LOCK, 20e-12, [0] * 5, 10)


def test_correction_matches_linear_loop():
    # the linear loop's error response 1 / (1 + L) to a 20 ps step, sampled at the reference edges, against
    # the event-driven loop; the event-driven loop delivers each cycle's charge at its edges and so leads the
    # continuous one by about half a cycle, some 5 % of the correction by the tenth cycle
    import control
    from loopmodel import linear

    corner = made_up_corner()
    error = control.feedback(1, linear.open_loop(30 * 0.75e-6, 3.4e9, 20, 5e3, 90e-12, 1.5e-12))
    response = control.step_response(error, T=np.arange(10) * T_REF)
    expected = 20e-12 * np.asarray(response.outputs).ravel()
    modelled = phase_step_response(corner, 20, 4, 30, V_LOCK, 20e-12, [0] * 10, 10)
    correction = 20e-12 - expected[9]
    assert 20e-12 - modelled[9] == pytest.approx(correction, rel=0.10)
    assert correction == pytest.approx(9.29e-12, rel=0.01)


def test_no_force_without_a_measured_settling():
    corner = made_up_corner(tau_force=None)
    loop = Loop(corner, 20, 4, 30, 0.35)
    loop.set_controls(force=None, jump=0)
    with pytest.raises(ValueError):
        loop.set_controls(force="mid")
    with pytest.raises(ValueError):
        made_up_corner(tau_force=-1e-9)


def test_no_time_domain_loop_without_a_reset_pulse():
    Loop(made_up_corner(), 20, 4, 30, 0.35)
    with pytest.raises(ValueError):
        Loop(made_up_corner(t_reset=None), 20, 4, 30, 0.35)

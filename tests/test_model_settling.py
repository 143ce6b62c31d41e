import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import characterise  # noqa: E402
import common  # noqa: E402
import measure  # noqa: E402
import model_settling  # noqa: E402

PERIOD = 4e-9
CUBIC = np.array([5.0e9, 8.0e9, -3.0e9, 2.0e9])


def reference(cycles=60):
    return 1e-9 + PERIOD * np.arange(cycles)


def flat_vctrl(ref, level=0.35):
    time = np.linspace(0, ref[-1] + PERIOD, 20 * ref.size)
    return time, np.full_like(time, level)


def test_fit_recovers_cubic():
    vctrls = np.linspace(0.18, 0.51, 6)
    freqs = np.polynomial.polynomial.polyval(vctrls - 0.35, CUBIC)
    assert model_settling.fit_tuning(vctrls, freqs, 0.35) == pytest.approx(CUBIC, rel=1e-6)


def test_fit_uses_center():
    vctrls = np.linspace(0.18, 0.51, 6)
    freqs = np.polynomial.polynomial.polyval(vctrls - 0.30, CUBIC)
    assert model_settling.fit_tuning(vctrls, freqs, 0.30)[0] == pytest.approx(5.0e9, rel=1e-6)
    assert model_settling.fit_tuning(vctrls, freqs, 0.35)[0] != pytest.approx(5.0e9, rel=1e-3)


@pytest.mark.parametrize("vctrls, freqs", [
    ([0.2, 0.3, 0.4, 0.5, 0.6], [4e9, 4.5e9, 5e9, 5.5e9]),
    ([0.2, 0.3, 0.4, 0.5], [4e9, 4.5e9, 5e9, 5.5e9]),
    ([0.2, 0.3, 0.4, 0.5, 0.6], [4e9, 4.5e9, np.nan, 5.5e9, 6e9]),
    ([0.2, 0.3, 0.4, 0.5, 0.6], [4e9, 4.5e9, 0.0, 5.5e9, 6e9]),
    ([0.2, 0.2, 0.2, 0.5, 0.5], [4e9, 4e9, 4e9, 5.5e9, 5.5e9]),
])
def test_fit_rejects_bad_input(vctrls, freqs):
    with pytest.raises(measure.MeasureError):
        model_settling.fit_tuning(vctrls, freqs, 0.35)


def test_fit_rejects_scattered_points():
    vctrls = np.linspace(0.18, 0.51, 6)
    freqs = np.polynomial.polynomial.polyval(vctrls - 0.35, CUBIC) * np.array([1, 1.05, 0.95, 1.05, 0.95, 1])
    with pytest.raises(measure.MeasureError):
        model_settling.fit_tuning(vctrls, freqs, 0.35)


def test_lock_voltage_linear():
    coefficients = [5.0e9, 1.0e10, 0.0, 0.0]
    assert model_settling.lock_voltage(coefficients, 0.35, 5.2e9, 0.18, 0.51) == pytest.approx(0.37, abs=1e-5)
    assert model_settling.lock_voltage(coefficients, 0.35, 4.8e9, 0.18, 0.51) == pytest.approx(0.33, abs=1e-5)


@pytest.mark.parametrize("coefficients, target", [
    ([5.0e9, 1.0e10, 0.0, 0.0], 7.0e9),
    ([5.0e9, 1.0e10, 0.0, 0.0], 3.0e9),
    ([5.0e9, -1.0e10, 0.0, 0.0], 5.0e9),
])
def test_lock_voltage_fails_outside(coefficients, target):
    with pytest.raises(measure.MeasureError):
        model_settling.lock_voltage(coefficients, 0.35, target, 0.18, 0.51)


def band_frequency(band):
    """A bank whose periods follow the bank's own curve from 6.5 GHz at band 0 to 2.0 GHz at band 15."""
    first, last = 1 / 6.5e9, 1 / 2.0e9
    return 1 / (first + (last - first) * characterise.band_share(band))


@pytest.mark.parametrize("band", [0, 1, 2, 3, 4, 7, 12, 15])
def test_predict_band_recovers_code(band):
    target = band_frequency(band) * 1.004
    assert characterise.predict_band(band_frequency(0), band_frequency(15), target) == band


def test_predict_band_nearest_between_codes():
    # a third of the way from band 2 to band 3 in period, and two thirds
    near_2 = 1 / (2 / 3 / band_frequency(2) + 1 / 3 / band_frequency(3))
    near_3 = 1 / (1 / 3 / band_frequency(2) + 2 / 3 / band_frequency(3))
    assert characterise.predict_band(band_frequency(0), band_frequency(15), near_2) == 2
    assert characterise.predict_band(band_frequency(0), band_frequency(15), near_3) == 3


def test_band_share_ends_and_middle():
    assert characterise.band_share(0) == 0
    assert characterise.band_share(15) == pytest.approx(1)
    assert characterise.band_share(8) == pytest.approx(0.46, abs=0.005)


def test_predict_band_clips_to_range():
    assert characterise.predict_band(band_frequency(0), band_frequency(15), 9e9) == 0
    assert characterise.predict_band(band_frequency(0), band_frequency(15), 1e9) == 15


@pytest.mark.parametrize("first, last", [(5e9, 5e9), (np.nan, 4e9), (6e9, 0.0), (2e9, 6.5e9)])
def test_predict_band_rejects_bad_ends(first, last):
    with pytest.raises(measure.MeasureError):
        characterise.predict_band(first, last, 5e9)


def test_phase_error_sign_and_size():
    ref = reference()
    assert model_settling.phase_errors(ref, ref + 7e-12) == pytest.approx(np.full(ref.size, 7e-12), abs=1e-15)
    assert model_settling.phase_errors(ref, ref - 7e-12) == pytest.approx(np.full(ref.size, -7e-12), abs=1e-15)
    assert model_settling.phase_errors(ref + 7e-12, ref) == pytest.approx(np.full(ref.size, -7e-12), abs=1e-15)


def test_phase_error_picks_nearest_fb_edge():
    ref = reference()
    fb = ref + 0.3 * PERIOD
    assert model_settling.phase_errors(ref, fb)[5] == pytest.approx(0.3 * PERIOD)
    fb = ref + 0.7 * PERIOD
    assert model_settling.phase_errors(ref, fb)[5] == pytest.approx(-0.3 * PERIOD)


@pytest.mark.parametrize("offset", [9e-12, -9e-12])
def test_settled_series_is_locked(offset):
    ref = reference()
    time, vctrl = flat_vctrl(ref)
    held, worst, drift = model_settling.lock_state(ref, ref + offset, time, vctrl)
    assert held
    assert worst == pytest.approx(9e-12, abs=1e-15)
    assert drift == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset", [11e-12, -11e-12])
def test_offset_beyond_limit_is_not_locked(offset):
    ref = reference()
    time, vctrl = flat_vctrl(ref)
    assert not model_settling.lock_state(ref, ref + offset, time, vctrl)[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_drifting_phase_is_not_locked(sign):
    ref = reference()
    time, vctrl = flat_vctrl(ref)
    fb = ref + sign * 0.5e-12 * np.arange(ref.size)
    held, worst, _ = model_settling.lock_state(ref, fb, time, vctrl)
    assert not held
    assert worst == pytest.approx(0.5e-12 * (ref.size - 1), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_drifting_vctrl_is_not_locked(sign):
    ref = reference()
    time = np.linspace(0, ref[-1] + PERIOD, 20 * ref.size)
    vctrl = 0.35 + sign * 3e-3 * time / (25 * PERIOD)
    held, _, drift = model_settling.lock_state(ref, ref + 2e-12, time, vctrl)
    assert not held
    assert drift == pytest.approx(3e-3 * 24 / 25, rel=0.01)

    vctrl = 0.35 + sign * 1.5e-3 * time / (25 * PERIOD)
    assert model_settling.lock_state(ref, ref + 2e-12, time, vctrl)[0]


def test_vctrl_ripple_within_cycle_is_locked():
    ref = reference()
    time = np.linspace(0, ref[-1] + PERIOD, 200 * ref.size)
    vctrl = 0.35 + 5e-3 * np.sin(2 * np.pi * time / PERIOD)
    assert model_settling.lock_state(ref, ref + 2e-12, time, vctrl)[0]


@pytest.mark.parametrize("slip", ["missing", "extra"])
def test_cycle_slip_is_not_locked(slip):
    ref = reference()
    time, vctrl = flat_vctrl(ref)
    fb = ref + 2e-12
    if slip == "missing":
        fb = np.delete(fb, ref.size - 10)
    else:
        fb = np.sort(np.append(fb, fb[-10] + PERIOD / 2))
    assert not model_settling.lock_state(ref, fb, time, vctrl)[0]


def test_slip_before_window_is_locked():
    ref = reference()
    time, vctrl = flat_vctrl(ref)
    fb = np.delete(ref + 2e-12, 5)
    assert model_settling.lock_state(ref, fb, time, vctrl)[0]


@pytest.mark.parametrize("ref, fb", [
    (np.array([1e-9, 5e-9]), np.array([1e-9, 5e-9])),
    (reference()[::-1], reference()),
    (reference(), np.append(reference()[:-1], np.nan)),
    (reference(), np.array([])),
    (reference().reshape(6, 10), reference()),
])
def test_garbled_edges_fail(ref, fb):
    time, vctrl = flat_vctrl(reference())
    with pytest.raises(measure.MeasureError):
        model_settling.lock_state(ref, fb, time, vctrl)


def test_vctrl_short_of_window_fails():
    ref = reference()
    time = np.linspace(0, ref[-5], 1000)
    with pytest.raises(measure.MeasureError):
        model_settling.lock_state(ref, ref, time, np.full_like(time, 0.35))


def test_cycle_means_of_ramp():
    time = np.linspace(0, 10, 1001)
    means = model_settling.cycle_means(time, 2 * time, [1.0, 3.0, 7.0])
    assert means == pytest.approx([4.0, 10.0])


def test_settle_time():
    ref = reference(40)
    errors = np.where(np.arange(40) < 12, 50e-12, 3e-12)
    errors[4] = -2e-12
    assert model_settling.settle_time(ref, errors) == pytest.approx(ref[12])
    assert model_settling.settle_time(ref, -errors) == pytest.approx(ref[12])
    errors[-1] = -20e-12
    assert model_settling.settle_time(ref, errors) is None
    with pytest.raises(measure.MeasureError):
        model_settling.settle_time(ref, errors[:-1])


OSCILLATOR_DECK = """behavioural oscillator at fixed control voltage
vsupply vdd 0 0.7
vcontrol vctrl 0 {vctrl}
cload fb 0 1f
noscillator vctrl fb vdd 0 ring_divider
.model ring_divider oscillator f0=5e9 f1=8e9 f2=-3e9 f3=2e9 vcenter=0.35 vlow=0.18 vhigh=0.51 ratio=20 phase0=0.25
.options method=trap
.tran 1p 60n 0 50p
.meas tran first when v(fb)=0.35 rise=1
.meas tran second when v(fb)=0.35 rise=2
.meas tran last when v(fb)=0.35 rise=12
.end
"""


@pytest.fixture(scope="module")
def oscillator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("oscillator")
    compiler = shutil.which("openvaf")
    assert compiler, "openvaf is not on PATH"
    subprocess.run([compiler, "-o", str(folder / "oscillator.osdi"), str(ROOT / "veriloga" / "oscillator.va")], check=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {folder / 'oscillator.osdi'}\n")
    return folder


@pytest.mark.parametrize("vctrl, slope_only", [(0.27, False), (0.43, False), (0.60, True)])
def test_oscillator_matches_fit(oscillator, monkeypatch, vctrl, slope_only):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(oscillator))
    _, values = common.ngspice(OSCILLATOR_DECK.format(vctrl=vctrl), oscillator, f"fixed{vctrl}", ["first", "second", "last"])
    if slope_only:
        x = 0.51 - 0.35
        edge = np.polynomial.polynomial.polyval(x, CUBIC)
        slope = np.polynomial.polynomial.polyval(x, np.polynomial.polynomial.polyder(CUBIC))
        expected = edge + slope * (vctrl - 0.51)
    else:
        expected = np.polynomial.polynomial.polyval(vctrl - 0.35, CUBIC)
    measured = 20 * 10 / (values["last"] - values["second"])
    assert measured == pytest.approx(expected, rel=1e-3)
    assert values["first"] == pytest.approx(0.75 * 20 / expected, abs=2e-12)


DIVIDER_DECK = """behavioural ring at fixed control voltage through the XSPICE divider
vsupply vdd 0 0.7
vcontrol vctrl 0 {vctrl}
nring vctrl ring vdd 0 ring_model
.model ring_model oscillator f0=5e9 f1=8e9 f2=-3e9 f3=2e9 vcenter=0.35 vlow=0.18 vhigh=0.51 ratio=1 divider=20
+ phase0=0.75 start=1n rise=10p
aring [%vd(ring 0)] [ring_digital] ring_bridge
.model ring_bridge adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
adivider ring_digital fb_digital divider
.model divider d_fdiv div_factor=20 high_cycles=10 i_count=0 rise_delay=1p fall_delay=1p
afb [fb_digital] [fb] fb_bridge
.model fb_bridge dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
.options method=trap
.tran 1p 30n 0 100p
.meas tran ring_first when v(ring)=0.35 rise=1
.meas tran ring_second when v(ring)=0.35 rise=2
.meas tran fb_first when v(fb)=0.35 rise=1
.meas tran fb_second when v(fb)=0.35 rise=2
.meas tran fb_last when v(fb)=0.35 rise=6
.meas tran fb_fall when v(fb)=0.35 fall=1
.end
"""


def test_divider_outside_the_ring_divides_by_twenty_from_the_first_edge(oscillator, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(oscillator))
    names = ["ring_first", "ring_second", "fb_first", "fb_second", "fb_last", "fb_fall"]
    _, values = common.ngspice(DIVIDER_DECK.format(vctrl=0.43), oscillator, "divided", names)
    expected = np.polynomial.polynomial.polyval(0.43 - 0.35, CUBIC)
    # the ring waits at phase 0.75 until 1 ns, so its first rising edge is a quarter period later
    assert values["ring_first"] == pytest.approx(1e-9 + 0.25 / expected, abs=1e-12)
    assert values["ring_second"] - values["ring_first"] == pytest.approx(1 / expected, abs=1e-12)
    # fb rises at that first edge (two 1 ps bridge delays and half the 20 ps ramp) and every 20 periods after it
    assert values["fb_first"] - values["ring_first"] == pytest.approx(12e-12, abs=1.5e-12)
    assert values["fb_second"] - values["fb_first"] == pytest.approx(20 / expected, abs=1.5e-12)
    assert (values["fb_last"] - values["fb_first"]) / 5 == pytest.approx(20 / expected, abs=0.5e-12)
    assert values["fb_fall"] - values["fb_first"] == pytest.approx(10 / expected, abs=1.5e-12)

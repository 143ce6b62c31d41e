import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from loopmodel import calibration, linear  # noqa: E402
from loopmodel.params import Corner, MeasuredTuning, Tuning  # noqa: E402

VCTRLS = [0.15, 0.25, 0.35, 0.45, 0.55]


def surface(band, v):
    # period grows linearly with the code, frequency linearly with vctrl: 6.8 GHz at band 0 and 0.35 V
    return 6.8e9 * (1 + 0.7 * (v - 0.35)) / (1 + 0.1 * band)


def made_up_tuning(bands=(0, 5, 10, 15), function=surface):
    return Tuning(list(bands), VCTRLS, [[function(b, v) for v in VCTRLS] for b in bands])


def made_up_corner(tuning=None, **changes):
    values = dict(vdd=0.7, tuning=tuning or made_up_tuning(), i_unit=0.75e-6, r1=5e3, c1=90e-12, c2=1.5e-12,
                  t_reset=80e-12, mismatch=0.0, vref_lo=0.23, vref_mid=0.35, vref_hi=0.47, window_lo=0.18,
                  window_hi=0.51, tau_force=20e-9)
    values.update(changes)
    return Corner(**values)


# tuning

def test_tuning_recovers_surface_exactly():
    tuning = made_up_tuning()
    print(f"tuning residual {tuning.residual():.3g}")
    assert tuning.residual() < 1e-12
    for band in (0, 3, 7, 15):
        for v in (0.05, 0.2, 0.33, 0.5, 0.7):
            assert tuning.frequency(band, v) == pytest.approx(surface(band, v), rel=1e-12)
            assert tuning.gain(band, v) == pytest.approx(6.8e9 * 0.7 / (1 + 0.1 * band), rel=1e-9)
    assert tuning.frequency(0, 0.35) > tuning.frequency(1, 0.35)


def test_tuning_residual_of_one_bent_point():
    # bands 0, 1, 2 at 1.0, 1.1, 1.2 ns, band 2 measured 12 ps slow (delta). The least-squares line leaves
    # delta / 6 (1, -2, 1) unexplained, so band 1 is fitted at 1.1 + 2 delta / 6 = 1.104 ns and its
    # frequency error is 1.1 / 1.104 - 1 = -3.623e-3; band 2: 1.212 / 1.210 - 1 = +1.653e-3.
    periods = np.array([1.0e-9, 1.1e-9, 1.212e-9])
    tuning = Tuning([0, 1, 2], [0.2, 0.4], np.column_stack([1 / periods, 1 / periods]))
    print(f"bent residual {tuning.residual():.5g}")
    assert tuning.residual() == pytest.approx(0.004 / 1.104, rel=1e-6)


@pytest.mark.parametrize("bands, vctrls, freqs", [
    ([0, 15], [0.2, 0.4], [[5e9, np.nan], [3e9, 4e9]]),
    ([0, 15], [0.2, 0.4], [[5e9, 6e9, 7e9], [3e9, 4e9, 5e9]]),
    ([0, 15], [0.2, 0.4], [[5e9, 6e9], [-3e9, 4e9]]),
    ([0, 15], [0.2, 0.4], [[5e9, 6e9], [0.0, 4e9]]),
    ([0, 15], [0.4, 0.2], [[5e9, 6e9], [3e9, 4e9]]),
    ([0, 0], [0.2, 0.4], [[5e9, 6e9], [3e9, 4e9]]),
    ([0, 16], [0.2, 0.4], [[5e9, 6e9], [3e9, 4e9]]),
    ([0.5, 15], [0.2, 0.4], [[5e9, 6e9], [3e9, 4e9]]),
    ([0, 15], [0.2, 0.4], [[3e9, 4e9], [5e9, 6e9]]),
    ([0], [0.2, 0.4], [[5e9, 6e9]]),
])
def test_tuning_rejects_garbled_input(bands, vctrls, freqs):
    with pytest.raises(ValueError):
        Tuning(bands, vctrls, freqs)


def test_measured_tuning_keeps_each_band():
    # band 5 measured 3 % slow: the quadratic spreads that error, the measured tuning returns it as it is
    bands = list(range(16))
    rows = [[surface(b, v) * (0.97 if b == 5 else 1.0) for v in VCTRLS] for b in bands]
    measured, fitted = MeasuredTuning(bands, VCTRLS, rows), Tuning(bands, VCTRLS, rows)
    assert measured.residual() == 0.0
    assert fitted.residual() > 0.01
    assert measured.frequency(5, 0.35) == pytest.approx(0.97 * surface(5, 0.35), rel=1e-12)
    assert measured.frequency(4, 0.35) == pytest.approx(surface(4, 0.35), rel=1e-12)
    assert measured.gain(6, 0.3) == pytest.approx(6.8e9 * 0.7 / 1.6, rel=1e-9)


def test_measured_tuning_needs_every_band_code():
    rows = [[surface(b, v) for v in VCTRLS] for b in range(15)]
    with pytest.raises(ValueError):
        MeasuredTuning(list(range(15)), VCTRLS, rows)
    tuning = MeasuredTuning(list(range(16)), VCTRLS, rows + [[surface(15, v) for v in VCTRLS]])
    with pytest.raises(ValueError):
        tuning.frequency(2.5, 0.3)


def test_tuning_rejects_band_outside_bank():
    tuning = made_up_tuning()
    with pytest.raises(ValueError):
        tuning.frequency(16, 0.3)
    with pytest.raises(ValueError):
        tuning.gain(-1, 0.3)


def test_corner_rejects_garbled_values():
    with pytest.raises(ValueError):
        made_up_corner(vref_lo=0.4)
    with pytest.raises(ValueError):
        made_up_corner(c1=-90e-12)
    with pytest.raises(ValueError):
        made_up_corner(r1=float("nan"))
    with pytest.raises(TypeError):
        made_up_corner(tuning="nokit")
    with pytest.raises(ValueError):
        made_up_corner(t_reset=-1e-12)
    with pytest.raises(TypeError):
        made_up_corner(t_reset="80p")


def test_corner_without_a_reset_pulse():
    assert made_up_corner(t_reset=None).t_reset is None


# linear loop

def closed_loop_power(omega, icp, kvco, n, r1, c1, c2):
    # |H(jw)|^2 of K (1 + s tau1) / (Ct tau2 s^3 + Ct s^2 + K tau1 s + K), K = Icp Kvco / N
    gain = icp * kvco / n
    total = c1 + c2
    tau1 = r1 * c1
    tau2 = r1 * c1 * c2 / total
    real = gain - total * omega ** 2
    imaginary = gain * tau1 * omega - tau2 * total * omega ** 3
    return gain ** 2 * (1 + (omega * tau1) ** 2) / (real ** 2 + imaginary ** 2)


def test_open_loop_gain_by_hand():
    # at 1 MHz the series branch is 5000 - j 1768.4 ohm and C2 is -j 106103 ohm, so Z = 4827.0 - j 1963.1
    # (5211.0 ohm) and |L| = 25 uA 5211.0 3.5 GHz/V / (20 2 pi 1 MHz) = 3.6284
    omega = 2 * math.pi * 1e6
    branch = 5e3 + 1 / (1j * omega * 90e-12)
    shunt = 1 / (1j * omega * 1.5e-12)
    impedance = branch * shunt / (branch + shunt)
    expected = 25e-6 / (2 * math.pi) * abs(impedance) * 2 * math.pi * 3.5e9 / (20 * omega)
    loop = linear.open_loop(25e-6, 3.5e9, 20, 5e3, 90e-12, 1.5e-12)
    assert abs(loop(1j * omega)) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(3.6284, rel=1e-4)


def test_third_order_bandwidth_and_peaking_by_hand():
    # Icp = 25 uA, Kvco = 3.5 GHz/V, N = 20: K = 4375 A Hz/V
    # tau1 = R1 C1 = 450 ns, Ct = 91.5 pF, tau2 = R1 C1 C2 / Ct = 7.377 ns
    # |H|^2 = K^2 (1 + w^2 tau1^2) / ((K - Ct w^2)^2 + (K tau1 w - tau2 Ct w^3)^2), solved for 1/2 by bisection:
    # w = 2 pi 4.4302 MHz; its largest value is 0.666 dB near 1.4 MHz
    args = (25e-6, 3.5e9, 20, 5e3, 90e-12, 1.5e-12)
    low, high = 2 * math.pi * 2e6, 2 * math.pi * 20e6
    for _ in range(100):
        middle = 0.5 * (low + high)
        if closed_loop_power(middle, *args) > 0.5:
            low = middle
        else:
            high = middle
    by_hand = low / (2 * math.pi)
    grid = 2 * math.pi * np.linspace(0.1e6, 4e6, 40001)
    peak_by_hand = 10 * math.log10(max(closed_loop_power(w, *args) for w in grid))
    assert by_hand == pytest.approx(4.4302e6, rel=1e-4)
    assert peak_by_hand == pytest.approx(0.666, abs=0.002)
    assert linear.bandwidth_hz(*args) == pytest.approx(by_hand, rel=1e-4)
    assert linear.peaking_db(*args) == pytest.approx(peak_by_hand, abs=1e-3)


def test_second_order_limit():
    # C2 = 0: wn^2 = K / C1 = 4375 / 90 pF, wn = 6.9722e6 rad/s, zeta = tau1 wn / 2 = 1.5687
    # w3dB = wn sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1)) = 2 pi 3.8323 MHz
    # peak at x = w^2 / wn^2 = (sqrt(1 + 2 a) - 1) / a with a = 4 z^2; |H|^2 = (1 + a x) / ((1 - x)^2 + a x)
    args = (25e-6, 3.5e9, 20, 5e3, 90e-12, 0.0)
    omega_n = math.sqrt(25e-6 * 3.5e9 / 20 / 90e-12)
    zeta = 450e-9 * omega_n / 2
    spread = 1 + 2 * zeta ** 2
    expected = omega_n * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    a = 4 * zeta ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    peak = 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))
    assert expected == pytest.approx(3.8323e6, rel=1e-4)
    assert linear.bandwidth_hz(*args) == pytest.approx(expected, rel=1e-4)
    assert linear.peaking_db(*args) == pytest.approx(peak, abs=1e-3)

    # a factor of two in Icp moves the bandwidth by well over 10 %
    assert linear.bandwidth_hz(50e-6, *args[1:]) > 1.5 * expected


def test_linear_rejects_garbled_values():
    with pytest.raises(ValueError):
        linear.open_loop(-25e-6, 3.5e9, 20, 5e3, 90e-12, 1.5e-12)
    with pytest.raises(ValueError):
        linear.bandwidth_hz(25e-6, 3.5e9, 20, 5e3, 0.0, 1.5e-12)


# calibration arithmetic

def test_count_floor_and_phase():
    assert calibration.count(5e9, 20, 64, 250e6) == 64
    assert calibration.count(2.5e9, 10, 512, 250e6) == 512
    # 64.5 edges in the window: 64 from phase 0, 65 once the start phase passes one half
    freq = 5e9 * 64.5 / 64
    assert calibration.count(freq, 20, 64, 250e6) == 64
    assert calibration.count(freq, 20, 64, 250e6, phase=0.49) == 64
    assert calibration.count(freq, 20, 64, 250e6, phase=0.51) == 65
    # a ring 3 % slow at N = 10
    assert calibration.count(2.425e9, 10, 512, 250e6) == 496


@pytest.mark.parametrize("freq, n, cycles, phase", [
    (-1e9, 20, 64, 0.0), (float("nan"), 20, 64, 0.0), (5e9, 20, 0, 0.0), (5e9, 20, 64.5, 0.0),
    (5e9, 20, 64, 1.0), (5e9, 0, 64, 0.0)])
def test_count_rejects_garbled_input(freq, n, cycles, phase):
    with pytest.raises(ValueError):
        calibration.count(freq, n, cycles, 250e6, phase)


@pytest.mark.parametrize("cal_gain, diff, icp", [
    (2530, 84, 30),      # 30.12 rounds down
    (2530, 92, 28),      # 27.5 rounds half up
    (2530, 20, 127),     # 126.5 rounds half up
    (2530, 23, 110),     # exact
    (2530, 101, 25),     # 25.05
    (2530, 5060, 1),     # 0.5 rounds up
    (5, 3, 2),           # 1.67, odd difference
    (4, 3, 1),           # 1.33
])
def test_icp_code_rounds_half_up(cal_gain, diff, icp):
    assert calibration.icp_code(cal_gain, diff) == icp


def test_icp_code_rejects_no_difference():
    for diff in (0, -5):
        with pytest.raises(ValueError):
            calibration.icp_code(2530, diff)


@pytest.mark.parametrize("diff, icp, fails", [
    (0, 30, True), (-3, 30, True), (90, 13, True), (90, 14, False), (90, 56, False), (90, 57, True),
    (90, 0, True)])
def test_cal_fails_every_case(diff, icp, fails):
    assert calibration.cal_fails(diff, icp) is fails


def test_band_search_on_made_up_tuning():
    # at vref_mid band b runs 6.8 GHz / (1 + 0.1 b). N = 20 wants 5 GHz, between band 3 (5.231 GHz) and band 4
    # (4.857 GHz). Over 64 cycles band 8 (3.778 GHz) counts 48 and band 4 counts 62, so both bits clear, then
    # band 2 (5.667 GHz) counts 72 and band 3 counts 66, so both stay set: band 3. Over 256 cycles band 2
    # counts 290, band 3 267 and band 4 248, so band 4 (8 from 256) beats band 3 (11).
    # (at 64 or more counts a trial bit stays set)
    corner = made_up_corner()
    assert calibration.band_search(corner, 20) == 4

    # N = 10 wants 2.5 GHz, below band 15 (2.72 GHz) at vref_mid, so the search ends at the slowest band
    assert calibration.band_search(corner, 10) == 15


def test_band_search_compare_both_ways():
    # band b at vref_mid runs f0 / (1 + 0.1 b); with the target between bands 3 and 4 the successive
    # approximation ends at 3, and the compare keeps 3 when it is nearer, else takes 4
    def tuning_for(target_band):
        return made_up_tuning(function=lambda b, v: 5e9 * (1 + 0.1 * target_band) * (1 + 0.7 * (v - 0.35))
                              / (1 + 0.1 * b))
    near_three = made_up_corner(tuning_for(3.2))
    near_four = made_up_corner(tuning_for(3.8))
    assert calibration.band_search(near_three, 20) == 3
    assert calibration.band_search(near_four, 20) == 4


def test_band_search_tie_goes_to_lower_code():
    # bands 3 and 4 at vref_mid count 266.5 and 246.5 over 256 cycles, so 266 and 246, both 10 from 256
    p3, p4 = 256 / 266.5 / 5e9, 256 / 246.5 / 5e9

    def tied(b, v):
        return (1 + 0.7 * (v - 0.35)) / (p3 + (b - 3) * (p4 - p3))
    corner = made_up_corner(made_up_tuning(function=tied))
    assert calibration.count(corner.tuning.frequency(3, 0.35), 20, 256, 250e6) == 266
    assert calibration.count(corner.tuning.frequency(4, 0.35), 20, 256, 250e6) == 246
    assert calibration.band_search(corner, 20) == 3


def test_calibrate_at_known_counts():
    # N = 20, band 4: 4.857 GHz (1 + 0.7 (v - 0.35)); at 0.23 V 4.4491 GHz counts 455.6 -> 455, at 0.47 V
    # 5.2651 GHz counts 539.2 -> 539; diff 84, icp = (2530 + 42) // 84 = 30
    corner = made_up_corner()
    result = calibration.calibrate(corner, 20, 4)
    assert tuple(result) == (4, 455, 539, 30, False)
    assert (result.icp, result["icp"], result["band"], result[3]) == (30, 30, 4, 30)
    with pytest.raises(KeyError):
        result["code"]


def test_calibrate_steps_band_toward_target():
    corner = made_up_corner()
    # band 1 at N = 20: 6.182 GHz at vref_mid, 5.662 GHz at vref_lo counts 579, so it steps once to band 2
    result = calibration.calibrate(corner, 20, 1)
    assert result.band == 2
    assert calibration.count(corner.tuning.frequency(1, 0.23), 20, 512, 250e6) == 579
    # band 7 at N = 20: 4.0 GHz at vref_mid, 4.336 GHz at vref_hi counts 444, so it steps once to band 6
    result = calibration.calibrate(corner, 20, 7)
    assert result.band == 6
    # a band that can't bracket the target after one step still calibrates its gain, and the loop finds out
    assert calibration.calibrate(corner, 20, 12).band == 11


def test_calibrate_fails_on_a_flat_ring():
    flat = made_up_corner(made_up_tuning(function=lambda b, v: 5e9 * (1 + 0.05 * (v - 0.35)) / (1 + 0.01 * b)))
    result = calibration.calibrate(flat, 20, 0)
    assert result.c_hi - result.c_lo < 46
    assert result.fail
    dead = made_up_corner(made_up_tuning(function=lambda b, v: 5e9 * (1 + 1e-6 * (v - 0.35)) / (1 + 0.01 * b)))
    result = calibration.calibrate(dead, 20, 0)
    assert result.c_hi - result.c_lo <= 1 and result.fail


def test_outside_allows_an_eighth_beyond_either_count():
    # difference 96, margin 12: c_lo may exceed 512 by 12, and c_hi may fall short of it by 12
    assert calibration.outside(524, 620) == 0
    assert calibration.outside(525, 621) == -1
    assert calibration.outside(404, 500) == 0
    assert calibration.outside(403, 499) == 1
    # floor of the eighth, as the controller's arithmetic shift
    assert calibration.outside(510, 525) == 0
    assert calibration.outside(514, 529) == -1


def test_tuning_bends_quadratic_in_band_with_four_bands_or_more():
    # a period of 150 ps + 20 ps a code + 0.5 ps a code squared is recovered exactly from five bands
    bent = lambda b, v: 1 / (150e-12 + 20e-12 * b + 0.5e-12 * b * b) * (1 + 0.7 * (v - 0.35))
    tuning = made_up_tuning(bands=(0, 4, 8, 12, 15), function=bent)
    assert tuning.residual() < 1e-9
    assert tuning.frequency(6, 0.35) == pytest.approx(1 / (150e-12 + 120e-12 + 18e-12), rel=1e-9)
    # three bands take a straight line, which misses the bend
    assert made_up_tuning(bands=(0, 8, 15), function=bent).residual() > 0.01

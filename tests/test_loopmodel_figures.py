import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from loopmodel import figures, linear  # noqa: E402
from loopmodel.params import Corner, Tuning  # noqa: E402

VCTRLS = [0.15, 0.25, 0.35, 0.45, 0.55]
F_REF = 250e6
PERIOD = 7936  # 2 D H reference cycles at N = 20 (D = 62, H = 64)


def made_up_corner(center=6.8e9):
    # band b runs center / (1 + 0.1 b) at 0.35 V, with a gain of 0.7 of its frequency per volt
    def surface(band, v):
        return center * (1 + 0.7 * (v - 0.35)) / (1 + 0.1 * band)
    bands = (0, 5, 10, 15)
    tuning = Tuning(bands, VCTRLS, [[surface(b, v) for v in VCTRLS] for b in bands])
    return Corner(vdd=0.7, tuning=tuning, i_unit=0.75e-6, r1=5e3, c1=90e-12, c2=1.5e-12, t_reset=80e-12,
                  mismatch=0.0, vref_lo=0.23, vref_mid=0.35, vref_hi=0.47, window_lo=0.18, window_hi=0.51,
                  tau_force=20e-9)


def hand_loop():
    return linear.closed_loop(25e-6, 3.5e9, 20, 5e3, 90e-12, 1.5e-12)


def triangle(depth, period=PERIOD, periods=3):
    cycles = np.arange(periods * period)
    return depth * (1 - np.abs(2 * np.mod(cycles / period, 1) - 1))


# bandwidth after calibration

def test_bandwidth_sweep_at_one_point():
    # N = 20, band 4: lock at 0.392 V with Kvco = 6.8 GHz x 0.7 / 1.4 = 3.4 GHz/V. Counts at 0.23 V are
    # 455.6 (455 or 456) and at 0.47 V 539.2 (539 or 540); the differences 83 to 85 all give code 30.
    corner = made_up_corner()
    sweep = figures.bandwidth_sweep(corner, ns=[20], bands=[4])
    expected = linear.bandwidth_hz(30 * 0.75e-6, 3.4e9, 20, 5e3, 90e-12, 1.5e-12)
    assert sweep.code_min == sweep.code_max == 30
    assert sweep.bw_min_hz == pytest.approx(expected, rel=1e-6)
    assert sweep.bw_max_hz == pytest.approx(expected, rel=1e-6)
    assert sweep.peaking_max_db == pytest.approx(
        linear.peaking_db(30 * 0.75e-6, 3.4e9, 20, 5e3, 90e-12, 1.5e-12), abs=1e-6)


def test_bandwidth_sweep_in_both_orders():
    # band 3 locks N = 20 at 0.287 V with 3.66 GHz/V and counts 490/491 and 580/581: code 28
    corner = made_up_corner()
    forward = figures.bandwidth_sweep(corner, ns=[20], bands=[3, 4])
    backward = figures.bandwidth_sweep(corner, ns=[20], bands=[4, 3])
    assert forward == backward
    assert (forward.code_min, forward.code_max) == (28, 30)
    low = linear.bandwidth_hz(28 * 0.75e-6, 6.8e9 * 0.7 / 1.3, 20, 5e3, 90e-12, 1.5e-12)
    high = linear.bandwidth_hz(30 * 0.75e-6, 3.4e9, 20, 5e3, 90e-12, 1.5e-12)
    assert forward.bw_min_hz == pytest.approx(min(low, high), rel=1e-6)
    assert forward.bw_max_hz == pytest.approx(max(low, high), rel=1e-6)


def test_bandwidth_sweep_needs_a_lock_point():
    with pytest.raises(ValueError):
        figures.bandwidth_sweep(made_up_corner(), ns=[20], bands=[15])


def test_gain_error_sweep_at_budget_ends():
    # design Icp Kvco / N = 2530 x 0.75 uA x 250 MHz / (512 x 0.24 V) = 3860.47 A Hz/V
    corner = made_up_corner()
    assert figures.design_gain(corner) == pytest.approx(3860.47, rel=1e-5)
    sweep = figures.gain_error_sweep(corner, ns=[20], bands=[4])
    swapped = figures.gain_error_sweep(corner, ns=[20], bands=[4], errors=(0.30, -0.25))
    low = linear.bandwidth_hz(0.75 * 3860.47 * 20 / 3.4e9, 3.4e9, 20, 5e3, 90e-12, 1.5e-12)
    high = linear.bandwidth_hz(1.30 * 3860.47 * 20 / 3.4e9, 3.4e9, 20, 5e3, 90e-12, 1.5e-12)
    for result in (sweep, swapped):
        assert result.bw_min_hz == pytest.approx(low, rel=1e-4)
        assert result.bw_max_hz == pytest.approx(high, rel=1e-4)
    assert high > 1.2 * low


# lock window

def test_window_margin_known_answer():
    # N = 20 picks band 4 (4.857 GHz at 0.35 V): 5 GHz at 0.392017 V, 4.975 GHz (-5000 ppm) at 0.384664 V,
    # 0.117983 V from the window's top. N = 10 ends at band 15 (2.72 GHz at 0.35 V): 2.5 GHz at 0.234454 V,
    # 2.4875 GHz at 0.227888 V, 0.047888 V from its bottom.
    corner = made_up_corner()
    assert figures.window_margin(corner, ns=[20]) == pytest.approx(0.117983, abs=2e-6)
    assert figures.window_margin(corner, ns=[10]) == pytest.approx(0.047888, abs=2e-6)
    assert figures.window_margin(corner, ns=[10, 20]) == pytest.approx(0.047888, abs=2e-6)
    assert figures.window_margin(corner, ns=[20, 10]) == pytest.approx(0.047888, abs=2e-6)


def test_window_margin_takes_one_count_neighbour():
    # centered so band 3 runs 5.192 GHz and band 4 4.821 GHz at 0.35 V: over 256 cycles they count 265 and 246,
    # 9 and 10 from 256, so a one-count error could pick band 4. Band 4 locks 5 GHz at 0.402910 V, 0.107090 V
    # from the top, nearer than band 3's 0.110212 V at 4.975 GHz.
    corner = made_up_corner(center=5e9 * 1.35)
    rows = figures.window_points(corner, ns=[20])
    assert sorted({row[1] for row in rows}) == [3, 4]
    assert figures.window_margin(corner, ns=[20]) == pytest.approx(0.107090, abs=2e-6)


# spread

def test_output_frequency_follows_a_held_jump():
    # one step a cycle removes f_ref / 20 = 12.5 MHz from 5 GHz once the loop settles
    frequency = figures.output_frequency(np.ones(4000), 20, hand_loop())
    assert frequency[0] == pytest.approx(5e9, abs=1e3)
    assert frequency[-1] == pytest.approx(5e9 - 12.5e6, rel=1e-9)
    with pytest.raises(ValueError):
        figures.output_frequency([0.0, np.nan, 1.0], 20, hand_loop())


def test_spread_of_ideal_triangle():
    # peak code 62/32 at N = 20 is -62 / 12800 = -4843.75 ppm; a 125-cycle window centred on the vertex of a
    # 3968-cycle slope averages 125 / 15872 of the depth less: -4805.60 ppm
    expected = -62 / 12800 * (1 - 125 / 15872) * 1e6
    ideal = 20 * F_REF - F_REF * triangle(62 / 32) / 20
    assert figures.spread_ppm(ideal, 20) == pytest.approx(expected, abs=0.01)

    # through the loop the vertex overshoots by about 11 ppm
    looped = figures.output_frequency(triangle(62 / 32), 20, hand_loop())
    assert figures.spread_ppm(looped, 20) == pytest.approx(expected - 11, abs=3)

    # the same jumps at N = 10 spread twice as far
    half = 10 * F_REF - F_REF * triangle(62 / 32) / 20
    assert figures.spread_ppm(half, 10) == pytest.approx(2 * expected, abs=0.02)


def test_spread_picks_deepest_window_in_both_orders():
    base = np.full(2000, 5e9)
    first = base.copy()
    first[200:400] -= 20e6
    first[1200:1400] -= 10e6
    second = first[::-1].copy()
    assert figures.spread_ppm(first, 20) == pytest.approx(-4000, abs=1e-6)
    assert figures.spread_ppm(second, 20) == pytest.approx(-4000, abs=1e-6)
    with pytest.raises(ValueError):
        figures.spread_ppm(base[:100], 20)


def test_modulation_frequency():
    assert figures.modulation_khz(triangle(24e6)) == pytest.approx(F_REF / 7936 / 1e3, rel=1e-6)
    # N = 15: D = 47, H = 84
    assert figures.modulation_khz(triangle(24e6, period=7896)) == pytest.approx(31.662, abs=1e-3)
    looped = figures.output_frequency(triangle(62 / 32), 20, hand_loop())
    assert figures.modulation_khz(looped) == pytest.approx(31.502, abs=1e-3)
    with pytest.raises(ValueError):
        figures.modulation_khz(triangle(24e6, periods=1)[:6000])
    with pytest.raises(ValueError):
        figures.modulation_khz(np.full(20000, 5e9))


def test_triangle_error():
    ideal = 5e9 - triangle(24.2e6)
    assert figures.triangle_err_pct(ideal) < 1e-6
    looped = figures.output_frequency(triangle(62 / 32), 20, hand_loop())
    assert figures.triangle_err_pct(looped) < 0.5

    # a 1 MHz bump over one whole window stands 1 / 24.2 = 4.13 % of the depth off the triangle
    bumped = ideal.copy()
    bumped[1000:1125] += 1e6
    assert figures.triangle_err_pct(bumped) == pytest.approx(100 / 24.2, abs=0.15)
    with pytest.raises(ValueError):
        figures.triangle_err_pct(np.full(20000, 5e9), period=PERIOD)


def test_emi_reduction():
    assert figures.emi_db(np.full(8000, 5e9), 20) == pytest.approx(0.0, abs=1e-9)

    # a wide triangle spreads the carrier evenly over its width W, so a Gaussian filter of 1 MHz (noise width
    # 1.0645 MHz) holds 1.0645 MHz / W of it: 13.57 dB for 24.2 MHz and 7.51 dB for 6 MHz
    assert figures.emi_db(5e9 - triangle(24.2e6), 20) == pytest.approx(10 * math.log10(24.2 / 1.0645), abs=0.1)
    assert figures.emi_db(5e9 - triangle(6e6), 20) == pytest.approx(10 * math.log10(6 / 1.0645), abs=0.1)
    with pytest.raises(ValueError):
        figures.emi_db(5e9 - triangle(24e6)[:5000], 20)

    # the average holds every part of the modulation equally, so one whole period reads as three do
    one = figures.emi_db(5e9 - triangle(24.2e6, periods=1), 20, period=PERIOD)
    assert one == pytest.approx(figures.emi_db(5e9 - triangle(24.2e6, periods=3), 20), abs=0.01)


def test_cycle_to_cycle_in_both_orders():
    # 5.000 to 5.001 GHz: 200 ps less 199.96 ps = 0.03999 ps; 5.000 to 4.998 GHz: 0.08003 ps
    rising = np.array([5e9, 5e9, 5.001e9, 5.001e9, 4.998e9, 5e9])
    expected = 1e12 * (1 / 4.998e9 - 1 / 5.001e9)
    assert figures.c2c_ps(rising) == pytest.approx(expected, rel=1e-9)
    assert figures.c2c_ps(rising[::-1]) == pytest.approx(expected, rel=1e-9)
    assert figures.c2c_ps([5e9, 5.001e9]) == pytest.approx(0.039992, rel=1e-4)
    with pytest.raises(ValueError):
        figures.c2c_ps([5e9, 0.0])
    with pytest.raises(ValueError):
        figures.c2c_ps([5e9])


def test_figures_take_a_corner():
    # the corner's own loop after search and calibration at N = 20: band 4, code 30, 3.4 GHz/V
    corner = made_up_corner()
    y = triangle(62 / 32)
    from_corner = figures.output_frequency(y, 20, corner)
    direct = figures.output_frequency(y, 20, linear.closed_loop(30 * 0.75e-6, 3.4e9, 20, 5e3, 90e-12, 1.5e-12))
    assert from_corner == pytest.approx(direct, rel=1e-12)
    assert figures.spread_ppm(from_corner, 20, corner) == pytest.approx(figures.spread_ppm(direct, 20), abs=1e-6)
    assert figures.modulation_khz(from_corner, corner) == pytest.approx(31.502, abs=1e-3)
    assert figures.triangle_err_pct(from_corner, corner) < 0.5
    assert figures.emi_db(from_corner, 20, corner) == pytest.approx(figures.emi_db(direct, 20), abs=1e-6)
    assert figures.c2c_ps(from_corner, 20, corner) == pytest.approx(figures.c2c_ps(direct), rel=1e-6)
    with pytest.raises(ValueError):
        figures.c2c_ps(from_corner, 10, corner)
    with pytest.raises(TypeError):
        figures.spread_ppm(from_corner, 20, "nokit")

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import characterise  # noqa: E402
import measure  # noqa: E402
import noise_bench  # noqa: E402
from loopmodel import linear, noise  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 200e-12
KT = 1.380649e-23 * 298.15


# integration and jitter

def test_flicker_integral_is_log_ratio():
    f = noise.offsets(1e4, 1e8)
    assert noise.integrate(f, 1 / f) == pytest.approx(math.log(1e4), rel=1e-9)


def test_white_integral_and_jitter():
    f = noise.offsets(1e4, 1e8, per_decade=200)
    ssb = np.full(f.size, 1e-15)
    assert noise.integrate(f, ssb) == pytest.approx(1e-15 * (1e8 - 1e4), rel=1e-3)
    expected = math.sqrt(2 * 1e-15 * (1e8 - 1e4)) / (2 * math.pi * 5e9)
    assert noise.jitter(f, ssb, 5e9) == pytest.approx(expected, rel=1e-3)


def test_jitter_doubles_with_four_times_the_noise():
    f = noise.offsets()
    ssb = 1e-8 / f ** 2
    assert noise.jitter(f, 4 * ssb, 5e9) == pytest.approx(2 * noise.jitter(f, ssb, 5e9), rel=1e-12)


def test_first_order_high_pass_against_closed_form():
    # L(f) = a / f^2 through |f^2 / (f^2 + fc^2)|: the integral of a / (f^2 + fc^2) is a / fc atan(f / fc)
    a, fc = 1e-2, 1e6
    f = noise.offsets(per_decade=400)
    shaped = a / f ** 2 * f ** 2 / (f ** 2 + fc ** 2)
    closed = a / fc * (math.atan(1e8 / fc) - math.atan(1e4 / fc))
    assert noise.integrate(f, shaped) == pytest.approx(closed, rel=1e-4)


def test_garbled_spectrum_fails():
    f = noise.offsets()
    with pytest.raises(ValueError):
        noise.integrate(f, np.full(f.size, np.nan))
    with pytest.raises(ValueError):
        noise.integrate(f[::-1], np.ones(f.size))
    with pytest.raises(ValueError):
        noise.integrate(f, -np.ones(f.size))


# oscillator phase noise

def test_constant_isf_white_noise_closed_form():
    # Gamma = 1 everywhere: phase = integral of i / q_max, so S_phi = S_i / (q_max w)^2 and L = S_phi / 2
    f = np.array([1e5, 1e6, 1e7])
    q_max, white = 4e-15, 1e-24
    gamma_rms, gamma_dc = noise.isf_moments(np.ones(64))
    expected = white / (q_max * 2 * math.pi * f) ** 2 / 2
    assert noise.oscillator_phase_noise(f, gamma_rms, gamma_dc, q_max, white) == pytest.approx(expected, rel=1e-12)


def test_sinusoidal_isf_moments_and_phase_noise():
    x = np.arange(200) / 200
    gamma = 0.2 + 0.8 * np.cos(2 * math.pi * x)
    gamma_rms, gamma_dc = noise.isf_moments(gamma)
    assert gamma_dc == pytest.approx(0.2)
    assert gamma_rms == pytest.approx(math.sqrt(0.04 + 0.32))
    white_only = noise.oscillator_phase_noise(1e6, gamma_rms, gamma_dc, 1e-15, 1e-24)
    assert white_only == pytest.approx(0.36 * 1e-24 / (8 * math.pi ** 2 * 1e-30 * 1e12))
    flicker_only = noise.oscillator_phase_noise(1e6, 0.0, gamma_dc, 1e-15, 0.0, 1e-22)
    assert flicker_only == pytest.approx(0.04 * 1e-22 / (8 * math.pi ** 2 * 1e-30 * 1e12))


SWEEP = np.logspace(3, 9, 13)
F0 = 5e9


def harmonic_case(gamma, floor, harmonics, points=16):
    """A device's low sweep (flat at floor up to 1 GHz) and harmonic spectra, the same at every held point."""
    return np.tile(np.full(SWEEP.size, floor), (points, 1)), np.tile(harmonics, (points, 1))


def test_white_at_harmonics_of_a_rising_spectrum():
    # gamma = c0 + c1 cos + c2 cos 2: c0^2 S(0) + c1^2 / 2 S(f0) + c2^2 / 2 S(2 f0)
    x = np.arange(16) / 16
    gamma = 0.1 + 0.5 * np.cos(2 * math.pi * x + 0.3) + 0.2 * np.cos(4 * math.pi * x - 1.1)
    rising = np.array([1.7, 2.0, 2.2, 2.4]) * 1e-24
    spectrum, harmonics = harmonic_case(gamma, 1e-24, rising)
    terms, flicker = noise_bench.ring_terms(gamma, SWEEP, [spectrum], [harmonics])
    assert terms[:3] == pytest.approx([0.01e-24, 0.125 * 1.7e-24, 0.02 * 2.0e-24], rel=1e-9, abs=0)
    assert np.sum(terms) == pytest.approx(0.2625e-24, rel=1e-9, abs=0)
    assert flicker == pytest.approx(np.zeros(SWEEP.size), abs=1e-40)

    # the floor at 1 GHz reads mean(gamma^2) S(1 GHz), 0.155e-24, and harmonics swapped read otherwise
    assert noise_bench.floor_white(gamma, SWEEP, [spectrum], 1e9) == pytest.approx(0.155e-24, rel=1e-9, abs=0)
    swapped = rising[[1, 0, 2, 3]]
    terms, _ = noise_bench.ring_terms(gamma, SWEEP, [spectrum], [np.tile(swapped, (16, 1))])
    assert np.sum(terms) == pytest.approx((0.01 + 0.125 * 2.0 + 0.02 * 1.7) * 1e-24, rel=1e-9, abs=0)


def test_white_at_harmonics_of_a_modulated_source():
    # gamma = cos, noise amplitude 1 + cos / 2 over the cycle: the product 1/4 + cos + cos 2 / 4 takes the
    # spectrum at 0, f0 and 2 f0 with weights 1/16, 1/2 and 1/32
    x = np.arange(16) / 16
    gamma = np.cos(2 * math.pi * x)
    power = (1 + 0.5 * np.cos(2 * math.pi * x)) ** 2
    floor = power * 1e-24
    harmonics = power[:, None] * np.array([2.0, 3.0, 4.0, 5.0]) * 1e-24
    terms = noise_bench.harmonic_white(gamma, floor, harmonics)
    assert terms[:3] == pytest.approx([1e-24 / 16, 1e-24, 3e-24 / 32], rel=1e-9, abs=0)
    assert np.sum(terms) == pytest.approx(1.15625e-24, rel=1e-9, abs=0)
    assert noise_bench.harmonic_white(-gamma, floor, harmonics) == pytest.approx(terms, rel=1e-12, abs=0)


def test_white_above_the_last_harmonic_takes_its_spectrum():
    x = np.arange(16) / 16
    gamma = np.cos(2 * math.pi * 6 * x) + 0.5 * np.cos(2 * math.pi * 8 * x)
    terms = noise_bench.harmonic_white(gamma, np.full(16, 1e-24), np.tile([2e-24, 3e-24, 4e-24, 5e-24], (16, 1)))
    assert terms[6] == pytest.approx(0.5 * 5e-24, rel=1e-9, abs=0)
    assert terms[8] == pytest.approx(0.25 * 5e-24, rel=1e-9, abs=0)
    assert np.sum(terms) == pytest.approx(0.75 * 5e-24, rel=1e-9, abs=0)


def test_flat_spectrum_gives_the_mean_of_gamma_squared():
    # today's figure: sum over devices of mean(Gamma^2 S), each device's noise modulated over the cycle
    x = np.arange(16) / 16
    gamma = 0.3 + np.sin(2 * math.pi * x) - 0.4 * np.cos(6 * math.pi * x) + 0.2 * np.sin(14 * math.pi * x)
    modulations = [1 + 0.8 * np.cos(2 * math.pi * x), 0.2 + x]
    spectra, harmonics = [], []
    for level, modulation in zip([2e-24, 5e-25], modulations):
        spectra.append(np.outer(modulation * level, np.ones(SWEEP.size)))
        harmonics.append(np.outer(modulation * level, np.ones(4)))
    terms, flicker = noise_bench.ring_terms(gamma, SWEEP, spectra, harmonics)
    expected = sum(np.mean(gamma ** 2 * s[:, 0]) for s in spectra)
    assert np.sum(terms) == pytest.approx(expected, rel=1e-12, abs=0)
    assert noise_bench.floor_white(gamma, SWEEP, spectra, 1e9) == pytest.approx(expected, rel=1e-12, abs=0)
    assert np.all(flicker <= 1e-12 * expected)


def test_flicker_fit_below_the_floor():
    a, b = 1e-24, 3e-19
    rising = np.where(SWEEP > 1e8, 1.7, 1.0)
    floor, flicker = noise_bench.flicker_fit(SWEEP, (a + b / SWEEP) * rising)
    assert floor == pytest.approx(a, rel=1e-9, abs=0) and flicker == pytest.approx(b, rel=1e-9, abs=0)
    floor, flicker = noise_bench.flicker_fit(SWEEP, np.full(SWEEP.size, a))
    assert floor == pytest.approx(a, rel=1e-12, abs=0) and flicker == 0.0
    floor, flicker = noise_bench.flicker_fit(SWEEP, b / SWEEP)
    assert floor == 0.0 and flicker == pytest.approx(b, rel=1e-12, abs=0)
    both = np.array([(a + b / SWEEP), (2 * a + b / SWEEP / 4)])
    floor, flicker = noise_bench.flicker_fit(SWEEP, both)
    assert floor == pytest.approx([a, 2 * a], rel=1e-9, abs=0)
    assert flicker == pytest.approx([b, b / 4], rel=1e-9, abs=0)


def test_flicker_term_takes_the_isf_mean_of_the_fitted_part():
    x = np.arange(8) / 8
    gamma = 0.5 + np.sin(2 * math.pi * x)
    modulation = 1 + 0.5 * np.cos(2 * math.pi * x)
    spectrum = np.outer(modulation, 1e-24 + 3e-19 / SWEEP)
    _, flicker = noise_bench.ring_terms(gamma, SWEEP, [spectrum], [np.outer(modulation, np.full(4, 1e-24))])
    assert flicker == pytest.approx(np.mean(gamma * np.sqrt(modulation * 3e-19)) ** 2 / SWEEP, rel=1e-9, abs=0)


def test_garbled_spectra_for_the_fit_and_harmonics_fail():
    gamma = np.ones(8)
    with pytest.raises(MeasureError):
        noise_bench.flicker_fit(SWEEP, np.full(SWEEP.size, np.nan))
    with pytest.raises(MeasureError):
        noise_bench.flicker_fit(SWEEP[-3:], np.ones(3))
    with pytest.raises(MeasureError):
        noise_bench.harmonic_white(gamma, np.ones(8), np.ones((8, 0)))
    with pytest.raises(MeasureError):
        noise_bench.harmonic_white(gamma, np.ones(8), np.ones((7, 4)))
    with pytest.raises(MeasureError):
        noise_bench.harmonic_white(gamma, np.ones(8), np.where(np.eye(8, 4) > 0, np.nan, 1.0))
    spectrum = np.ones((8, SWEEP.size))
    with pytest.raises(MeasureError):
        noise_bench.ring_terms(gamma, SWEEP, [spectrum, spectrum], [np.ones((8, 4))])
    with pytest.raises(MeasureError):
        noise_bench.floor_white(gamma, SWEEP[:-1], [spectrum[:, :-1]], 1e9)


# loop paths

def test_vctrl_noise_jitter_and_resistor_divider():
    r1, c1, c2 = 5e3, 90e-12, 1.5e-12
    assert noise.resistor_vctrl_psd(1e3, r1, c1, c2, 25.0) == pytest.approx(4 * KT * r1 * (c1 / (c1 + c2)) ** 2,
                                                                             rel=1e-6, abs=0)
    pole = (c1 + c2) / (2 * math.pi * r1 * c1 * c2)
    assert noise.resistor_vctrl_psd(pole, r1, c1, c2, 25.0) == pytest.approx(
        noise.resistor_vctrl_psd(1.0, r1, c1, c2, 25.0) / 2, rel=1e-6, abs=0)
    f = noise.offsets(1e3, 1e9)
    one = noise.jitter_from_vctrl_noise(f, np.full(f.size, 1e-16), 25e-6, 3.5e9, 20, r1, c1, c2)
    four = noise.jitter_from_vctrl_noise(f, np.full(f.size, 4e-16), 25e-6, 3.5e9, 20, r1, c1, c2)
    assert four == pytest.approx(2 * one)
    assert 0 < one < 100


def test_loop_shapes_oscillator_and_input_noise_apart():
    loop = linear.open_loop(25e-6, 3.5e9, 20, 5e3, 90e-12, 1.5e-12)
    low, high = np.array([1e4]), np.array([1e8])
    assert noise.high_pass(low, loop)[0] < 1e-3 and noise.high_pass(high, loop)[0] == pytest.approx(1, abs=0.02)
    assert noise.low_pass(low, loop)[0] == pytest.approx(1, abs=1e-3) and noise.low_pass(high, loop)[0] < 1e-2
    assert noise.locked_from_input(low, [1e-14], 20, loop)[0] == pytest.approx(0.5 * 400 * 1e-14, rel=1e-3, abs=0)


def test_vctrl_jitter_with_garbled_input_fails():
    f = noise.offsets()
    with pytest.raises(ValueError):
        noise.jitter_from_vctrl_noise(f, np.ones(f.size - 1), 25e-6, 3.5e9, 20, 5e3, 90e-12, 1.5e-12)


# ISF extraction from edge trains

def train(shifts, kicks, cycles=70, taps=10, drift=0.0):
    """Rising edges of ten taps with each kick's shift added to every edge a cycle after it or later; drift (s) is
    added to the n-th cycle as drift n^2, a ring still settling."""
    edges = []
    for tap in range(taps):
        n = np.arange(cycles)
        base = n * PERIOD + tap * PERIOD / taps + drift * n ** 2
        moved = base + sum(s * (base > k + PERIOD) for s, k in zip(shifts, kicks))
        edges.append(moved)
    return edges


def test_kick_shifts_recovered_with_both_signs():
    kicks = 5 * PERIOD + PERIOD * (4 * np.arange(12) + np.arange(12) / 12)
    shifts = 1e-13 * np.sin(2 * math.pi * np.arange(12) / 12 + 0.3)
    edges = train(shifts, kicks)
    found, phases = noise_bench.kick_shifts(edges, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-17)
    # a kick's phase is read against tap 0's edges as the earlier kicks left them
    expected = [(k - edges[0][edges[0] < k][-1]) / PERIOD for k in kicks]
    distance = np.abs((phases - expected + 0.5) % 1.0 - 0.5)
    assert np.all(distance < 1e-6)
    flipped, _ = noise_bench.kick_shifts(train(-shifts, kicks), kicks, PERIOD)
    assert flipped == pytest.approx(-shifts, abs=1e-17)


def test_kick_shifts_of_alternating_kicks_against_a_drifting_period():
    # a shift of one sign in every kick plus the opposite, as alternating charges give with a mean ISF
    kicks = 5 * PERIOD + PERIOD * (3 * np.arange(20) + np.arange(20) / 20)
    signs = (-1.0) ** np.arange(20)
    shifts = signs * 1e-13 * (0.4 + np.cos(2 * math.pi * np.arange(20) / 20))
    found, _ = noise_bench.kick_shifts(train(shifts, kicks, drift=2e-15), kicks, PERIOD * 1.001)
    assert found == pytest.approx(shifts, abs=2e-16)


def test_isf_sign_and_size_from_shifts():
    phases = np.arange(10) / 10
    shifts = np.where(phases < 0.5, -1e-13, 2e-13)
    grid, gamma = noise_bench.isf_samples(shifts, phases, PERIOD, 1e-16, 1e-15, 10)
    assert gamma[0] == pytest.approx(2 * math.pi * 1e-13 / PERIOD * 10)
    assert gamma[-1] == pytest.approx(-2 * gamma[0])
    _, doubled = noise_bench.isf_samples(shifts, phases, PERIOD, 0.5e-16, 1e-15, 10)
    assert doubled == pytest.approx(2 * gamma)


def test_kick_shifts_with_too_few_edges_fail():
    kicks = 5 * PERIOD + PERIOD * 4 * np.arange(4)
    edges = train(np.zeros(4), kicks, cycles=12)
    with pytest.raises(MeasureError):
        noise_bench.kick_shifts(edges, kicks, PERIOD)


def test_kicks_too_close_fail():
    kicks = 5 * PERIOD + PERIOD * np.arange(4)
    with pytest.raises(MeasureError):
        noise_bench.kick_shifts(train(np.zeros(4), kicks), kicks, PERIOD)


def test_isf_with_a_gap_fails():
    with pytest.raises(MeasureError):
        noise_bench.isf_samples(np.zeros(10), np.linspace(0, 0.5, 10), PERIOD, 1e-16, 1e-15, 8)


# ngspice noise output

RAW = """Title: noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 8
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xbias.nmirror\tvoltage-density
\t3\tonoise_n.xbias.nmirror_id\tvoltage-density
\t4\tonoise_n.xring.xstage0.nstarve_n\tvoltage-density
\t5\tonoise_n.xring.xstage0.nstarve_n_id\tvoltage-density
\t6\tonoise_n.xring.xstage0.nstarve_n_1overf\tvoltage-density
\t7\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+03
\t1.0e-08
\t3.0e-12
\t3.0e-12
\t4.0e-12
\t1.0e-12
\t3.8e-12
\t5.0e-12
 1\t1.0e+09
\t1.0e-09
\t3.0e-13
\t3.0e-13
\t4.0e-13
\t4.0e-13
\t0.0
\t5.0e-13
"""


def test_device_spectra_by_name_and_group(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    f, devices = noise_bench.device_spectra(noise_bench.read_raw(path))
    assert f == pytest.approx([1e3, 1e9])
    assert set(devices) == {"xbias.nmirror", "xring.xstage0.nstarve_n"}
    assert devices["xring.xstage0.nstarve_n"] == pytest.approx([16e-24, 16e-26], rel=1e-9, abs=0)
    assert [noise_bench.group(name) for name in sorted(devices)] == ["bias", "ring"]


def test_raw_without_noise_section_fails(tmp_path):
    path = tmp_path / "constants.raw"
    path.write_text(RAW.replace("onoise_spectrum", "constant").replace("frequency\tfrequency", "time\ttime"))
    with pytest.raises(MeasureError):
        noise_bench.device_spectra(noise_bench.read_raw(path))


def test_raw_cut_short_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(RAW[:-40])
    with pytest.raises(MeasureError):
        noise_bench.read_raw(path)


def test_contributions_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5.0e-12\n", "\t9.0e-12\n"))
    with pytest.raises(MeasureError):
        noise_bench.device_spectra(noise_bench.read_raw(path))


def noise_raw(frequencies, devices):
    """An ascii noise plot of single-generator devices (output densities, V/rtHz) at the frequencies."""
    names = ["frequency", "inoise_spectrum"]
    for device in devices:
        names += [f"onoise_{device}", f"onoise_{device}_id"]
    names.append("onoise_spectrum")
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, frequency in enumerate(frequencies):
        values = [frequency, 1.0]
        for density in devices.values():
            values += [density[k], density[k]]
        values.append(math.sqrt(sum(density[k] ** 2 for density in devices.values())))
        lines.append(f" {k}\t" + "\n\t".join(f"{float(value):.17g}" for value in values))
    return "\n".join(lines) + "\n"


HARMONIC_DEVICES = {"n.xring.xstage0.nstarve_n": [2e-12, 3e-12, 4e-12, 5e-12],
                    "n.xring.xstage1.pinv": [1e-12, 1e-12, 2e-12, 2e-12]}


def test_harmonic_spectra_at_multiples_of_f0(tmp_path):
    path = tmp_path / "held0_harmonics.raw"
    path.write_text(noise_raw(F0 * np.arange(1, 5), HARMONIC_DEVICES))
    devices = noise_bench.harmonic_spectra(noise_bench.read_raw(path), F0)
    assert devices["xring.xstage0.nstarve_n"] == pytest.approx([4e-24, 9e-24, 16e-24, 25e-24], rel=1e-9, abs=0)
    assert devices["xring.xstage1.pinv"] == pytest.approx([1e-24, 1e-24, 4e-24, 4e-24], rel=1e-9, abs=0)
    assert noise_bench.harmonic_raw("held3.raw") == "held3_harmonics.raw"


def test_missing_or_garbled_harmonic_point_fails(tmp_path):
    path = tmp_path / "held0_harmonics.raw"
    cases = [(F0 * np.arange(1, 4), {name: v[:3] for name, v in HARMONIC_DEVICES.items()}),
             (F0 * np.array([1, 2, 3, 5]), HARMONIC_DEVICES),
             (F0 * np.arange(1, 5), {**HARMONIC_DEVICES, "n.xring.xstage1.pinv": [1e-12, np.nan, 2e-12, 2e-12]})]
    for frequencies, devices in cases:
        path.write_text(noise_raw(frequencies, devices))
        with pytest.raises(MeasureError):
            noise_bench.harmonic_spectra(noise_bench.read_raw(path), F0)
    path.write_text(noise_raw(F0 * np.arange(1, 5), HARMONIC_DEVICES))
    with pytest.raises(MeasureError):
        noise_bench.harmonic_spectra(noise_bench.read_raw(path), 1.01 * F0)
    path.write_text(noise_raw(F0 * np.arange(1, 5), HARMONIC_DEVICES)[:-30])
    with pytest.raises(MeasureError):
        noise_bench.harmonic_spectra(noise_bench.read_raw(path), F0)


# lock point

def test_lock_point_on_a_line_and_out_of_range():
    settings = [(3, 0.2), (3, 0.3), (3, 0.4)]
    vlock, slope = characterise.lock_point(settings, [4.0e9, 4.5e9, 5.5e9], 5e9)
    curve = np.polynomial.Polynomial.fit([0.2, 0.3, 0.4], [4.0e9, 4.5e9, 5.5e9], 2)
    assert curve(vlock) == pytest.approx(5e9)
    assert slope == pytest.approx(curve.deriv()(vlock))
    assert 0.3 < vlock < 0.4
    with pytest.raises(MeasureError):
        characterise.lock_point(settings, [4.0e9, 4.5e9, 4.8e9], 5e9)
    with pytest.raises(MeasureError):
        characterise.lock_point(settings, [5.5e9, 4.5e9, 4.0e9], 5e9)


def test_kick_capacitance_from_node_steps():
    time = np.arange(0, 4e-9, 0.5e-12)
    wave = 0.35 + 0.2 * np.sin(2 * math.pi * time / PERIOD)
    kicks = np.array([1.0, 1.6, 2.2, 2.8]) * 1e-9 + np.array([0.0, 0.25, 0.5, 0.75]) * PERIOD
    stepped = wave + sum(0.01 * (time >= k + 0.5e-12) for k in kicks)
    found = noise_bench.kick_capacitance(time, stepped, kicks, 0.1e-15, PERIOD)
    assert found == pytest.approx(0.1e-15 / 0.01, rel=0.05, abs=0)
    with pytest.raises(MeasureError):
        noise_bench.kick_capacitance(time, wave - sum(0.01 * (time >= k) for k in kicks), kicks, 0.1e-15, PERIOD)


# ISF at the held moments

def test_isf_at_offset_phases_matches_the_grid():
    phases = np.arange(16) / 16
    shifts = -1e-13 * np.sin(2 * math.pi * phases)
    _, on_grid = noise_bench.isf_samples(shifts, phases, PERIOD, 1e-16, 1e-15, 16)
    shifted = noise_bench.isf_at(shifts, phases, PERIOD, 1e-16, 1e-15, phases + 1 / 32)
    assert shifted == pytest.approx(0.5 * (on_grid + np.roll(on_grid, -1)))
    halved = noise_bench.isf_at(shifts, phases, PERIOD, 2e-16, 1e-15, phases)
    assert halved == pytest.approx(on_grid / 2)


def test_moment_phases_against_tap_edges():
    edges = 1e-9 + PERIOD * np.arange(10)
    moments = edges[3] + PERIOD * np.array([0.0, 0.25, 0.9, 1.1])
    assert noise_bench.moment_phases(edges, moments, PERIOD) == pytest.approx([0.0, 0.25, 0.9, 0.1], abs=1e-9)
    late = noise_bench.moment_phases(edges, moments, PERIOD * 1.01)
    assert late[2] == pytest.approx(0.9 / 1.01, abs=1e-9)
    with pytest.raises(MeasureError):
        noise_bench.moment_phases(edges, [0.5e-9], PERIOD)


# saved states and nodesets

STATE = """* Intermediate Transient Solution
* Circuit: ring bench isf
* Recorded at simulation time: 2.40051e-09
.ic v(ph0) = 0.61
.ic v(ph1) = 0.52
.ic v(ph2) = 0.43
.ic v(ph3) = 0.3
.ic v(ph4) = 0.1
.ic v(ph5) = 0.02
.ic v(ph6) = 0.11
.ic v(ph7) = 0.25
.ic v(ph8) = 0.4
.ic v(ph9) = 0.55
.ic v(xring.xstage0.vps) = 0.64
.ic v(xring.vps) = 0.58
.ic v(xring.vns) = 0.12
.ic v(xphases.xp0.mid) = 0.05
.ic v(xmux_input3.loaded) = 0.7
.ic v(p3) = 0.69
.ic v(xbias.gate) = 0.33
.ic v(vctrl) = 0.36
"""


def test_saved_state_moment_levels_and_nodesets():
    moment, values = measure.saved_state(STATE)
    assert moment == pytest.approx(2.40051e-9)
    assert noise_bench.tap_levels(values) == pytest.approx([0.61, 0.52, 0.43, 0.3, 0.1, 0.02, 0.11, 0.25, 0.4, 0.55])
    assert noise_bench.rail_levels(values) == pytest.approx([0.58, 0.12])
    lines = noise_bench.nodesets(values)
    assert lines == [".nodeset v(xring.xstage0.vps)=0.64"]


def test_garbled_saved_state_fails():
    with pytest.raises(MeasureError):
        measure.saved_state(STATE.replace("Recorded at simulation time", "Recorded"))
    with pytest.raises(MeasureError):
        measure.saved_state(STATE.replace("= 0.64", "= high"))
    with pytest.raises(MeasureError):
        noise_bench.tap_levels(measure.saved_state(STATE.replace("v(ph7)", "v(node7)"))[1])
    with pytest.raises(MeasureError):
        noise_bench.nodesets({"v(xbias.gate)": 0.33, "v(vctrl)": 0.36})
    with pytest.raises(MeasureError):
        noise_bench.rail_levels(measure.saved_state(STATE.replace("v(xring.vns)", "v(xring.vn)"))[1])


# kick deck

RING_DECK = """ring bench isf
Xring vbn vbp band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vdd vss ring
.ic v(ph0)=0 v(ph5)=0.3
.tran 1p 5e-09 0 3e-12 uic
.control
run
wrdata isf.data v(ph0) v(ph1)
.endc
.end
"""


def test_kick_deck_saves_states_in_order_and_powers_the_ring_apart(monkeypatch):
    monkeypatch.setattr(noise_bench.characterise, "ring_deck", lambda *args, **kwargs: (RING_DECK, [3.5e-9, 5e-9]))
    kicks, charges = np.array([3e-9, 3.6e-9]), np.array([1e-16, -1e-16])
    text = noise_bench.kick_deck(None, None, 2, 0.36, kicks, charges, 5e-9, [2.4e-9, 2.5e-9])
    control = text[text.index(".control"):].splitlines()
    assert control[1:10] == ["stop when time gt 2.4e-09", "run", "wrnodev state0.ic", "delete all",
                             "stop when time gt 2.5e-09", "resume", "wrnodev state1.ic", "delete all", "resume"]
    assert "vdd_ring vss ring\nVring_supply vdd vdd_ring 0\n" in text
    assert "wrdata isf.data v(ph0) v(ph1) i(vring_supply)" in text
    assert "3.0005e-09 0.0002" in text and "3.6005e-09 -0.0002" in text
    assert ".tran 1e-12 5e-09 0 1e-12 uic" in text


def test_kick_deck_without_a_run_line_fails(monkeypatch):
    unfinished = RING_DECK.replace("run\n", "")
    monkeypatch.setattr(noise_bench.characterise, "ring_deck", lambda *args, **kwargs: (unfinished, []))
    with pytest.raises(noise_bench.common.BenchError):
        noise_bench.kick_deck(None, None, 2, 0.36, np.array([3e-9]), np.array([1e-16]), 5e-9, [2.4e-9])


def test_kick_schedule_tap_and_rails():
    times, charges, settle = noise_bench.kick_schedule(4e-9, PERIOD, 12, 8)
    assert times[:12] == pytest.approx(4e-9 + PERIOD * (3 * np.arange(12) + np.arange(12) / 12), rel=1e-9, abs=0)
    assert charges["ph0"][:12] == pytest.approx(1e-16 * (-1.0) ** np.arange(12), rel=1e-9, abs=0)
    assert np.all(charges["ph0"][12:] == 0) and np.all(settle[:12] == 2)

    # rail slots read six cycles after each, one every seven, a spare cycle after the tap's block; each slot kicks
    # both rails, vns alternating and vps in pairs, 1 fC
    times, charges, settle = noise_bench.kick_schedule(4e-9, PERIOD, 20, 12)
    assert set(charges) == {"ph0", "xring.vps", "xring.vns"} and times.size == 32
    assert np.all(settle[:20] == 2) and np.all(settle[20:] == 6)
    assert times[20] == pytest.approx(4e-9 + 61 * PERIOD, rel=1e-12, abs=0)
    assert np.diff(times[20:]) / PERIOD == pytest.approx(np.full(11, 7 + 1 / 12), rel=1e-9, abs=0)
    assert np.all(np.diff(times) > (settle[:-1] + 1) * PERIOD)
    assert (times[20:] - times[20]) / PERIOD % 1 == pytest.approx(np.arange(12) / 12)
    assert np.all(charges["xring.vps"][:20] == 0) and np.all(charges["xring.vns"][:20] == 0)
    assert charges["xring.vns"][20:24] == pytest.approx(1e-15 * np.array([1, -1, 1, -1]), rel=1e-12)
    assert charges["xring.vps"][20:24] == pytest.approx(1e-15 * np.array([1, 1, -1, -1]), rel=1e-12)
    assert np.sum(charges["xring.vps"]) == 0 and np.sum(charges["xring.vns"]) == 0
    assert np.dot(charges["xring.vps"], charges["xring.vns"]) == 0
    with pytest.raises(noise_bench.common.BenchError):
        noise_bench.kick_schedule(4e-9, PERIOD, 1, 12)
    for bad in (10, 4, 0):
        with pytest.raises(noise_bench.common.BenchError):
            noise_bench.kick_schedule(4e-9, PERIOD, 20, bad)


def test_rail_codes_orthogonal_and_of_zero_sum():
    for count in (8, 12, 20):
        codes = noise_bench.rail_codes(count)
        assert set(codes) == set(noise_bench.RAIL_NODES)
        vps, vns = codes["xring.vps"], codes["xring.vns"]
        assert np.all(np.abs(vps) == 1) and np.all(np.abs(vns) == 1)
        assert np.sum(vps) == 0 and np.sum(vns) == 0 and np.dot(vps, vns) == 0


def slow_train(shifts, kicks, ramps, cycles=120, taps=10):
    """Edges of ten taps with each kick's shift reached linearly over its ramp (cycles) after it, as a rail that
    settles through its decoupling."""
    base = [np.arange(cycles) * PERIOD + tap * PERIOD / taps for tap in range(taps)]
    return [edges + sum(s * np.clip((edges - k) / (r * PERIOD), 0, 1) for s, k, r in zip(shifts, kicks, ramps))
            for edges in base]


def test_kick_shifts_read_each_kick_after_its_own_settling():
    # eight tap kicks settled in half a cycle, then eight rail slots whose shift builds over five cycles
    kicks, _, settle = noise_bench.kick_schedule(5 * PERIOD, PERIOD, 8, 8)
    shifts = 1e-13 * np.concatenate((np.sin(2 * math.pi * np.arange(8) / 8 + 0.3), 0.5 + np.cos(np.arange(8))))
    edges = slow_train(shifts, kicks, np.where(settle > 2, 5.0, 0.5))
    found, _ = noise_bench.kick_shifts(edges, kicks, PERIOD, settle)
    assert found == pytest.approx(shifts, rel=0, abs=1e-18)

    # read two cycles after the rail kicks, the edges still moving stray from the train
    with pytest.raises(MeasureError):
        noise_bench.kick_shifts(edges, kicks, PERIOD, np.full(kicks.size, 2.0))
    with pytest.raises(MeasureError):
        noise_bench.kick_shifts(edges, kicks, PERIOD, settle[:-1])
    with pytest.raises(MeasureError):
        noise_bench.kick_shifts(edges, kicks, PERIOD, np.full(kicks.size, 7.5))


def test_settling_by_node():
    assert noise_bench.settling("ph0") == 2 and noise_bench.settling("ph9") == 2
    assert noise_bench.settling("xring.vps") == 6 and noise_bench.settling("xring.vns") == 6
    with pytest.raises(noise_bench.common.BenchError):
        noise_bench.settling("vbn")


def test_kick_deck_gives_each_kicked_node_its_source(monkeypatch):
    monkeypatch.setattr(noise_bench.characterise, "ring_deck", lambda *args, **kwargs: (RING_DECK, [3.5e-9, 5e-9]))
    kicks = np.array([3e-9, 3.6e-9, 4.2e-9, 5.6e-9])
    charges = {"ph0": np.array([1e-16, -1e-16, 0, 0]), "xring.vps": np.array([0, 0, 1e-15, 1e-15]),
               "xring.vns": np.array([0, 0, 1e-15, -1e-15])}
    text = noise_bench.kick_deck(None, None, 2, 0.36, kicks, charges, 5e-9, [2.4e-9])
    assert ("\nIkick_ph0 0 ph0 pwl(0 0 3e-09 0 3.0005e-09 0.0002 3.001e-09 0 3.6e-09 0 3.6005e-09 -0.0002 "
            "3.601e-09 0)\n") in text
    # the rails kicked in the same slots, each with its own sign
    assert ("\nIkick_xring_vps 0 xring.vps pwl(0 0 4.2e-09 0 4.2005e-09 0.002 4.201e-09 0 5.6e-09 0 5.6005e-09 0.002 "
            "5.601e-09 0)\n") in text
    assert ("\nIkick_xring_vns 0 xring.vns pwl(0 0 4.2e-09 0 4.2005e-09 0.002 4.201e-09 0 5.6e-09 0 5.6005e-09 -0.002 "
            "5.601e-09 0)\n") in text
    with pytest.raises(noise_bench.common.BenchError):
        noise_bench.kick_deck(None, None, 2, 0.36, kicks, {"ph0": np.array([1e-16, -1e-16])}, 5e-9, [2.4e-9])
    with pytest.raises(noise_bench.common.BenchError):
        noise_bench.kick_deck(None, None, 2, 0.36, kicks, {"ph0": np.zeros(4)}, 5e-9, [2.4e-9])


# rails kicked in shared slots

Q_MAX = 2e-15


def rail_shifts(gammas, phases, charges, common=0.0):
    """Each slot's shift from every rail's ISF (a function of phase) and its charge, plus a charge-free part."""
    total = np.zeros(phases.size) + common
    for node, gamma in gammas.items():
        total = total - gamma(phases) * charges[node] * PERIOD / (2 * math.pi * Q_MAX)
    return total


def vns_isf(x):
    return -0.25 + 0.03 * np.cos(2 * math.pi * x) - 0.02 * np.sin(2 * math.pi * x)


def vps_isf(x):
    return 0.004 + 0.002 * np.sin(2 * math.pi * x)


def test_two_rails_separated_from_one_kick_train():
    for slots in (12, 20):
        codes = noise_bench.rail_codes(slots)
        charges = {node: 1e-15 * codes[node] for node in noise_bench.RAIL_NODES}
        phases = (0.13 + np.arange(slots) / slots) % 1.0
        # a charge-free shift of 115 fs in every slot, the period's ambiguity, reaches neither rail
        shifts = rail_shifts({"xring.vns": vns_isf, "xring.vps": vps_isf}, phases, charges,
                             1.15e-13 * (1 + 0.3 * np.cos(2 * math.pi * phases)))
        found = noise_bench.separate_rails(shifts, phases, charges, PERIOD, Q_MAX)
        assert found["isf"]["xring.vns"] == pytest.approx([-0.25, 0.03, -0.02], rel=1e-9, abs=1e-12)
        assert found["isf"]["xring.vps"] == pytest.approx([0.004, 0.0, 0.002], rel=1e-9, abs=1e-12)
        assert found["even"] == pytest.approx(1.15e-13 * math.sqrt(1 + 0.3 ** 2 / 2), rel=1e-9)
        assert found["residual"] < 1e-20
        at = np.arange(16) / 16
        assert noise_bench.rail_isf_at(found["isf"]["xring.vns"], at) == pytest.approx(vns_isf(at), rel=1e-9)
        assert noise_bench.rail_isf_at(found["isf"]["xring.vps"], at) == pytest.approx(vps_isf(at), rel=1e-9, abs=1e-12)

        # the same sign convention as a rail kicked alone: a delay after a positive charge is a negative Gamma
        alone = noise_bench.isf_at(rail_shifts({"xring.vns": vns_isf}, phases, charges), phases, PERIOD,
                                   charges["xring.vns"], Q_MAX, at)
        assert alone == pytest.approx(vns_isf(at), rel=0.01)

        # codes swapped, or a charge read at half its size, give another answer
        swapped = noise_bench.separate_rails(shifts, phases, {"xring.vns": charges["xring.vps"],
                                                              "xring.vps": charges["xring.vns"]}, PERIOD, Q_MAX)
        assert swapped["isf"]["xring.vns"][0] == pytest.approx(0.004, rel=1e-9)
        assert swapped["isf"]["xring.vps"][0] == pytest.approx(-0.25, rel=1e-9)
        doubled = noise_bench.separate_rails(shifts, phases, {node: 2 * c for node, c in charges.items()}, PERIOD,
                                             Q_MAX)
        assert doubled["isf"]["xring.vns"] == pytest.approx(found["isf"]["xring.vns"] / 2, rel=1e-9)
        flipped = noise_bench.separate_rails(shifts, phases, {"xring.vns": -charges["xring.vns"],
                                                              "xring.vps": charges["xring.vps"]}, PERIOD, Q_MAX)
        assert flipped["isf"]["xring.vns"][0] == pytest.approx(0.25, rel=1e-9)


def test_two_rails_through_the_schedule_and_the_edge_fit():
    # the bench's own schedule, edges shifted by a tap ISF and both rails' at once, read back by kick_shifts
    kicks, charges, settle = noise_bench.kick_schedule(5 * PERIOD, PERIOD, 20, 12)
    cycles = int((kicks[-1] + 8 * PERIOD) / PERIOD) + 2
    on_rails = settle > 2
    # each kick's phase against tap 0's edges as the kicks before it left them
    total, x, wanted = 0.0, np.zeros(kicks.size), np.zeros(kicks.size)
    for k, kick in enumerate(kicks):
        x[k] = ((kick - total) / PERIOD) % 1.0
        if on_rails[k]:
            one = {node: charges[node][k:k + 1] for node in noise_bench.RAIL_NODES}
            wanted[k] = rail_shifts({"xring.vns": vns_isf, "xring.vps": vps_isf}, x[k:k + 1], one)[0]
        else:
            wanted[k] = charges["ph0"][k] / 1e-16 * 1e-13 * np.sin(2 * math.pi * x[k])
        total += wanted[k]
    edges = train(wanted, kicks, cycles=cycles)
    shifts, phases = noise_bench.kick_shifts(edges, kicks, PERIOD, settle)
    on = {node: charges[node][on_rails] for node in noise_bench.RAIL_NODES}
    found = noise_bench.separate_rails(shifts[on_rails], phases[on_rails], on, PERIOD, Q_MAX)
    at = np.arange(16) / 16
    assert noise_bench.rail_isf_at(found["isf"]["xring.vns"], at) == pytest.approx(vns_isf(at), rel=1e-4)
    assert noise_bench.rail_isf_at(found["isf"]["xring.vps"], at) == pytest.approx(vps_isf(at), rel=1e-3, abs=1e-6)


def test_rail_separation_with_the_fits_floor_and_the_vps_bound():
    rng = np.random.default_rng(3)
    codes = noise_bench.rail_codes(20)
    charges = {node: 1e-15 * codes[node] for node in noise_bench.RAIL_NODES}
    phases = np.arange(20) / 20
    clean = rail_shifts({"xring.vns": vns_isf, "xring.vps": lambda x: 0.0 * x}, phases, charges)
    found = noise_bench.separate_rails(clean + 2e-15 * rng.standard_normal(20), phases, charges, PERIOD, Q_MAX)
    # the floor of 2 fs a slot is 2 fs / 1 fC x 2 pi q_max / T = 1.26e-4 of Gamma a slot, and a mean over 20 slots
    floor = 2e-15 / 1e-15 * 2 * math.pi * Q_MAX / PERIOD
    assert found["residual"] == pytest.approx(2e-15, rel=0.5)
    assert found["errors"]["xring.vps"][0] == pytest.approx(floor / math.sqrt(20), rel=0.5)
    bound = noise_bench.rail_isf_bound(found["isf"]["xring.vps"], found["errors"]["xring.vps"])
    assert abs(found["isf"]["xring.vps"][0]) < bound < 4 * floor / math.sqrt(20) * 2
    assert noise_bench.rail_isf_bound([0.003, 0.0, 0.004], [0.001, 0.0, 0.0]) == pytest.approx(
        math.sqrt(0.003 ** 2 + 0.004 ** 2 / 2) + 2 * 0.001, rel=1e-12)
    for bad in (([0.003, 0.0], [0.001, 0.0]), ([0.003], [-0.001]), ([np.nan], [0.001]), ([0.003, 0, 0], [0.001])):
        with pytest.raises(MeasureError):
            noise_bench.rail_isf_bound(*bad)


def test_garbled_rail_slots_fail():
    codes = noise_bench.rail_codes(12)
    charges = {node: 1e-15 * codes[node] for node in noise_bench.RAIL_NODES}
    phases = np.arange(12) / 12
    shifts = rail_shifts({"xring.vns": vns_isf, "xring.vps": vps_isf}, phases, charges)
    noise_bench.separate_rails(shifts, phases, charges, PERIOD, Q_MAX)
    same = {node: charges["xring.vns"] for node in noise_bench.RAIL_NODES}
    holes = dict(charges, **{"xring.vps": np.where(np.arange(12) == 3, 0.0, charges["xring.vps"])})
    # a rail ISF with a third harmonic, which the model can't hold, leaves the slots off it
    rough = rail_shifts({"xring.vns": lambda x: -0.25 + 0.1 * np.cos(6 * math.pi * x), "xring.vps": vps_isf}, phases,
                        charges)
    for args in ((np.where(np.arange(12) == 5, np.nan, shifts), phases, charges),
                 (shifts[:-1], phases, charges),
                 (shifts, phases, same),
                 (shifts, phases, holes),
                 (shifts, phases * 0.5, charges),
                 (rough, phases, charges)):
        with pytest.raises(MeasureError):
            noise_bench.separate_rails(*args, PERIOD, Q_MAX)
    with pytest.raises(MeasureError):
        noise_bench.separate_rails(shifts, phases, charges, PERIOD, Q_MAX, harmonics=3)
    with pytest.raises(MeasureError):
        noise_bench.separate_rails(shifts, phases, charges, 0.0, Q_MAX)
    with pytest.raises(MeasureError):
        noise_bench.rail_isf_at([0.1, 0.2], [0.0])


def test_larger_terms_picks_each_device_apart():
    plus = {"tap": {"a": 1.0, "b": 5.0}, "rails": {"c": 2.0}}
    minus = {"tap": {"a": 3.0, "b": 4.0}, "rails": {"c": 1.0}}
    assert noise_bench.larger_terms([plus, minus], lambda kind, terms: terms) == {"tap": {"a": 3.0, "b": 5.0},
                                                                                  "rails": {"c": 2.0}}
    with pytest.raises(MeasureError):
        noise_bench.larger_terms([plus, {"tap": {"a": 1.0}, "rails": {"c": 1.0}}], lambda kind, terms: terms)
    with pytest.raises(MeasureError):
        noise_bench.larger_terms([], lambda kind, terms: terms)


# detector

PFD = """.subckt pfd ref fb up upb dn dnb vdd vss
xupflop vss vdd ref vdd reset_n vdd up_q DFFASRHQNx1_ASAP7_75t_L
Nup4 up up_q vss vss nmos_lvt l=20n nfin=8
xdnflop vss vdd fb vdd reset_n vdd dn_q DFFASRHQNx1_ASAP7_75t_L
xboth vss vdd up_q dn_q both NOR2x1_ASAP7_75t_L
.ends
"""


def test_detector_cell_takes_the_flops_reset_and_set_from_ports(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(PFD)
    text = noise_bench.detector_cell(path)
    assert text.startswith(".subckt pfd_on ref fb up upb dn dnb vdd vss flop_reset flop_set\n")
    assert "xupflop vss vdd ref vdd flop_reset flop_set up_q DFFASRHQNx1_ASAP7_75t_L" in text
    assert "xdnflop vss vdd fb vdd flop_reset flop_set dn_q DFFASRHQNx1_ASAP7_75t_L" in text
    assert "xboth vss vdd up_q dn_q both NOR2x1_ASAP7_75t_L" in text and text.rstrip().endswith(".ends pfd_on")
    path.write_text(PFD.replace("xdnflop", "* xdnflop"))
    with pytest.raises(noise_bench.common.BenchError):
        noise_bench.detector_cell(path)
    path.write_text(PFD.replace("xdnflop vss vdd fb vdd reset_n vdd dn_q", "xdnflop vss vdd fb vdd reset_n dn_q"))
    with pytest.raises(noise_bench.common.BenchError):
        noise_bench.detector_cell(path)


def test_same_pump_ratio_both_ways_and_garbled():
    ideal = np.array([4e-22, 1e-22, 2e-22])
    assert noise_bench.same_pump(2 * ideal, ideal) == pytest.approx(2.0)
    assert noise_bench.same_pump(ideal, 2 * ideal) == pytest.approx(0.5)
    assert noise_bench.same_pump(ideal * [1.0, 1e-6, 1.0], ideal) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        noise_bench.same_pump(ideal[:2], ideal)
    with pytest.raises(MeasureError):
        noise_bench.same_pump(ideal, ideal * [1.0, 0.0, 1.0])
    assert noise_bench.group("xpfd.nup4") == "detector"


# figure of merit

def test_figure_of_merit_known_values():
    assert noise.figure_of_merit(1e-10, 5e9, 1e-3) == pytest.approx(-100 - 20 * math.log10(5000), abs=1e-9)
    assert noise.figure_of_merit(1e-10, 5e9, 2e-3) - noise.figure_of_merit(1e-10, 5e9, 1e-3) == pytest.approx(
        10 * math.log10(2))
    assert noise.figure_of_merit(1e-10, 2.5e9, 1e-3) - noise.figure_of_merit(1e-10, 5e9, 1e-3) == pytest.approx(
        20 * math.log10(2))
    with pytest.raises(ValueError):
        noise.figure_of_merit(0.0, 5e9, 1e-3)
    with pytest.raises(ValueError):
        noise.figure_of_merit(1e-10, 5e9, -1e-3)


# rails

def test_rail_terms_by_device_and_against_the_tap():
    # a rail whose ISF is flat at 0.3: white S gives L = 0.09 S / (8 pi^2 q^2 f^2), one node where the taps count ten
    x = np.arange(16) / 16
    flat = np.full(16, 0.3)
    spectra = {"xring.xrails.nsource_n": np.tile(1e-24 + 2e-19 / SWEEP, (16, 1)),
               "xring.xrails.namp_cm": np.tile(np.full(SWEEP.size, 3e-24), (16, 1))}
    harmonics = {"xring.xrails.nsource_n": np.full((16, 4), 1e-24), "xring.xrails.namp_cm": np.full((16, 4), 3e-24)}
    terms = noise_bench.node_terms(flat, SWEEP, spectra, harmonics)
    white, flicker = terms["total"]
    assert np.sum(white) == pytest.approx(0.09 * 4e-24, rel=1e-9, abs=0)
    assert flicker == pytest.approx(0.09 * 2e-19 / SWEEP, rel=1e-9, abs=0)
    assert np.sum(terms["devices"]["xring.xrails.namp_cm"][0]) == pytest.approx(0.09 * 3e-24, rel=1e-9, abs=0)
    assert np.all(terms["devices"]["xring.xrails.namp_cm"][1] <= 1e-12 * 0.09 * 3e-24)
    f = np.array([1e6, 1e7])
    expected = 0.09 * (4e-24 + 2e-19 / f) / (8 * math.pi ** 2 * 1e-30 * f ** 2)
    assert noise_bench.rail_phase_noise(f, SWEEP, terms["total"], 1e-15) == pytest.approx(expected, rel=1e-6, abs=0)

    # a rail's ISF of opposite sign and a swept one read the same as their square
    negative = noise_bench.node_terms(-flat, SWEEP, spectra, harmonics)["total"]
    assert np.sum(negative[0]) == pytest.approx(np.sum(white), rel=1e-12, abs=0)
    swept = noise_bench.node_terms(0.3 * np.sqrt(2) * np.cos(2 * math.pi * x), SWEEP, spectra, harmonics)["total"]
    assert np.sum(swept[0]) == pytest.approx(np.sum(white), rel=1e-9, abs=0)
    assert np.all(swept[1] <= 1e-12 * np.sum(white))
    with pytest.raises(MeasureError):
        noise_bench.node_terms(flat, SWEEP, spectra, {"xring.xrails.nsource_n": harmonics["xring.xrails.nsource_n"]})
    with pytest.raises(MeasureError):
        noise_bench.node_terms(flat, SWEEP, {}, {})
    with pytest.raises(MeasureError):
        noise_bench.node_terms(flat[:8], SWEEP, spectra, harmonics)


GAIN_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 25.000000
ring_low = 1.044000e-03
ring_high = 1.052000e-03
from_vbn = 4.010000e-03
"""


def test_vbn_gain_by_ac_against_the_secant():
    assert noise_bench.vbn_gain(GAIN_LOG) == pytest.approx(4.01e-3, rel=1e-12)
    bad = {"twice": GAIN_LOG.replace("4.010000e-03", "8.020000e-03"),
           "negative": GAIN_LOG.replace("4.010000e-03", "-4.010000e-03"),
           "falling": GAIN_LOG.replace("1.052000e-03", "1.036000e-03").replace("4.010000e-03", "-4.000000e-03"),
           "swapped": GAIN_LOG.replace("ring_low", "ring_x").replace("ring_high", "ring_low").replace("ring_x",
                                                                                                   "ring_high"),
           "missing": GAIN_LOG.replace("from_vbn", "from_vbp"),
           "garbled": GAIN_LOG.replace("1.044000e-03", "1.044e-03x")}
    for name, text in bad.items():
        with pytest.raises(noise_bench.common.BenchError):
            noise_bench.vbn_gain(text)


def test_held_deck_holds_the_rails_and_reads_three_nodes(monkeypatch):
    monkeypatch.setattr(noise_bench, "ring_lines", lambda *args: ["Xring vbn ring", "Vhold0 ph0 0 dc 0.61 ac 1"])
    text = noise_bench.held_deck(None, None, 2, 0.36, [0.61] * 10, [0.58, 0.12], 0.31, [".nodeset v(xring.a)=0.2"],
                                 "held3.raw", 5e9)
    lines = text.splitlines()
    assert "Vbn vbn 0 dc 0.31 ac 0" in lines and "Vbp" not in text
    assert "Vhold_vps xring.vps 0 dc 0.58 ac 0" in lines and "Vhold_vns xring.vns 0 dc 0.12 ac 0" in lines
    assert "Hvps vps_current 0 Vhold_vps 1" in lines and "Hvns vns_current 0 Vhold_vns 1" in lines
    control = lines[lines.index(".control") + 2:lines.index(".endc")]
    assert control[:6] == ["noise v(node_current) vhold0 dec 2 1e3 1e9 1", "setplot noise1", "write held3.raw",
                           "noise v(node_current) vhold0 lin 4 5e+09 2e+10 1", "setplot noise3",
                           "write held3_harmonics.raw"]
    assert control[6:9] == ["noise v(vps_current) vhold0 dec 2 1e3 1e9 1", "setplot noise5", "write held3_vps.raw"]
    assert control[16:18] == ["setplot noise11", "write held3_vns_harmonics.raw"]
    assert control[18:21] == ["noise v(node_current, vps_current) vhold0 dec 2 1e3 1e9 1", "setplot noise13",
                              "write held3_vps.raw".replace("_vps", "_ph0_vps")]
    assert control[-3:] == ["noise v(vps_current, vns_current) vhold0 lin 4 5e+09 2e+10 1", "setplot noise23",
                            "write held3_vps_vns_harmonics.raw"]
    with pytest.raises(noise_bench.common.BenchError):
        noise_bench.held_deck(None, None, 2, 0.36, [0.61] * 10, [0.58], 0.31, [], "held3.raw", 5e9)


def test_noise_raw_names():
    assert noise_bench.noise_raw("held3.raw", "ph0") == "held3.raw"
    assert noise_bench.noise_raw("held3.raw", "ph0", True) == "held3_harmonics.raw"
    assert noise_bench.noise_raw("held3.raw", "xring.vns", True) == "held3_vns_harmonics.raw"
    assert noise_bench.noise_raw("held3.raw", ("ph0", "xring.vns")) == "held3_ph0_vns.raw"
    assert noise_bench.held_pairs() == [("ph0", "xring.vps"), ("ph0", "xring.vns"), ("xring.vps", "xring.vns")]
    with pytest.raises(noise_bench.common.BenchError):
        noise_bench.noise_raw("held3.raw", "xring.vbn")


def test_gain_deck_and_bias_deck_weight_vbn_alone(monkeypatch, tmp_path):
    monkeypatch.setattr(noise_bench, "ring_lines", lambda *args: ["Xring vbn ring"])
    text = noise_bench.gain_deck(None, None, 2, 0.36, [0.61] * 10, 0.31, [])
    control = text.splitlines()[text.splitlines().index(".control") + 1:]
    assert control[:4] == ["alter vbn dc=0.309", "op", "let ring_low = v(ring_current)", "print ring_low"]
    assert control[4] == "alter vbn dc=0.311" and control[8] == "alter vbn dc=0.31"
    assert "Vhold" not in text.split(".control")[0]

    monkeypatch.setattr(noise_bench.common, "netlist", lambda *args: tmp_path / "cells.spice")
    monkeypatch.setattr(noise_bench.common, "header", lambda *args: tmp_path / "header.spice")
    text = noise_bench.bias_noise_deck(None, None, 0.36, 4.01e-3)
    assert "Ebn ring_current 0 vbn 0 0.00401" in text.splitlines() and "vbp" not in text
    assert "Xbias vdd vss en vss vctrl iref vbn vref_lo vref_mid vref_hi bias" in text
    for gain in (0.0, -4e-3, float("nan")):
        with pytest.raises(noise_bench.common.BenchError):
            noise_bench.bias_noise_deck(None, None, 0.36, gain)


# one device over the tap and the rails at once

NODES = ["ph0", "xring.vps", "xring.vns"]


def held_noise(transfers, power):
    """A device's noise into each held node alone and into each pair's difference, for real transfers h (one per
    node, each points x frequencies) and its own spectrum power."""
    powers = {node: h ** 2 * power for node, h in transfers.items()}
    differences = {(a, b): (transfers[a] - transfers[b]) ** 2 * power for a, b in noise_bench.held_pairs()}
    return powers, differences


def test_channel_between_tap_and_rail_weighs_their_difference():
    # a channel from ph0 to vns: its charge leaves one node and reaches the other, so Gamma_ph0 - Gamma_vns
    x = np.arange(16) / 16
    gammas = {"ph0": -0.1 + 0.3 * np.cos(2 * math.pi * x), "xring.vps": np.full(16, 0.01),
              "xring.vns": np.full(16, -0.25)}
    h = np.outer(1 + 0.5 * np.sin(2 * math.pi * x), np.ones(SWEEP.size))
    power = 1e-24 + 3e-19 / SWEEP
    powers, differences = held_noise({"ph0": h, "xring.vps": 0 * h, "xring.vns": -h}, power)
    amplitude, remainder = noise_bench.weighted_noise(gammas, powers, differences)
    expected = (gammas["ph0"] - gammas["xring.vns"])[:, None] * h * np.sqrt(power)
    assert amplitude == pytest.approx(expected, rel=1e-9, abs=0)
    assert np.all(remainder <= 1e-9 * np.max(expected ** 2))

    # the same channel read as independent nodes takes Gamma_ph0^2 + Gamma_vns^2 instead
    alone = sum(gammas[node][:, None] ** 2 * powers[node] for node in NODES)
    assert np.mean(alone[:, 0]) > 1.5 * np.mean(expected[:, 0] ** 2)

    # flicker through the mean of the weighted amplitude, white through its harmonics
    upper, upper_left = noise_bench.weighted_noise(gammas, *held_noise(
        {"ph0": h[:, :4], "xring.vps": 0 * h[:, :4], "xring.vns": -h[:, :4]}, np.full(4, 2e-24)))
    white, flicker = noise_bench.coherent_terms(SWEEP, amplitude, remainder, upper, upper_left)
    product = (gammas["ph0"] - gammas["xring.vns"]) * h[:, 0]
    assert flicker == pytest.approx(np.mean(product) ** 2 * 3e-19 / SWEEP, rel=1e-6, abs=0)
    assert white[0] == pytest.approx(np.mean(product) ** 2 * 1e-24, rel=1e-6, abs=0)
    assert white[1] == pytest.approx(2 * abs(np.fft.rfft(product)[1] / 16) ** 2 * 2e-24, rel=1e-6, abs=0)


def test_independent_currents_leave_a_remainder_and_swapped_signs_differ():
    x = np.arange(8) / 8
    gammas = {"ph0": 0.2 + np.cos(2 * math.pi * x), "xring.vps": np.full(8, 0.1), "xring.vns": np.full(8, -0.3)}
    one = np.ones((8, 3))
    powers = {"ph0": 4 * one, "xring.vps": one, "xring.vns": 0 * one}
    differences = {("ph0", "xring.vps"): 5 * one, ("ph0", "xring.vns"): 4 * one, ("xring.vps", "xring.vns"): one}
    amplitude, remainder = noise_bench.weighted_noise(gammas, powers, differences)
    assert amplitude == pytest.approx(2 * gammas["ph0"][:, None] * one, rel=1e-12, abs=0)
    assert remainder == pytest.approx(0.01 * one, rel=1e-9, abs=0)

    # the same device with its rail current in phase with the tap's, then against it
    same, _ = noise_bench.weighted_noise(gammas, *held_noise({"ph0": 2 * one, "xring.vps": one,
                                                              "xring.vns": 0 * one}, 1.0))
    against, _ = noise_bench.weighted_noise(gammas, *held_noise({"ph0": 2 * one, "xring.vps": -one,
                                                                 "xring.vns": 0 * one}, 1.0))
    assert same == pytest.approx((2 * gammas["ph0"] + 0.1)[:, None] * one, rel=1e-12, abs=0)
    assert against == pytest.approx((2 * gammas["ph0"] - 0.1)[:, None] * one, rel=1e-12, abs=0)

    # a rails-only device takes its larger rail as the reference
    rails_only, _ = noise_bench.weighted_noise(gammas, *held_noise({"ph0": 0 * one, "xring.vps": 0.1 * one,
                                                                    "xring.vns": one}, 1.0))
    assert rails_only == pytest.approx((-0.3 + 0.01) * one, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        noise_bench.weighted_noise(gammas, powers, {key: value for key, value in list(differences.items())[:2]})
    with pytest.raises(MeasureError):
        noise_bench.weighted_noise(gammas, {**powers, "xring.vns": np.ones((8, 2))}, differences)
    with pytest.raises(MeasureError):
        noise_bench.weighted_noise({**gammas, "ph0": gammas["ph0"][:4]}, powers, differences)


def test_ring_shares_sort_tap_rails_and_other_stages():
    x = np.arange(16) / 16
    gammas = {"ph0": 0.3 * np.cos(2 * math.pi * x), "xring.vps": np.zeros(16), "xring.vns": np.full(16, -0.2)}
    tap = np.ones((16, SWEEP.size))
    devices = {"xring.xstage0.ninn_n": {"ph0": tap, "xring.vps": 0 * tap, "xring.vns": -tap},
               "xring.xstage3.ninn_n": {"ph0": 1e-6 * tap, "xring.vps": 0 * tap, "xring.vns": -tap},
               "xring.xrails.nsource_n": {"ph0": 0 * tap, "xring.vps": 0 * tap, "xring.vns": tap}}
    low, upper = {}, {}
    for name, transfers in devices.items():
        for spectra, columns in ((low, SWEEP.size), (upper, 4)):
            powers, differences = held_noise({node: h[:, :columns] for node, h in transfers.items()}, 1e-24)
            for held, value in {**powers, **differences}.items():
                spectra.setdefault(held, {})[name] = list(value)
    shares = noise_bench.ring_shares(gammas, SWEEP, low, upper)
    assert list(shares["tap"]) == ["xring.xstage0.ninn_n"] and list(shares["rails"]) == ["xring.xrails.nsource_n"]
    white, flicker = shares["rails"]["xring.xrails.nsource_n"]
    assert np.sum(white) == pytest.approx(0.04e-24, rel=1e-9, abs=0)
    white, _ = shares["tap"]["xring.xstage0.ninn_n"]
    assert np.sum(white) == pytest.approx(np.mean((gammas["ph0"] + 0.2) ** 2) * 1e-24, rel=1e-9, abs=0)
    del low[("ph0", "xring.vns")]
    with pytest.raises(MeasureError):
        noise_bench.ring_shares(gammas, SWEEP, low, upper)


def test_rail_gain_ratio_known_and_garbled():
    # 1 uA into a rail of Gamma -0.25 on 9 fC moves the ring by 0.25e-6 / (2 pi 9e-15) = 4.42 MHz
    gamma = np.full(16, -0.25)
    static = 4e9 / 8e-4
    assert noise_bench.rail_gain_ratio(gamma, 9e-15, 4e9, 8e-4) == pytest.approx(
        0.25 / (2 * math.pi * 9e-15) / static, rel=1e-12)
    assert noise_bench.rail_gain_ratio(-gamma, 9e-15, 4e9, -8e-4) == pytest.approx(
        noise_bench.rail_gain_ratio(gamma, 9e-15, 4e9, 8e-4), rel=1e-12)
    assert noise_bench.rail_gain_ratio(gamma, 9e-15, 2e9, 8e-4) == pytest.approx(
        2 * noise_bench.rail_gain_ratio(gamma, 9e-15, 4e9, 8e-4), rel=1e-12)
    for bad in ((gamma, 0.0, 4e9, 8e-4), (gamma, 9e-15, 4e9, 0.0), (np.full(16, np.nan), 9e-15, 4e9, 8e-4),
                (np.array([]), 9e-15, 4e9, 8e-4)):
        with pytest.raises(MeasureError):
            noise_bench.rail_gain_ratio(*bad)


def test_kick_shifts_fail_on_a_ring_still_settling():
    # the quiet stretch 2 ps slow and relaxing over a nanosecond: no step and drift train fits it to its kicks' size
    kicks = 5 * PERIOD + PERIOD * (3 * np.arange(20) + np.arange(20) / 20)
    shifts = 1e-13 * (-1.0) ** np.arange(20) * (0.4 + np.cos(2 * math.pi * np.arange(20) / 20))
    edges = train(shifts, kicks)
    settled, _ = noise_bench.kick_shifts(edges, kicks, PERIOD)
    assert settled == pytest.approx(shifts, abs=1e-17)
    slow = [tap + 2e-12 * (1 - np.exp(-tap / 1e-9)) for tap in edges]
    with pytest.raises(MeasureError):
        noise_bench.kick_shifts(slow, kicks, PERIOD)

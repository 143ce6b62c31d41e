"""Figures of the model bench: bandwidth after calibration, lock window and spread."""

import math
from collections import namedtuple

import control
import numpy as np
from scipy.optimize import minimize_scalar

from . import calibration, linear
from .params import Corner

Sweep = namedtuple("Sweep", "bw_min_hz bw_max_hz peaking_max_db code_min code_max")

# fb start phases that give either end of a count's quantisation
COUNT_PHASES = (0.0, 1.0 - 1e-6)

SPREAD_WINDOW = 0.5e-6


# loop at one point
def _loop_figures(icp_a, kvco_hz_v, n, corner):
    args = (icp_a, kvco_hz_v, n, corner.r1, corner.c1, corner.c2)
    return linear.bandwidth_hz(*args), linear.peaking_db(*args)


def lock_points(corner, ns=range(10, 21), bands=range(16)):
    """(n, band, lock voltage, Kvco) for every N and band whose lock voltage for N f_ref is in the window."""
    points = []
    for n in ns:
        for band in bands:
            v = corner.tuning.lock_voltage(band, n * corner.f_ref, corner.window_lo, corner.window_hi)
            if v is not None:
                points.append((n, band, v, corner.tuning.gain(band, v)))
    if not points:
        raise ValueError("no band locks inside the window at any N")
    return points


def bandwidth_points(corner, ns=range(10, 21), bands=range(16), phases=COUNT_PHASES):
    """Rows (n, band, vlock, kvco, c_lo, c_hi, icp, bandwidth, peaking) after the controller's calibration.

    The counts at vref_lo and vref_hi are taken at the lock band with each start phase in phases, so both
    ends of each count's quantisation are covered. A difference that is not positive leaves the code at 0
    and the loop open, with zero bandwidth.
    """
    rows = []
    for n, band, v, kvco in lock_points(corner, ns, bands):
        known = {}
        for phase_lo in phases:
            for phase_hi in phases:
                c_lo = calibration.count(corner.tuning.frequency(band, corner.vref_lo), n,
                                         calibration.CAL_CYCLES, corner.f_ref, phase_lo)
                c_hi = calibration.count(corner.tuning.frequency(band, corner.vref_hi), n,
                                         calibration.CAL_CYCLES, corner.f_ref, phase_hi)
                diff = c_hi - c_lo
                code = calibration.icp_code(corner.cal_gain, diff) if diff > 0 else 0
                if code not in known:
                    if code > 0 and kvco > 0:
                        known[code] = _loop_figures(code * corner.i_unit, kvco, n, corner)
                    else:
                        known[code] = (0.0, 0.0)
                rows.append((n, band, v, kvco, c_lo, c_hi, code) + known[code])
    return rows


def _summary(rows):
    bandwidths = [row[7] for row in rows]
    codes = [row[6] for row in rows]
    return Sweep(min(bandwidths), max(bandwidths), max(row[8] for row in rows), min(codes), max(codes))


def bandwidth_sweep(corner, ns=range(10, 21), bands=range(16), phases=COUNT_PHASES):
    """(bw_min_hz, bw_max_hz, peaking_max_db, code_min, code_max) over every N and lockable band."""
    return _summary(bandwidth_points(corner, ns, bands, phases))


def design_gain(corner):
    """Icp Kvco / N (A Hz/V) that the calibration aims at: cal_gain i_unit f_ref / (512 (vref_hi - vref_lo))."""
    return corner.cal_gain * corner.i_unit * corner.f_ref / (calibration.CAL_CYCLES * (corner.vref_hi - corner.vref_lo))


def gain_error_sweep(corner, ns=range(10, 21), bands=range(16), errors=(-0.25, 0.30)):
    """Sweep as bandwidth_sweep with Icp Kvco / N forced to the design gain times (1 + error), each error.

    The code columns give the pump code that would carry the forced gain at each point's own Kvco.
    """
    target = design_gain(corner)
    rows = []
    for error in errors:
        for n, band, v, kvco in lock_points(corner, ns, bands):
            icp = target * (1 + error) * n / kvco
            bandwidth, peaking = _loop_figures(icp, kvco, n, corner)
            code = int(round(icp / corner.i_unit))
            rows.append((n, band, v, kvco, None, None, code, bandwidth, peaking))
    return _summary(rows)


# lock window
def _search_picks(corner, n):
    """Bands that the search picks, with the neighbour that a one-count error on each compare count could pick."""
    winner = calibration.band_search(corner, n)
    tuning, f_ref = corner.tuning, corner.f_ref

    def distance(band):
        return abs(calibration.count(tuning.frequency(band, corner.vref_mid), n, calibration.COMPARE_CYCLES, f_ref)
                   - calibration.COMPARE_CYCLES)

    picks = {winner}
    for band in (winner - 1, winner + 1):
        if 0 <= band <= calibration.BAND_MAX and distance(band) <= distance(winner) + 2:
            picks.add(band)
    return sorted(picks)


def window_points(corner, ns=range(10, 21), spread_ppm=-5000):
    """Rows (n, band, frequency, lock voltage, margin) for the calibrated band and the one-count neighbour.

    Each band from the search goes through the calibration's bracket check, which may step it. The lock
    voltage is found with the tuning's straight continuation beyond the measured points, and a band that
    can't reach the frequency within a VDD of the window counts as a VDD outside it.
    """
    rows = []
    for n in ns:
        bands = sorted({calibration.calibrate(corner, n, band).band for band in _search_picks(corner, n)})
        for band in bands:
            for freq in (n * corner.f_ref, n * corner.f_ref * (1 + spread_ppm * 1e-6)):
                v = corner.tuning.lock_voltage(band, freq, corner.window_lo - corner.vdd, corner.window_hi + corner.vdd)
                margin = -corner.vdd if v is None else min(v - corner.window_lo, corner.window_hi - v)
                rows.append((n, band, freq, v, margin))
    return rows


def window_margin(corner, ns=range(10, 21), spread_ppm=-5000):
    """Least distance (V) of the lock voltage from the window's ends; negative outside the window."""
    return min(row[4] for row in window_points(corner, ns, spread_ppm))


# spread
def calibrated_loop(corner, n):
    """Closed loop after the controller's band search and calibration at N f_ref."""
    result = calibration.calibrate(corner, n, calibration.band_search(corner, n))
    if result.fail:
        raise ValueError(f"calibration fails at N = {n}: {result}")
    v = corner.tuning.lock_voltage(result.band, n * corner.f_ref, corner.window_lo, corner.window_hi)
    if v is None:
        raise ValueError(f"band {result.band} does not lock inside the window at N = {n}")
    kvco = corner.tuning.gain(result.band, v)
    return linear.closed_loop(result.icp * corner.i_unit, kvco, n, corner.r1, corner.c1, corner.c2)


def _sequence(values, name, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name} must be a sequence of at least {least} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _reference(corner):
    """f_ref from a Corner, a number, or the design's 250 MHz for None."""
    if corner is None:
        return 250e6
    if isinstance(corner, Corner):
        return corner.f_ref
    if isinstance(corner, bool) or not isinstance(corner, (int, float, np.floating, np.integer)) or corner <= 0:
        raise TypeError(f"expected a Corner or a reference frequency, got {corner!r}")
    return float(corner)


def output_frequency(y, n, corner_loop, f_ref=None):
    """Output frequency (Hz) each reference cycle for a jump sequence y, one y a reference cycle.

    corner_loop is a closed loop (unity at DC, as linear.closed_loop gives) or a Corner, for which the loop
    is the one that the controller's band search and calibration give at N f_ref. A jump y removes y / 20 of
    an output period from a divider period, so the loop is driven by -f_ref y / 20 in output frequency, held
    over each reference cycle.
    """
    y = _sequence(y, "y")
    if isinstance(corner_loop, Corner):
        f_ref = corner_loop.f_ref if f_ref is None else f_ref
        corner_loop = calibrated_loop(corner_loop, n)
    f_ref = _reference(f_ref)
    sampled = control.c2d(corner_loop, 1.0 / f_ref, method="zoh")
    response = control.forced_response(sampled, U=-f_ref * y / 20.0)
    return n * f_ref + np.asarray(response.outputs).ravel()


def _window_length(window, f_ref):
    length = int(round(window * f_ref))
    if length < 1:
        raise ValueError("window is shorter than a reference period")
    return length


def _moving_mean(values, length):
    if values.size < length:
        raise ValueError(f"{values.size} cycles are fewer than one window of {length}")
    sums = np.cumsum(np.concatenate([[0.0], values]))
    return (sums[length:] - sums[:-length]) / length


def spread_ppm(freq, n, corner=None, window=SPREAD_WINDOW):
    """Most negative mean over any 0.5 us window, in ppm of N f_ref."""
    f_ref = _reference(corner)
    freq = _sequence(freq, "freq")
    means = _moving_mean(freq, _window_length(window, f_ref))
    return float((means.min() / (n * f_ref) - 1.0) * 1e6)


def _crossings(values, level, hysteresis):
    """Interpolated indices where values cross level upward and downward, with hysteresis."""
    up, down = [], []
    state = None
    for index in range(values.size):
        if values[index] > level + hysteresis and state != "high":
            if state == "low":
                up.append(_interpolate(values, index, level))
            state = "high"
        elif values[index] < level - hysteresis and state != "low":
            if state == "high":
                down.append(_interpolate(values, index, level))
            state = "low"
    return up, down


def _interpolate(values, index, level):
    # walk back to the sample pair that straddles the level
    k = index
    while k > 0 and (values[k] - level) * (values[k - 1] - level) > 0:
        k -= 1
    if k == 0:
        return float(index)
    a, b = values[k - 1], values[k]
    return k - 1 + (level - a) / (b - a)


def modulation_period(freq, corner=None, window=SPREAD_WINDOW):
    """Triangle period in reference cycles, from crossings of the midline of the 0.5 us window means."""
    f_ref = _reference(corner)
    freq = _sequence(freq, "freq")
    means = _moving_mean(freq, _window_length(window, f_ref))
    depth = means.max() - means.min()
    if not depth > 0:
        raise ValueError("no modulation in the record")
    level = 0.5 * (means.max() + means.min())
    up, down = _crossings(means, level, 0.1 * depth)
    periods = [(edges[-1] - edges[0]) / (len(edges) - 1) for edges in (up, down) if len(edges) >= 2]
    if not periods:
        raise ValueError("the record holds less than one whole modulation period")
    return float(np.mean(periods))


def modulation_khz(freq, corner=None, window=SPREAD_WINDOW):
    return _reference(corner) / modulation_period(freq, corner, window) / 1e3


def _triangle(phase):
    """Unit triangle of period 1: 0 at phase 0, 1 at phase 0.5."""
    fraction = np.mod(phase, 1.0)
    return 1.0 - np.abs(2.0 * fraction - 1.0)


def triangle_err_pct(freq, corner=None, window=SPREAD_WINDOW, period=None):
    """Largest deviation of the 0.5 us window means from the best ideal triangle of the same period, in % of its depth.

    The means are taken over consecutive windows, and the ideal triangle is averaged over the same windows, so
    the rounding of its corners by the window is not counted. The triangle's offset, depth and phase are a
    least-squares fit to the means.
    """
    f_ref = _reference(corner)
    freq = _sequence(freq, "freq")
    if not np.ptp(freq) > 0:
        raise ValueError("no modulation in the record")
    if period is None:
        period = modulation_period(freq, corner, window)
    length = _window_length(window, f_ref)
    blocks = freq.size // length
    if blocks < 4:
        raise ValueError("the record holds fewer than four windows")
    means = freq[:blocks * length].reshape(blocks, length).mean(axis=1)
    cycles = np.arange(blocks * length, dtype=float)

    def fit(shift):
        shape = _triangle((cycles - shift) / period).reshape(blocks, length).mean(axis=1)
        design = np.column_stack([np.ones(blocks), shape])
        (offset, depth), *_ = np.linalg.lstsq(design, means, rcond=None)
        deviation = means - offset - depth * shape
        return depth, np.sum(deviation ** 2), np.max(np.abs(deviation))

    trials = np.linspace(0.0, period, 200, endpoint=False)
    squares = [fit(shift)[1] for shift in trials]
    best = int(np.argmin(squares))
    step = period / 200
    refined = minimize_scalar(lambda s: fit(s)[1], bounds=(trials[best] - step, trials[best] + step),
                              method="bounded")
    depth, _, error = fit(refined.x if refined.fun < squares[best] else trials[best])
    return float(100.0 * error / abs(depth))


def _rbw_peak(freq, n, f_ref, rbw):
    """Largest power through a Gaussian filter of rbw (-3 dB width), relative to the carrier's power."""
    phase = 2 * np.pi * np.cumsum(freq - n * f_ref) / f_ref
    size = phase.size

    # the phase gained over the record, wrapped, is spread over it so that the record repeats exactly; this
    # moves the spectrum by under half a bin and keeps every line on a bin without a taper, which would
    # weight parts of the modulation unequally
    turn = math.remainder(phase[-1], 2 * np.pi)
    signal = np.exp(1j * (phase - turn * np.arange(size) / size))
    power = np.abs(np.fft.fft(signal)) ** 2 / size ** 2
    offsets = np.fft.fftfreq(size, 1.0 / f_ref)
    response = np.exp(-4 * math.log(2) * (offsets / rbw) ** 2)
    filtered = np.real(np.fft.ifft(np.fft.fft(power) * np.fft.fft(response)))
    return float(filtered.max())


def emi_db(freq, n, corner=None, rbw=1e6, period=None):
    """Reduction of the spectral peak by the spread (dB): the unspread carrier's peak less the spread one's.

    The spectrum is the power of the output averaged over whole modulation periods of the record, seen
    through a Gaussian resolution filter of 1 MHz at -3 dB. That is an average-power (RMS) detector over the
    record. A swept analyser with a peak detector and a dwell longer than the modulation period would catch
    the carrier while it passes the filter and show far less reduction. The unspread carrier runs at N f_ref
    for the same time and goes through the same steps.
    """
    f_ref = _reference(corner)
    freq = _sequence(freq, "freq")
    if np.ptp(freq) > 0:
        if period is None:
            period = modulation_period(freq, corner)
        whole = math.floor(freq.size / period + 1e-6)
        if whole < 1:
            raise ValueError("the record holds less than one whole modulation period")
        freq = freq[:min(int(round(whole * period)), freq.size)]
    carrier = np.full(freq.size, n * f_ref)
    return 10 * math.log10(_rbw_peak(carrier, n, f_ref, rbw) / _rbw_peak(freq, n, f_ref, rbw))


def c2c_ps(freq, n=None, corner=None):
    """Largest difference of consecutive output periods (ps), the period held over each reference cycle.

    This is a model figure without random noise. It holds the output frequency constant within a reference
    cycle, so it misses the ripple of the pump's pulses inside a cycle. Given n, every frequency must lie
    within 10 % of N f_ref, which catches periods or a wrong ratio passed in by mistake.
    """
    freq = _sequence(freq, "freq")
    if np.any(freq <= 0):
        raise ValueError("frequencies must be positive")
    if n is not None and np.any(np.abs(freq / (n * _reference(corner)) - 1) > 0.1):
        raise ValueError(f"frequencies stray more than 10 % from N f_ref at N = {n}")
    return float(np.max(np.abs(np.diff(1.0 / freq))) * 1e12)

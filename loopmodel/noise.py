"""Phase noise of the locked loop from its sources, and the integrated jitter.

L(f) is the single-sideband phase noise, half the one-sided phase spectrum S_phi(f), in 1/Hz. Every source
is taken as uncorrelated with the others, so spectra add.
"""

import math

import numpy as np

from . import linear

BOLTZMANN = 1.380649e-23
F_LOW = 10e3
F_HIGH = 100e6


def offsets(low=F_LOW, high=F_HIGH, per_decade=40):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * per_decade)) + 1)


def _spectrum(f, values, name):
    f, values = np.asarray(f, float), np.asarray(values, float)
    if f.ndim != 1 or f.size < 2 or values.shape != f.shape:
        raise ValueError(f"{name}: frequency and spectrum must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: spectrum holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError(f"{name}: frequencies must be positive and rising")
    if np.any(values < 0):
        raise ValueError(f"{name}: a power spectrum can't be negative")
    return f, values


def integrate(f, spectrum):
    """Integral of a spectrum over its frequencies, trapezoids in ln f (exact for 1/f)."""
    f, spectrum = _spectrum(f, spectrum, "integral")
    return float(np.trapezoid(spectrum * f, np.log(f)))


def jitter(f, ssb, f0):
    """rms jitter (s) from single-sideband phase noise L(f) over the offsets f."""
    if not f0 > 0:
        raise ValueError("the carrier frequency must be positive")
    return math.sqrt(2 * integrate(f, ssb)) / (2 * math.pi * f0)


def dbc(ssb):
    return 10 * np.log10(np.asarray(ssb, float))


def resample(f_from, spectrum, f_to):
    """A spectrum moved onto other frequencies, log-log between its points and held flat beyond them."""
    f_from, spectrum = _spectrum(f_from, spectrum, "resample")
    floor = np.finfo(float).tiny
    log_values = np.interp(np.log(f_to), np.log(f_from), np.log(np.maximum(spectrum, floor)))
    values = np.exp(log_values)
    return np.where(values <= floor * 10, 0.0, values)


# impulse sensitivity

def isf_moments(gamma):
    """rms and mean of an ISF sampled evenly over one cycle."""
    gamma = np.asarray(gamma, float)
    if gamma.ndim != 1 or gamma.size < 4 or not np.all(np.isfinite(gamma)):
        raise ValueError("an ISF needs four finite samples or more over the cycle")
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def effective_isf(gamma, modulation):
    """Gamma(x) alpha(x), where alpha(x) is the noise modulation, the source's rms amplitude over the cycle."""
    gamma, modulation = np.asarray(gamma, float), np.asarray(modulation, float)
    if gamma.shape != modulation.shape or np.any(modulation < 0):
        raise ValueError("the noise modulation must be a non-negative sample for every ISF sample")
    return gamma * modulation


def oscillator_phase_noise(f, gamma_rms, gamma_dc, q_max, white, flicker=0.0):
    """Hajimiri and Lee: L(f) = (Gamma_rms^2 i_w^2 + Gamma_dc^2 i_f^2(f)) / (8 pi^2 q_max^2 f^2), where white (A^2/Hz)
    is the white current spectrum injected at the node and flicker (A^2/Hz, scalar or one value for each f) the
    flicker part at the offset itself, which only the ISF's mean turns into phase."""
    f = np.asarray(f, float)
    if not q_max > 0:
        raise ValueError("q_max must be positive")
    if np.any(np.asarray(white) < 0) or np.any(np.asarray(flicker) < 0):
        raise ValueError("noise spectra can't be negative")
    return (gamma_rms ** 2 * white + gamma_dc ** 2 * np.asarray(flicker, float)) / (8 * math.pi ** 2 * q_max ** 2 * f ** 2)


def figure_of_merit(ssb, f0, power, offset=1e6):
    """FoM (dBc/Hz) = L(offset) - 20 log10(f0 / offset) + 10 log10(P / 1 mW), from L(offset) in 1/Hz and P in W."""
    if not (ssb > 0 and f0 > 0 and power > 0 and offset > 0):
        raise ValueError("the figure of merit needs a positive L(f), carrier, power and offset")
    return float(10 * math.log10(ssb) - 20 * math.log10(f0 / offset) + 10 * math.log10(power / 1e-3))


# loop transfer functions

def response(system, f):
    return np.asarray(system(2j * math.pi * np.asarray(f, float)), complex)


def vco_phase_noise(f, vctrl_psd, kvco):
    """Free-running L(f) from a noise voltage at vctrl (V^2/Hz): phase 2 pi Kvco v / s, so S_phi = (Kvco / f)^2 S_v."""
    if not kvco > 0:
        raise ValueError("kvco must be positive")
    f = np.asarray(f, float)
    return 0.5 * (kvco / f) ** 2 * np.asarray(vctrl_psd, float)


def high_pass(f, loop):
    """|1 / (1 + G)|^2, the loop's shaping of noise that enters at the oscillator."""
    return np.abs(1 / (1 + response(loop, f))) ** 2


def low_pass(f, loop):
    """|G / (1 + G)|^2, the loop's shaping of noise at the detector's input phase."""
    gain = response(loop, f)
    return np.abs(gain / (1 + gain)) ** 2


def pump_vctrl_psd(f, current_psd, r1, c1, c2):
    """Open-loop vctrl noise (V^2/Hz) of a current noise (A^2/Hz) into the filter."""
    return np.abs(response(linear.impedance(r1, c1, c2), f)) ** 2 * np.asarray(current_psd, float)


def resistor_vctrl_psd(f, r1, c1, c2, temp_c):
    """Open-loop vctrl noise of R1's 4kTR: the loop R1, C1, C2 divides it by C1 / (C1 + C2 + s R1 C1 C2)."""
    s = 2j * math.pi * np.asarray(f, float)
    divider = c1 / (c1 + c2 + s * r1 * c1 * c2)
    return 4 * BOLTZMANN * (temp_c + 273.15) * r1 * np.abs(divider) ** 2


def locked_from_vctrl(f, vctrl_psd, kvco, loop):
    """L(f) at the output of a vctrl-referred source in the locked loop."""
    return vco_phase_noise(f, vctrl_psd, kvco) * high_pass(f, loop)


def locked_from_input(f, input_phase_psd, ratio, loop):
    """L(f) at the output of a phase noise S_phi (rad^2/Hz) at the detector's input: N G / (1 + G)."""
    return 0.5 * ratio ** 2 * np.asarray(input_phase_psd, float) * low_pass(f, loop)


def jitter_from_vctrl_noise(f, vctrl_psd, icp_a, kvco_hz_v, ratio, r1, c1, c2, f0=None,
                            low=F_LOW, high=F_HIGH):
    """Jitter (ps rms) over low to high of a vctrl-referred noise spectrum (f in Hz, V^2/Hz) in the loop of the given
    pump current (A), oscillator gain (Hz/V), ratio N and filter; the carrier is N f_ref at 250 MHz unless given."""
    f, vctrl_psd = _spectrum(f, vctrl_psd, "vctrl noise")
    grid = offsets(low, high)
    carrier = f0 if f0 is not None else ratio * 250e6
    loop = linear.open_loop(icp_a, kvco_hz_v, ratio, r1, c1, c2)
    ssb = locked_from_vctrl(grid, resample(f, vctrl_psd, grid), kvco_hz_v, loop)
    return jitter(grid, ssb, carrier) * 1e12

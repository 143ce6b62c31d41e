"""Loop parameters as fitted from the block benches at one corner."""

import bisect
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

BAND_CODES = 16


class Curve:
    """Ring frequency against vctrl at one band, a cubic through the measured points and lines beyond them."""

    def __init__(self, knots, values):
        if len(knots) >= 3:
            spline = CubicSpline(knots, values, bc_type="not-a-knot")
            coefficients = spline.c.T.tolist()
        else:
            slope = (values[1] - values[0]) / (knots[1] - knots[0])
            coefficients = [[0.0, 0.0, slope, values[0]]]
        self.knots = [float(v) for v in knots]
        self.coefficients = coefficients

        # end values and slopes for the straight continuation
        last = coefficients[-1]
        width = self.knots[-1] - self.knots[-2]
        self.low = (float(values[0]), coefficients[0][2])
        self.high = (float(values[-1]), (3 * last[0] * width + 2 * last[1]) * width + last[2])

    def value(self, v):
        if v <= self.knots[0]:
            return self.low[0] + self.low[1] * (v - self.knots[0])
        if v >= self.knots[-1]:
            return self.high[0] + self.high[1] * (v - self.knots[-1])
        index = min(bisect.bisect_right(self.knots, v) - 1, len(self.coefficients) - 1)
        a, b, c, d = self.coefficients[index]
        x = v - self.knots[index]
        return ((a * x + b) * x + c) * x + d

    def slope(self, v):
        if v <= self.knots[0]:
            return self.low[1]
        if v >= self.knots[-1]:
            return self.high[1]
        index = min(bisect.bisect_right(self.knots, v) - 1, len(self.coefficients) - 1)
        a, b, c, _ = self.coefficients[index]
        x = v - self.knots[index]
        return (3 * a * x + 2 * b) * x + c


class Tuning:
    """Measured ring frequency freqs[i, j] (Hz) at band code bands[i] and control voltage vctrls[j] (V).

    The capacitor bank adds load in proportion to the code, so at each measured vctrl the period is fitted as a
    polynomial in the band code by least squares over the measured bands: a straight line from two or three
    bands, and with four or more a quadratic, because the bank's switches and the cell's own delay bend it by a
    few percent. Between measured vctrls the frequency of a band follows a not-a-knot cubic through the fitted
    points, and straight lines beyond them.
    """

    def __init__(self, bands, vctrls, freqs):
        bands = np.asarray(bands, dtype=float)
        vctrls = np.asarray(vctrls, dtype=float)
        freqs = np.asarray(freqs, dtype=float)

        # input checks
        if bands.ndim != 1 or bands.size < 2:
            raise ValueError("bands must be a list of at least two band codes")
        if not np.all(np.isfinite(bands)) or np.any(bands != np.round(bands)):
            raise ValueError("band codes must be integers")
        if bands.min() < 0 or bands.max() > BAND_CODES - 1 or np.unique(bands).size != bands.size:
            raise ValueError(f"band codes must be distinct and within 0 to {BAND_CODES - 1}")
        if vctrls.ndim != 1 or vctrls.size < 2:
            raise ValueError("vctrls must be a list of at least two control voltages")
        if not np.all(np.isfinite(vctrls)) or np.any(np.diff(vctrls) <= 0):
            raise ValueError("vctrls must be finite and strictly increasing")
        if freqs.shape != (bands.size, vctrls.size):
            raise ValueError(f"freqs has shape {freqs.shape}, expected {(bands.size, vctrls.size)}")
        if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
            raise ValueError("every measured frequency must be finite and positive")

        self.bands = bands
        self.vctrls = vctrls
        self.freqs = freqs

        # period against band code at each vctrl
        degree = 2 if bands.size >= 4 else 1
        design = np.column_stack([bands ** k for k in range(degree + 1)])
        self.period_terms, *_ = np.linalg.lstsq(design, 1.0 / freqs, rcond=None)
        codes = np.arange(BAND_CODES, dtype=float)
        periods = np.column_stack([codes ** k for k in range(degree + 1)]) @ self.period_terms
        if np.any(np.diff(periods, axis=0) <= 0):
            raise ValueError("the fitted period must grow with the band code (band 0 is the fastest)")
        if np.any(periods[0] <= 0):
            raise ValueError("the fitted period at band 0 is not positive")
        self._curves = {}

    def _band(self, band):
        band = float(band)
        if not 0 <= band <= BAND_CODES - 1:
            raise ValueError(f"band {band:g} is outside 0 to {BAND_CODES - 1}")
        return band

    def fitted(self, band):
        """Fitted frequencies (Hz) of a band at the measured vctrls."""
        band = self._band(band)
        return 1.0 / sum(term * band ** k for k, term in enumerate(self.period_terms))

    def curve(self, band):
        band = self._band(band)
        if band not in self._curves:
            self._curves[band] = Curve(self.vctrls, self.fitted(band))
        return self._curves[band]

    def frequency(self, band, v):
        curve = self.curve(band)
        if np.ndim(v) == 0:
            return curve.value(float(v))
        return np.array([curve.value(float(x)) for x in np.ravel(v)]).reshape(np.shape(v))

    def gain(self, band, v):
        """df/dv (Hz/V)."""
        curve = self.curve(band)
        if np.ndim(v) == 0:
            return curve.slope(float(v))
        return np.array([curve.slope(float(x)) for x in np.ravel(v)]).reshape(np.shape(v))

    def residual(self):
        """Worst relative error of the fit at the measured points."""
        model = np.array([self.fitted(band) for band in self.bands])
        return float(np.max(np.abs(model / self.freqs - 1.0)))

    def lock_voltage(self, band, freq, low, high):
        """vctrl (V) at which the band runs at freq, searched within low to high; None when it is not there."""
        curve = self.curve(band)
        grid = np.linspace(low, high, 65)
        values = [curve.value(float(v)) - freq for v in grid]
        for index in range(len(grid) - 1):
            a, b = values[index], values[index + 1]
            if a == 0:
                return float(grid[index])
            if a * b < 0:
                left, right = float(grid[index]), float(grid[index + 1])
                for _ in range(60):
                    middle = 0.5 * (left + right)
                    if (curve.value(middle) - freq) * a > 0:
                        left = middle
                    else:
                        right = middle
                return 0.5 * (left + right)
        if values[-1] == 0:
            return float(high)
        return None


class MeasuredTuning(Tuning):
    """Tuning measured at every band code, where each band follows its own measured points. The quadratic in
    the band code misses a bank with a fixed load by a few percent at some bands, which moves the gain at lock
    that the loop sees."""

    def __init__(self, bands, vctrls, freqs):
        super().__init__(bands, vctrls, freqs)
        if sorted(self.bands.tolist()) != list(range(BAND_CODES)):
            raise ValueError(f"measured tuning needs every band code 0 to {BAND_CODES - 1}")
        self._rows = {int(band): row for band, row in zip(self.bands, self.freqs)}

    def fitted(self, band):
        band = self._band(band)
        if band != round(band):
            raise ValueError(f"band {band:g} is not a band code")
        return self._rows[int(band)]


class LineTuning(Tuning):
    """One band's tuning as a straight line through (v0, f0) with slope df/dv, for a loop that never leaves
    its band and whose ring was measured at the lock point itself."""

    def __init__(self, band, v0, f0, slope, width=0.1):
        values = (band, v0, f0, slope, width)
        if not all(math.isfinite(x) for x in values) or f0 <= 0 or slope <= 0 or width <= 0:
            raise ValueError("a line tuning needs a finite band, voltage and frequency, and a rising slope")
        self.band = self._band(band)
        self.vctrls = np.array([v0 - width / 2, v0 + width / 2])
        self.bands = np.array([self.band])
        self.freqs = np.array([[f0 - slope * width / 2, f0 + slope * width / 2]])
        if np.any(self.freqs <= 0):
            raise ValueError("the line falls below zero within its width")
        self._line = Curve(self.vctrls, self.freqs[0])

    def fitted(self, band):
        self.curve(band)
        return self.freqs[0].copy()

    def curve(self, band):
        if self._band(band) != self.band:
            raise ValueError(f"a line tuning holds band {self.band:g} only, not {band}")
        return self._line

    def residual(self):
        return 0.0


@dataclass(frozen=True)
class Corner:
    """Block figures at one corner.

    i_unit is the pump current of one code (A), r1 and c1 the series branch of the filter and c2 its shunt
    capacitor (ohm, F), t_reset the PFD reset pulse (s), or None where it was not measured, and mismatch the
    pump's up current over its down current less one. vref_lo, vref_mid and vref_hi are the calibration taps and
    window_lo, window_hi the ends of the pump's window (V). tau_force is the time constant with which a forced
    level settles (s), or None where no forced settling was measured, and then no level can be forced.
    """

    vdd: float
    tuning: Tuning
    i_unit: float
    r1: float
    c1: float
    c2: float
    t_reset: float | None
    mismatch: float
    vref_lo: float
    vref_mid: float
    vref_hi: float
    window_lo: float
    window_hi: float
    tau_force: float | None
    cal_gain: int = 2530
    f_ref: float = 250e6

    def __post_init__(self):
        if not isinstance(self.tuning, Tuning):
            raise TypeError("tuning must be a Tuning")
        numbers = ("vdd", "i_unit", "r1", "c1", "c2", "t_reset", "mismatch", "vref_lo", "vref_mid", "vref_hi",
                   "window_lo", "window_hi", "tau_force", "f_ref")
        for name in numbers:
            if name in ("t_reset", "tau_force") and getattr(self, name) is None:
                continue
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise TypeError(f"{name} must be a number")
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
        for name in ("vdd", "i_unit", "r1", "c1", "c2", "tau_force", "f_ref"):
            if getattr(self, name) is not None and getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if self.t_reset is not None and self.t_reset < 0:
            raise ValueError("t_reset must not be negative")
        if abs(self.mismatch) >= 1:
            raise ValueError("mismatch is a fraction and must lie within -1 to 1")
        if not self.vref_lo < self.vref_mid < self.vref_hi:
            raise ValueError("taps must satisfy vref_lo < vref_mid < vref_hi")
        if not self.window_lo < self.window_hi:
            raise ValueError("window_lo must lie below window_hi")
        if isinstance(self.cal_gain, bool) or int(self.cal_gain) != self.cal_gain or self.cal_gain <= 0:
            raise ValueError("cal_gain must be a positive integer")

    def tap(self, name):
        taps = {"lo": self.vref_lo, "mid": self.vref_mid, "hi": self.vref_hi}
        if name not in taps:
            raise ValueError(f"no tap {name!r}; expected 'lo', 'mid' or 'hi'")
        return taps[name]

"""Band search and gain calibration in the controller's own integer arithmetic."""

import math
from collections import namedtuple

SEARCH_CYCLES = 64
COMPARE_CYCLES = 256
CAL_CYCLES = 512
ICP_MIN = 14
ICP_MAX = 56
BAND_MAX = 15

# float round-off on a frequency exactly at the target must not lose a count
ROUNDOFF = 1e-9


class Calibration(namedtuple("Calibration", "band c_lo c_hi icp fail")):
    """Result of calibrate, read by position, by attribute or by name (result["icp"])."""

    __slots__ = ()

    def __getitem__(self, key):
        if isinstance(key, str):
            if key not in self._fields:
                raise KeyError(key)
            return getattr(self, key)
        return super().__getitem__(key)


def count(freq, n, cycles, f_ref, phase=0.0):
    """fb rising edges in a window of `cycles` reference periods; phase is the fb phase at the window's start,
    in fb cycles within 0 to 1."""
    if not math.isfinite(freq) or freq < 0:
        raise ValueError(f"frequency {freq} must be finite and not negative")
    if n <= 0 or f_ref <= 0:
        raise ValueError("n and f_ref must be positive")
    if int(cycles) != cycles or cycles <= 0:
        raise ValueError(f"cycles {cycles} must be a positive integer")
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"start phase {phase} must lie within 0 to 1")
    return math.floor(freq * cycles / (n * f_ref) + phase + ROUNDOFF)


def icp_code(cal_gain, diff):
    """Pump code floor((cal_gain + floor(diff / 2)) / diff), which rounds cal_gain / diff half up."""
    if int(cal_gain) != cal_gain or int(diff) != diff:
        raise ValueError("cal_gain and diff are integers")
    if diff <= 0:
        raise ValueError(f"count difference {diff} must be positive")
    cal_gain, diff = int(cal_gain), int(diff)
    return (cal_gain + diff // 2) // diff


def cal_fails(diff, icp):
    return diff <= 0 or icp < ICP_MIN or icp > ICP_MAX


def _count_at(corner, band, v, n, cycles, phase=0.0):
    return count(corner.tuning.frequency(band, v), n, cycles, corner.f_ref, phase)


def band_search(corner, n):
    """Band that the controller's search picks for N f_ref.

    A successive approximation over the four band bits with 64-cycle counts at vref_mid keeps a trial bit
    while the count is 64 or more (fast enough, so a slower band may still do). The chosen band and its
    neighbours are then counted over 256 cycles in rising code order, and the first count nearest 256 wins,
    so a tie goes to the lower code.
    """
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if _count_at(corner, trial, corner.vref_mid, n, SEARCH_CYCLES) >= SEARCH_CYCLES:
            band = trial

    best, best_distance = band, None
    for candidate in range(max(band - 1, 0), min(band + 1, BAND_MAX) + 1):
        distance = abs(_count_at(corner, candidate, corner.vref_mid, n, COMPARE_CYCLES) - COMPARE_CYCLES)
        if best_distance is None or distance < best_distance:
            best, best_distance = candidate, distance
    return best


def outside(c_lo, c_hi, target=CAL_CYCLES):
    """-1 when the band is too fast, +1 when too slow, 0 when the target is bracketed. The target may lie up to
    an eighth of the count difference beyond either count (floor, as the controller's shift)."""
    margin = (c_hi - c_lo) // 8
    if c_lo - margin > target:
        return -1
    if c_hi + margin < target:
        return 1
    return 0


def calibrate(corner, n, band, phases=(0.0, 0.0), step_allowed=True):
    """Gain calibration at a band: returns (band, c_lo, c_hi, icp, fail).

    The 512-cycle counts at vref_lo and vref_hi must bracket 512 within an eighth of their difference.
    Otherwise the band steps once toward the target and both counts are taken again. fail is the controller's
    failed attempt: no positive difference, a code outside 14 to 56, or a target still outside after the step.
    phases are the fb start phases of the two counts. icp is 0 when the difference is not positive, where the
    code can't be formed.
    """
    def counts(b):
        return (_count_at(corner, b, corner.vref_lo, n, CAL_CYCLES, phases[0]),
                _count_at(corner, b, corner.vref_hi, n, CAL_CYCLES, phases[1]))

    c_lo, c_hi = counts(band)
    side = outside(c_lo, c_hi) if c_hi > c_lo else 0
    if step_allowed and side == -1 and band < BAND_MAX:
        band += 1
        c_lo, c_hi = counts(band)
    elif step_allowed and side == 1 and band > 0:
        band -= 1
        c_lo, c_hi = counts(band)

    diff = c_hi - c_lo
    icp = icp_code(corner.cal_gain, diff) if diff > 0 else 0
    missed = diff > 0 and outside(c_lo, c_hi) != 0
    return Calibration(band, c_lo, c_hi, icp, cal_fails(diff, icp) or missed)

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import characterise  # noqa: E402
import common  # noqa: E402
import measure  # noqa: E402
from loopmodel import params  # noqa: E402

BANDS = 16
REF_LOW = 0.335
REF_HIGH = 0.65
GAIN_BANDS = (0, 15)
GAIN_POINTS = 3
CAL_CYCLES = 512
CONVERGENCE_STEPS = (0.5e-12, 1e-12, 2e-12, 3e-12)


def segment_frequency(edges):
    """Mean frequency over whole periods between the first and last edge."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise measure.MeasureError(f"only {edges.size} rising edges in a segment: no steady oscillation")
    spread = np.ptp(np.diff(edges)) / np.mean(np.diff(edges))
    if spread > 0.05:
        raise measure.MeasureError(f"periods in a segment vary by {100 * spread:.1f} %: not settled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_overlap(lows, highs):
    """Least overlap of adjacent bands' ranges as a share of the narrower span; band 0 is the fastest."""
    lows, highs = np.asarray(lows, float), np.asarray(highs, float)
    if lows.shape != highs.shape or lows.ndim != 1 or lows.size < 2:
        raise measure.MeasureError("band overlap needs equal lists of two bands or more")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))):
        raise measure.MeasureError("band limits must be finite")
    if np.any(highs <= lows):
        raise measure.MeasureError("a band's top is not above its bottom")
    if np.any(np.diff(highs) >= 0) or np.any(np.diff(lows) >= 0):
        raise measure.MeasureError("bands are not in order, band 0 fastest")
    spans = highs - lows
    shared = np.minimum(highs[1:], highs[:-1]) - np.maximum(lows[1:], lows[:-1])
    return float(np.min(shared / np.minimum(spans[1:], spans[:-1])))


def gain_error(vctrls, frequencies, low, high):
    """Worst |local gain / secant - 1| in % between low and high, from adjacent points."""
    vctrls, frequencies = np.asarray(vctrls, float), np.asarray(frequencies, float)
    if vctrls.shape != frequencies.shape or vctrls.size < 3 or not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError("gain error needs three points or more with a frequency each")
    if np.any(np.diff(vctrls) <= 0):
        raise measure.MeasureError("control voltages must rise")
    ends = [np.flatnonzero(np.isclose(vctrls, v, atol=1e-6)) for v in (low, high)]
    if any(index.size != 1 for index in ends):
        raise measure.MeasureError("the secant's ends must be among the points")
    first, last = ends[0][0], ends[1][0]
    if last - first < 2:
        raise measure.MeasureError("the window needs a point inside it")
    secant = (frequencies[last] - frequencies[first]) / (vctrls[last] - vctrls[first])
    if not secant > 0:
        raise measure.MeasureError("frequency does not rise with the control voltage")
    local = np.diff(frequencies[first:last + 1]) / np.diff(vctrls[first:last + 1])
    return float(100 * np.max(np.abs(local / secant - 1)))


def gain_points(vdd):
    return list(np.linspace(REF_LOW * vdd, REF_HIGH * vdd, GAIN_POINTS))


def taps(vdd):
    return REF_LOW * vdd, REF_HIGH * vdd


def plan(vdd):
    """Settings in run order: every band at the window's bottom, at vref_lo, at vref_hi and at the window's top,
    each sweep in band order (one bank segment switches at a time) and the next one back, then the gain bands at the
    middle of the taps. The control steps only between sweeps."""
    low, top = characterise.window(vdd)
    ref_low, ref_high = taps(vdd)
    bands = list(range(BANDS))
    settings = []
    for index, vctrl in enumerate((low, ref_low, ref_high, top)):
        settings += [(band, vctrl) for band in (bands if index % 2 == 0 else bands[::-1])]
    middle = gain_points(vdd)[1:-1]
    settings += [(band, v) for band in GAIN_BANDS for v in middle]
    return settings


def band_gains(f_low, f_high, v_low, v_high):
    """In-band gain of each band in 1/V: (f(v_high) - f(v_low)) / (v_high - v_low) / f_mid, where f_mid is the
    mean of the two frequencies."""
    f_low, f_high = np.asarray(f_low, float), np.asarray(f_high, float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 1:
        raise measure.MeasureError("band gains need equal lists of one band or more")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high)) and np.all(f_low > 0) and np.all(f_high > 0)):
        raise measure.MeasureError("band gains need finite, positive frequencies")
    if not (np.isfinite(v_low) and np.isfinite(v_high) and v_high > v_low):
        raise measure.MeasureError("the upper control voltage must lie above the lower one")
    return (f_high - f_low) / (v_high - v_low) / ((f_high + f_low) / 2)


def count_difference(f_low, f_high, cycles=CAL_CYCLES):
    """Least fb count difference between the taps over the bands, for a band locked near its f_mid: a count over
    cycles reference periods is cycles f / f_mid, so the difference is cycles (f_high - f_low) / f_mid."""
    return float(cycles * np.min(band_gains(f_low, f_high, 0.0, 1.0)))


def step_span_ratio(lows, highs):
    """Largest bank step over the narrowest band span, both as frequency ratios less one. A step is
    f(band) / f(band + 1) - 1 at the same control voltage, taken at both ends of the window; a span is
    f(top) / f(bottom) - 1 of one band."""
    band_overlap(lows, highs)
    lows, highs = np.asarray(lows, float), np.asarray(highs, float)
    if not np.all(lows > 0):
        raise measure.MeasureError("band limits must be positive")
    steps = np.concatenate([lows[:-1] / lows[1:], highs[:-1] / highs[1:]]) - 1
    spans = highs / lows - 1
    return float(np.max(steps) / np.min(spans))


def step_tap_ratio(cal_lows, cal_highs):
    """Largest bank step over the tap span of the two bands it joins, as frequency ratios less one. A step is
    f(band) / f(band + 1) - 1 at vref_lo and at vref_hi, and a band's tap span is f(vref_hi) / f(vref_lo) - 1;
    calibration finds a band whose taps bracket the target with an eighth to spare on each side only while this
    stays under 0.6."""
    band_overlap(cal_lows, cal_highs)
    lows, highs = np.asarray(cal_lows, float), np.asarray(cal_highs, float)
    if not np.all(lows > 0):
        raise measure.MeasureError("band limits must be positive")
    steps = np.maximum(lows[:-1] / lows[1:], highs[:-1] / highs[1:]) - 1
    spans = highs / lows - 1
    return float(np.max(steps / np.minimum(spans[:-1], spans[1:])))


def figures(where, settings, frequencies, spacing):
    vdd = where.vdd
    low, top = characterise.window(vdd)
    ref_low, ref_high = taps(vdd)
    table = {}
    for (band, v), f in zip(settings, frequencies):
        table[(band, round(v, 6))] = f

    def sweep(vctrl):
        missing = [band for band in range(BANDS) if (band, round(vctrl, 6)) not in table]
        if missing:
            raise measure.MeasureError(f"no frequency of band {missing[0]} at {vctrl:.4f} V")
        return [table[(band, round(vctrl, 6))] for band in range(BANDS)]

    lows, highs = sweep(low), sweep(top)
    cal_lows, cal_highs = sweep(ref_low), sweep(ref_high)
    gains = []
    for band in GAIN_BANDS:
        points = [low] + gain_points(vdd) + [top]
        gains.append(gain_error(points, [table[(band, round(v, 6))] for v in points], points[1], points[-2]))
    in_band = band_gains(cal_lows, cal_highs, ref_low, ref_high)
    result = {
        "f_low_ghz": lows[-1] / 1e9,
        "f_high_ghz": highs[0] / 1e9,
        "overlap_min": band_overlap(lows, highs),
        "phase_order_ok": int(spacing <= 0.1),
        "phase_spacing_err_pct": 100 * spacing,
        "gain_err_max_pct": max(gains),
        "cal_low_ghz": cal_lows[-1] / 1e9,
        "cal_high_ghz": cal_highs[0] / 1e9,
        "gain_min": float(np.min(in_band)),
        "gain_max": float(np.max(in_band)),
        "count_diff_min": count_difference(cal_lows, cal_highs),
        "step_span_ratio": step_span_ratio(lows, highs),
        "step_tap_ratio": step_tap_ratio(cal_lows, cal_highs),
    }
    for band in range(BANDS):
        result[f"f_b{band}_lo_ghz"] = lows[band] / 1e9
        result[f"f_b{band}_hi_ghz"] = highs[band] / 1e9
        result[f"gain_b{band}"] = float(in_band[band])
    return result


def loop_tuning(where, settings, frequencies):
    """The loop model's tuning from every band at the window's ends and at the calibration taps."""
    voltages = [characterise.window(where.vdd)[0], *taps(where.vdd), characterise.window(where.vdd)[1]]
    grid = characterise.tuning_grid(settings, frequencies, range(BANDS), voltages)
    return params.MeasuredTuning(np.arange(BANDS), voltages, grid)


def middle_error(where, settings, frequencies, tuning):
    """Worst |fitted / simulated - 1| of the gain bands at the taps' middle, which the tuning leaves out."""
    table = {(band, round(v, 6)): f for (band, v), f in zip(settings, frequencies)}
    errors = []
    for band in GAIN_BANDS:
        for v in gain_points(where.vdd)[1:-1]:
            if (band, round(v, 6)) not in table:
                raise measure.MeasureError(f"no frequency of band {band} at {v:.4f} V")
            errors.append(abs(tuning.frequency(band, v) / table[(band, round(v, 6))] - 1))
    return max(errors)


def loop_figures(where, run_folder, settings, frequencies):
    """Bandwidth, peaking and calibrated codes of the loop model on this ring and the pump at the point. A
    model that can't be formed prints why and leaves its figures out, so their rows fail."""
    start = common.cpu_seconds()
    pump = characterise.pump(where, run_folder)
    pump_cpu = common.cpu_seconds() - start
    start = common.cpu_seconds()
    try:
        tuning = loop_tuning(where, settings, frequencies)
        corner = characterise.loop_corner(where, run_folder, tuning, pump)
        result = characterise.loop_figures(corner)
        # the model bench's survey fits the period over five bands; this says how far that fit would miss here
        result["tuning_residual_pct"] = 100 * params.Tuning(tuning.bands, tuning.vctrls, tuning.freqs).residual()
        result["tuning_mid_err_pct"] = 100 * middle_error(where, settings, frequencies, tuning)
    except (ValueError, TypeError, measure.MeasureError) as error:
        print(f"ring: loop model not computed: {error}", file=sys.stderr)
        result = {}
    result.update({"i_unit_ua": pump["i_unit"] * 1e6, "pump_cpu_s": pump_cpu,
                   "loop_cpu_s": common.cpu_seconds() - start})
    return result


def plot_tuning(path, where, settings, frequencies):
    """Each band's frequency against vctrl at the points the bench ran, with the window's ends and the taps."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    curves = {}
    for (band, vctrl), f in zip(settings, frequencies):
        curves.setdefault(band, {})[vctrl] = f
    for band in sorted(curves):
        points = sorted(curves[band].items())
        axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], "o-", lw=0.8, ms=2,
                  color=plt.cm.viridis(band / (BANDS - 1)))
    for v in characterise.window(where.vdd):
        axes.axvline(v, color="k", lw=0.6)
    for v in taps(where.vdd):
        axes.axvline(v, color="k", lw=0.6, ls="--")
    axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"loaded ring, bands 0 (top) to 15, {where.tag}; window solid, taps dashed", fontsize=9)
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run():
    where = common.point()
    run_folder = common.folder("ring", where)
    if not characterise.real_loads():
        print(f"note: interpolators not netlisted yet; each tap is loaded by {characterise.STAND_IN_LOADS} kit INVx1 "
              "inputs instead")
    settings = plan(where.vdd)
    frequencies, spacing = characterise.simulate_ring(where, run_folder, settings, "ring")
    try:
        result = figures(where, settings, frequencies, spacing)
    except measure.MeasureError as error:
        raise common.BenchError(str(error)) from None
    result["ring_cpu_s"] = common.cpu_seconds()
    plot = common.option("--plot")
    if plot:
        Path(plot).parent.mkdir(parents=True, exist_ok=True)
        plot_tuning(plot, where, settings, frequencies)
    result.update(loop_figures(where, run_folder, settings, frequencies))
    common.report("ring", result)


def convergence_settings(vdd):
    low, top = characterise.window(vdd)
    return [(0, low), (BANDS - 1, low), (BANDS - 1, top), (0, top)]


def run_convergence():
    """The loaded ring at band 0 and the last band, at the window's ends, for each maximum time step."""
    where = common.point()
    run_folder = common.folder("ring_convergence", where)
    settings = convergence_settings(where.vdd)
    steps = sorted(CONVERGENCE_STEPS)
    frequencies, cpu = {}, {}
    for step in steps:
        before = common.cpu_seconds()
        name = f"step_{step * 1e12:g}ps"
        frequencies[step], _ = characterise.simulate_ring(where, run_folder, settings, name, step)
        cpu[step] = common.cpu_seconds() - before
    finest = frequencies[steps[0]]
    result = {}
    for step in steps:
        label = f"{step * 1e12:g}".replace(".", "p") + "ps"
        for (band, vctrl), f, reference in zip(settings, frequencies[step], finest):
            end = "lo" if vctrl < where.vdd / 2 else "hi"
            result[f"f_b{band}_{end}_{label}_ghz"] = f / 1e9
            result[f"diff_b{band}_{end}_{label}_pct"] = 100 * (f / reference - 1)
        result[f"cpu_{label}_s"] = cpu[step]
    common.report("ring_convergence", result)

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import characterise  # noqa: E402
import common  # noqa: E402
import measure  # noqa: E402
from loopmodel import params  # noqa: E402

ROOT = common.ROOT
BANDS = 16
PHASES = 10
WINDOW_LOW = 0.18
WINDOW_TOP_MARGIN = 0.19
REF_LOW = 0.335
REF_HIGH = 0.65
GAIN_BANDS = (0, 15)
GAIN_POINTS = 3
CAL_CYCLES = 512
EDGE = 50e-12
WARMUP = 3.5e-9
# at 0.3 ns, and 0.7 ns after a switch of bank bit 2 or 3, single readings still sat up to 2.2 % (typically 0.4 %)
# from the settled ones (ss 125 C wire 1), enough to swing the tuning's slope near vref_lo by a factor of two from
# one band to the next; twice that settling reads the same bandwidth as 2.4 cycles a segment at 0.78 of the CPU
SETTLE = 0.6e-9
BIG_STEP_SETTLE = 2e-9
BANK_SETTLE = 0.8e-9
CYCLES = 1.2
# against a 0.5 ps step, 3 ps reads the five-fold ring's band 0 at the window's top 0.38 % (tt, 25 C) and 0.66 %
# (ff, -40 C) low and band 15 within 0.41 %, at wire 1 (make ring-convergence); 2 ps reads within 0.23 % for up to
# 1.4 times the CPU, which this bench's budget has no room for
MAX_STEP = 3e-12
STAND_IN_LOADS = 5
CONVERGENCE_STEPS = (0.5e-12, 1e-12, 2e-12, 3e-12)


def window(vdd):
    return WINDOW_LOW, vdd - WINDOW_TOP_MARGIN


# the slow corner's ring runs at 0.92 of the guess at band 15 and the window's bottom (ss, 125 C, wire 2), and the
# others run at least this much faster at every band and temperature, with 10 % to spare
SPEED = {"ss": 0.8, "tt": 1.08, "ff": 1.2}


def expected_frequency(band, vctrl, speed=1.0):
    """A low guess of the loaded ring (0.6 of tt at speed 1), used only to size each segment."""
    share = (vctrl - WINDOW_LOW) / 0.33
    low, high = 3.3e9 / (1 + 0.14 * band), 4.3e9 / (1 + 0.14 * band)
    return speed * (low + (high - low) * share)


def segment_length(band, vctrl, previous=None, speed=1.0):
    """Settling, then the periods measured. Every segment settles 0.6 ns, 1.4 ns after a
    switch of bank bit 2 or 3 or of several bits, and 2 ns more after a large control step."""
    settle = SETTLE
    if previous is not None:
        old_band, old_vctrl = previous
        settle += BIG_STEP_SETTLE if abs(vctrl - old_vctrl) > 0.05 else 0.0
        settle += BANK_SETTLE if (band ^ old_band) >= 4 or bin(band ^ old_band).count("1") > 1 else 0.0
    return settle + CYCLES / expected_frequency(band, vctrl, speed)


def real_loads():
    """The phase interpolators as tap load, once they netlist."""
    needed = [ROOT / "spice" / "phases.sp", ROOT / "xschem" / "interp.sch"]
    if not all(path.exists() for path in needed):
        return False
    if common.os.environ.get("SIGNOFF_NETLIST"):
        return True
    return (ROOT / "build" / "netlist" / "interp.spice").exists()


def pwl(name, node, levels, starts):
    """Levels held from each start, the first one from time 0."""
    points = [f"0 {levels[0]}"]
    for level, before, start in zip(levels[1:], levels[:-1], starts[1:]):
        points.append(f"{start:.6g} {before}")
        points.append(f"{start + EDGE:.6g} {level}")
    # a source resistance keeps the step from collapsing where a switch edge meets a ring edge
    return f"V{name} {node}_source 0 pwl({' '.join(points)})\nR{name} {node}_source {node} 1k"


def deck(where, run_folder, settings, name, max_step=MAX_STEP):
    """One transient that walks through (band, vctrl) settings, with the segments' start and stop times."""
    header = common.header(where, run_folder)
    netlist = common.netlist(run_folder, ["bias", "ring_stage", "interp"] if real_loads() else ["bias", "ring_stage"])
    loaded = real_loads()
    kit = common.kit_cells(["INVx2_ASAP7_75t_L"] + ([] if loaded else ["INVx1_ASAP7_75t_L"]), run_folder, netlist)

    # segment edges on whole picoseconds, because at ff and -40 C the time step collapsed at a band edge off that grid
    starts, stop, previous = [], WARMUP, None
    for band, vctrl in settings:
        starts.append(stop)
        stop = round(stop + segment_length(band, vctrl, previous, SPEED.get(where.process, 1.0)), 12)
        previous = (band, vctrl)

    vdd = where.vdd
    lines = [f"ring bench {name}", f".include {header}", f".include {netlist}", kit,
             f".include {ROOT / 'spice' / 'ring.sp'}"]
    if loaded:
        lines.append(f".include {ROOT / 'spice' / 'phases.sp'}")
    phases = " ".join(f"ph{i}" for i in range(PHASES))
    lines += ["", "* supply and controls",
              f"Vdd vdd 0 pwl(0 0 200p {vdd})", "Vss vss 0 0", "Ven en vss {vdd}",
              pwl("ctrl", "vctrl", [f"{v:.6g}" for _, v in settings], starts)]
    for bit in range(4):
        lines.append(pwl(f"band{bit}", f"band{bit}", [f"{vdd if band >> bit & 1 else 0:g}" for band, _ in settings], starts))

    lines += ["", "* bias, ring and the pump's diode as iref load",
              "Xbias vdd vss en vss vctrl iref vbn vbp vref_lo vref_mid vref_hi bias",
              "Npump_diode iref iref vss vss nmos_lvt l=40n nfin=4",
              f"Xring vbn vbp band3 band2 band1 band0 {phases} vdd vss ring"]
    lines += ["", "* tap loads"]
    if loaded:
        points = " ".join(f"p{j}" for j in range(2 * PHASES))
        lines.append(f"Xphases {phases} {points} vdd vss phases")
        lines.append(characterise.MUX_INPUT)
        lines += [f"Xmux_input{j} p{j} vdd vss mux_input_load" for j in range(2 * PHASES)]
    else:
        for i in range(PHASES):
            for k in range(STAND_IN_LOADS):
                lines.append(f"Xload{i}_{k} vss vdd ph{i} load{i}_{k} INVx1_ASAP7_75t_L")
                lines.append(f"Cload{i}_{k} load{i}_{k} vss {{0.15f*wire}}")
    lines += ["", ".ic v(ph0)=0 v(ph5)=0.3", characterise.filter_start(where, run_folder), common.OPTIONS,
              f".tran 1p {stop:.6g} 0 {max_step:g} uic", ".control", "run",
              f"wrdata {name}.data " + " ".join(f"v(ph{i})" for i in range(PHASES)), ".endc", ".end", ""]
    return "\n".join(lines), starts + [stop]


def simulate(where, run_folder, settings, name, max_step=MAX_STEP):
    """Frequencies (Hz) of each (band, vctrl) setting, and the worst phase spacing error as a share of T/10."""
    text, bounds = deck(where, run_folder, settings, name, max_step)
    common.ngspice(text, run_folder, name)
    try:
        time, waves = measure.read_wrdata(run_folder / f"{name}.data", [f"ph{i}" for i in range(PHASES)])
        frequencies, spacing = [], []
        for (band, vctrl), stop in zip(settings, bounds[1:]):
            start = stop - CYCLES / expected_frequency(band, vctrl, SPEED.get(where.process, 1.0))
            edges = [segment_edges(time, waves[f"ph{i}"], where.vdd / 2, start, stop) for i in range(PHASES)]
            frequencies.append(tap_frequency(edges))
            spacing.append(phase_spacing_error(edges, 1 / frequencies[-1]))
    except measure.MeasureError as error:
        raise common.BenchError(f"{name}: {error}") from None
    return np.array(frequencies), max(spacing)


def segment_edges(time, value, level, start, stop):
    edges = measure.crossings(time, value, level, "rise")
    return edges[(edges >= start) & (edges < stop)]


def segment_frequency(edges):
    """Mean frequency over whole periods between the first and last edge."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise measure.MeasureError(f"only {edges.size} rising edges in a segment: no steady oscillation")
    spread = np.ptp(np.diff(edges)) / np.mean(np.diff(edges))
    if spread > 0.05:
        raise measure.MeasureError(f"periods in a segment vary by {100 * spread:.1f} %: not settled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def tap_frequency(edges):
    """Frequency from the ten taps' rising edges: a period holds ten of them, so one period and a tap suffice."""
    if len(edges) != PHASES:
        raise measure.MeasureError(f"tap frequency needs {PHASES} edge lists")
    every = np.sort(np.concatenate([np.asarray(tap, float) for tap in edges]))
    if every.size < PHASES + 1:
        raise measure.MeasureError(f"only {every.size} tap edges in a segment: less than one period")
    gaps = np.diff(every)
    if not np.all(gaps > 0):
        raise measure.MeasureError("two taps rise at the same time")
    spread = np.ptp(gaps) / np.mean(gaps)
    if spread > 0.5:
        raise measure.MeasureError(f"tap spacing varies by {100 * spread:.0f} %: not a ten-phase ring")
    return (every.size - 1) / (PHASES * (every[-1] - every[0]))


def phase_spacing_error(edges, period):
    """Worst |lag - T/10| / (T/10) of ph[i+1] behind ph[i], ph0 behind ph9 included."""
    if len(edges) != PHASES or not period > 0:
        raise measure.MeasureError(f"phase spacing needs {PHASES} edge lists and a period")
    step = period / PHASES
    worst = 0.0
    for i in range(PHASES):
        lags = measure.lag(edges[i], edges[(i + 1) % PHASES], period)
        lags = np.where(lags > period - step / 2, lags - period, lags)
        worst = max(worst, float(np.max(np.abs(lags - step)) / step))
    return worst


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
    each sweep in Gray order (one bank bit switches at a time) and the next one back, then the gain bands at the
    middle of the taps. The control steps only between sweeps."""
    low, top = window(vdd)
    ref_low, ref_high = taps(vdd)
    gray = [band ^ (band >> 1) for band in range(BANDS)]
    settings = []
    for index, vctrl in enumerate((low, ref_low, ref_high, top)):
        settings += [(band, vctrl) for band in (gray if index % 2 == 0 else gray[::-1])]
    middle = gain_points(vdd)[1:-1]
    settings += [(band, v) for band in GAIN_BANDS for v in middle]
    return settings


def tuning(where, run_folder, band, vctrls):
    """Loaded ring frequencies (Hz) of one band at the given control voltages."""
    frequencies, _ = simulate(where, run_folder, [(band, v) for v in vctrls], f"tuning_b{band}")
    return frequencies


def top_frequency(where, run_folder):
    """Loaded ring frequency (Hz) at band 0 with the control at the top of the window."""
    return float(tuning(where, run_folder, 0, [window(where.vdd)[1]])[0])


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


def figures(where, settings, frequencies, spacing):
    vdd = where.vdd
    low, top = window(vdd)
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
    }
    for band in range(BANDS):
        result[f"f_b{band}_lo_ghz"] = lows[band] / 1e9
        result[f"f_b{band}_hi_ghz"] = highs[band] / 1e9
        result[f"gain_b{band}"] = float(in_band[band])
    return result


def loop_tuning(where, settings, frequencies):
    """The loop model's tuning from every band at the window's ends and at the calibration taps."""
    voltages = [window(where.vdd)[0], *taps(where.vdd), window(where.vdd)[1]]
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


def run():
    where = common.point()
    run_folder = common.folder("ring", where)
    if not real_loads():
        print(f"note: interpolators not netlisted yet; each tap is loaded by {STAND_IN_LOADS} kit INVx1 inputs instead")
    settings = plan(where.vdd)
    frequencies, spacing = simulate(where, run_folder, settings, "ring")
    try:
        result = figures(where, settings, frequencies, spacing)
    except measure.MeasureError as error:
        raise common.BenchError(str(error)) from None
    result["ring_cpu_s"] = common.cpu_seconds()
    result.update(loop_figures(where, run_folder, settings, frequencies))
    common.report("ring", result)


def convergence_settings(vdd):
    low, top = window(vdd)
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
        frequencies[step], _ = simulate(where, run_folder, settings, f"step_{step * 1e12:g}ps", step)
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

import importlib
import sys
from pathlib import Path

import numpy as np

import common
import measure
from characterise import predict_band  # noqa: F401

REF_HZ = 250e6
RATIO = 20
BANDS = 16
DEGREE = 3
FIT_POINTS = 5
START_LAG = 40e-12
REF_DELAY = 1e-9
STOP = 0.25e-6
WINDOW_CYCLES = 25
PHASE_LIMIT = 10e-12
VCTRL_LIMIT = 2e-3
WINDOW_LOW = 0.18
WINDOW_HEADROOM = 0.19
LOW_TAP = 0.335
MID_TAP = 0.50
HIGH_TAP = 0.65
BAND_TRIES = 3


def fit_tuning(vctrls, freqs, center, degree=DEGREE):
    """Polynomial coefficients of frequency in (vctrl - center), constant term first."""
    vctrls, freqs = np.asarray(vctrls, float), np.asarray(freqs, float)
    if vctrls.ndim != 1 or vctrls.shape != freqs.shape:
        raise measure.MeasureError("tuning fit needs one frequency for each control voltage")
    if not (np.all(np.isfinite(vctrls)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise measure.MeasureError("tuning fit got a frequency that is missing, not finite or not positive")
    if np.unique(vctrls).size < degree + 2:
        raise measure.MeasureError(f"a degree {degree} fit needs {degree + 2} distinct control voltages or more")
    coefficients = np.polynomial.polynomial.polyfit(vctrls - center, freqs, degree)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(vctrls - center, coefficients) / freqs - 1))
    if residual > 0.01:
        raise measure.MeasureError(f"tuning fit misses a point by {residual:.1%}")
    return coefficients


def lock_voltage(coefficients, center, target, low, high):
    """The control voltage in [low, high] where the fitted frequency equals target."""
    grid = np.linspace(low, high, 401)
    freqs = np.polynomial.polynomial.polyval(grid - center, coefficients)
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("fitted tuning curve is not rising across the control window")
    if not freqs[0] <= target <= freqs[-1]:
        raise measure.MeasureError(f"{target / 1e9:.4g} GHz lies outside {freqs[0] / 1e9:.4g} to {freqs[-1] / 1e9:.4g} GHz")
    return float(np.interp(target, freqs, grid))


def band_step(coefficients, center, target, span, slower):
    """Band code step toward target when it lies outside the fitted curve over span; slower is the code step that lowers f."""
    ends = np.polynomial.polynomial.polyval(np.asarray(span, float) - center, coefficients)
    if target < ends.min():
        return slower
    if target > ends.max():
        return -slower
    return 0


def phase_errors(ref, fb):
    """fb edge nearest each ref edge, minus that ref edge; positive when fb lags."""
    ref, fb = _edges(ref, "ref"), _edges(fb, "fb")
    index = np.searchsorted(fb, ref)
    before = fb[np.clip(index - 1, 0, fb.size - 1)]
    after = fb[np.clip(index, 0, fb.size - 1)]
    return np.where(np.abs(after - ref) < np.abs(before - ref), after, before) - ref


def cycle_means(time, value, edges):
    """Mean of value over each interval between consecutive edges."""
    time, value, edges = np.asarray(time, float), np.asarray(value, float), _edges(edges, "edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError("cycle means need the waveform to cover every edge")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    at_edges = np.interp(edges, time, integral)
    return np.diff(at_edges) / np.diff(edges)


def lock_state(ref, fb, time, vctrl, cycles=WINDOW_CYCLES, phase_limit=PHASE_LIMIT, vctrl_limit=VCTRL_LIMIT):
    """Whether the last cycles reference periods hold lock, with the phase error and vctrl drift seen there."""
    ref, fb = _edges(ref, "ref"), _edges(fb, "fb")
    if ref.size < cycles + 1:
        raise measure.MeasureError(f"{ref.size} ref edges: a lock window needs {cycles + 1}")
    window = ref[-cycles - 1:]
    period = np.median(np.diff(window))
    errors = phase_errors(window, fb)
    inside = measure.count(fb, window[0] - period / 2, window[-1] + period / 2)
    drift = np.ptp(cycle_means(time, vctrl, window))
    held = inside == window.size and np.all(np.abs(errors) <= phase_limit) and drift < vctrl_limit
    return bool(held), float(np.max(np.abs(errors))), float(drift)


def settle_time(ref, errors, limit=PHASE_LIMIT):
    """First ref edge after which every phase error stays within limit, or None."""
    ref, errors = np.asarray(ref, float), np.asarray(errors, float)
    if ref.shape != errors.shape or ref.size == 0:
        raise measure.MeasureError("settle time needs one phase error for each ref edge")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return float(ref[0])
    if outside[-1] == ref.size - 1:
        return None
    return float(ref[outside[-1] + 1])


def _edges(edges, name):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2:
        raise measure.MeasureError(f"{name} needs two edges or more")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"{name} edges must be finite and strictly increasing")
    return edges


def option(name, default=None):
    argv = sys.argv[2:]
    if name in argv:
        position = argv.index(name)
        if position + 1 >= len(argv):
            raise common.BenchError(f"{name} needs a value")
        return argv[position + 1]
    return default


def fit_oscillator(where, run_folder):
    try:
        ring_bench = importlib.import_module("ring_bench")
        tuning, sweep = ring_bench.tuning, ring_bench.simulate
    except (ImportError, AttributeError) as error:
        raise common.BenchError(f"no tuning fit: the loaded ring's tuning curve is unavailable ({error})") from None

    low, high = WINDOW_LOW, where.vdd - WINDOW_HEADROOM
    middle = MID_TAP * where.vdd
    target = RATIO * REF_HZ

    # both end bands in one transient, to pay the ring's warm-up once
    ends, _ = sweep(where, run_folder, [(0, middle), (BANDS - 1, middle)], "band_ends")
    ends = np.asarray(ends, float).ravel()
    try:
        band = predict_band(ends[0], ends[-1], target)
    except measure.MeasureError as error:
        raise common.BenchError(str(error)) from None

    # the bands are not evenly spaced, so step while 5.0 GHz misses the vref_lo to vref_hi span
    slower = 1 if ends[-1] < ends[0] else -1
    span = np.array([LOW_TAP, HIGH_TAP]) * where.vdd
    vctrls = np.linspace(low, high, FIT_POINTS)
    for attempt in range(BAND_TRIES):
        freqs = np.asarray(tuning(where, run_folder, band, list(vctrls)), float).ravel()
        try:
            coefficients = fit_tuning(vctrls, freqs, middle)
            step = band_step(coefficients, middle, target, span, slower)
            if step == 0 or attempt == BAND_TRIES - 1 or not 0 <= band + step < BANDS:
                vlock = lock_voltage(coefficients, middle, target, low, high)
                break
        except measure.MeasureError as error:
            raise common.BenchError(f"band {band}: {error}") from None
        band += step
    return {"band": band, "center": middle, "low": low, "high": high, "coefficients": coefficients, "vlock": vlock}


def loop_deck(where, run_folder, fit, icp_code):
    header = common.header(where, run_folder)
    cells = common.netlist(run_folder, ["pfd", "cp", "lf", "bias", "ring_stage"])
    f0, f1, f2, f3 = fit["coefficients"]
    period = 1 / REF_HZ

    # first fb rise lands START_LAG after the first ref rise
    first_fb = REF_DELAY + START_LAG
    phase0 = 1 - first_fb * REF_HZ
    icp = ["vdd" if icp_code >> bit & 1 else "vss" for bit in range(5, -1, -1)]

    return f"""* settling run with the behavioural ring and divider
.include {header}
.include {cells}
.model ring_divider oscillator f0={f0:.9g} f1={f1:.9g} f2={f2:.9g} f3={f3:.9g}
+ vcenter={fit['center']:.6g} vlow={fit['low']:.6g} vhigh={fit['high']:.6g} ratio={RATIO} phase0={phase0:.9g}
+ ref_period={period:g} ref_start={REF_DELAY:g}

vsupply vdd 0 {{vdd}}
vground vss 0 0
{common.BENCH_INVERTER}vclock clock vss PULSE({{vdd}} 0 {REF_DELAY:g} 20p 20p {period / 2 - 20e-12:g} {period:g})
rclock clock clock_gate 1k
xdriver clock_gate ref vdd vss bench_inverter

xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl vzero iref {' '.join(icp)} vdd vss vss vss vref_lo vref_mid vref_hi vdd vss cp
xlf vctrl vzero vss lf
xbias vdd vss vdd vctrl iref vbn vbp vref_lo vref_mid vref_hi bias
noscillator vctrl fb vdd vss ring_divider

* the five ring stages as load on the starve gates, held still with every bank switch on
* because an open switch leaves its bank node floating and the operating point fails
xstarve_load vss vdd load_p load_n vbn vbp vdd vdd vdd vdd vdd vss ring_stage m=5

.ic v(vctrl)={fit['vlock']:.6g} v(up)=0 v(dn)=0 v(upb)={where.vdd} v(dnb)={where.vdd}
{common.OPTIONS}
.tran 1p {STOP:g} 0 100p

.control
run
wrdata settle.txt v(ref) v(fb) v(vctrl)
.endc
.end
"""


def plot_lock(path, time, vctrl, ref, errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=80)
    upper.plot(time * 1e6, vctrl, lw=0.6)
    upper.set_ylabel("vctrl (V)")
    lower.plot(ref * 1e6, errors * 1e12, lw=0.8)
    lower.axhspan(-PHASE_LIMIT * 1e12, PHASE_LIMIT * 1e12, color="0.85")
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def settle(where, run_folder, fit, icp_code, plot=None):
    """The settling run from the fit's lock voltage with a phase error, and its lock figures."""
    common.ngspice(loop_deck(where, run_folder, fit, icp_code), run_folder, "settle")

    try:
        time, waves = measure.read_wrdata(run_folder / "settle.txt", ["ref", "fb", "vctrl"])
        level = where.vdd / 2
        ref = measure.crossings(time, waves["ref"], level, "rise")
        fb = measure.crossings(time, waves["fb"], level, "rise")

        # a ref edge in the last half period may have its fb edge beyond the end of the run
        ref = ref[ref < time[-1] - 0.5 / REF_HZ]
        errors = phase_errors(ref, fb)
        held, worst, drift = lock_state(ref, fb, time, waves["vctrl"])
        settled = settle_time(ref, errors)
        final = cycle_means(time, waves["vctrl"], ref[-2:])[0]
    except measure.MeasureError as error:
        raise common.BenchError(f"settling run: {error}") from None

    if plot:
        Path(plot).parent.mkdir(parents=True, exist_ok=True)
        plot_lock(plot, time, waves["vctrl"], ref, errors)

    figures = {"locked": int(held), "phase_err_ps": errors[-1] * 1e12, "phase_err_max_ps": worst * 1e12,
               "vctrl_drift_mv": drift * 1e3, "vctrl_v": final, "band": fit["band"], "vlock_fit_v": fit["vlock"]}
    if settled is None:
        print("phase error never stayed within the limit", file=sys.stderr)
    else:
        figures["settle_us"] = settled * 1e6
    return figures


import shutil
import sys
from pathlib import Path

import numpy as np

import characterise
import common
import measure

REF_HZ = 250e6
CTRL = common.ROOT / "spice" / "ctrl.sp"
ICP_ROUNDING = "\n".join(f"ricp{k} icp{k}_bridge icp{k} {{4k*rscale}}\ncicp{k} icp{k} vss {{1f*cscale+0.15f*wire}}"
                         for k in range(5, -1, -1))
RATIO = 20
DEGREE = 3
START_LAG = 40e-12
# from a ring edge to fb at the detector: two 1 ps bridge delays, half of the fb bridge's 20 ps ramp and its
# rounding
FB_PATH_DELAY = 18e-12
RING_RISE = 10e-12
REF_DELAY = 1e-9
REF_EDGE = 20e-12
# the calibrated loop settles within 40 ns from START_LAG behind lock and the lock window is the last 25 cycles:
# the sign-off run of commit 050ce48, cut at 150 ns, still read lock at all six points (worst 8.3 ps, drift 0.54 mV)
# and the filter fault's run still read none
STOP = 0.16e-6
WINDOW_CYCLES = 25
PHASE_LIMIT = 10e-12
VCTRL_LIMIT = 2e-3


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


def loop_deck(where, run_folder, fit, icp_code):
    header = common.header(where, run_folder)
    cells = common.netlist(run_folder, ["pfd", "cp", "lf", "bias", "ring_stage", "ring_rails"])
    f0, f1, f2, f3 = fit["coefficients"]
    period = 1 / REF_HZ

    # the ring is let go at phase 0.75, a quarter of its period at the fit's lock frequency before its first rising
    # edge, which the divider passes at once; fb then reaches the detector START_LAG after the first ref rise
    f_lock = float(np.polynomial.polynomial.polyval(fit["vlock"] - fit["center"], fit["coefficients"]))
    ring_start = REF_DELAY + START_LAG - FB_PATH_DELAY - 0.25 / f_lock

    # the controller's ports as ctrl.sp writes them: its bridges' outputs keep their own names
    ports, _ = characterise.subckt(CTRL, "ctrl_logic")
    nets = {port: port for port in ports}
    nets.update({"clk_ref": "ref", "clk_fb": "fb", "spread_en": "vss"})
    controller = characterise.instance("ctrl", "ctrl_logic", ports, nets)

    return f"""* settling run: behavioural ring, XSPICE divider, the controller through d_cosim, and the transistor
* detector, pump, filter and bias
.include {header}
.include {cells}
.include {CTRL}
.model ring_model oscillator f0={f0:.9g} f1={f1:.9g} f2={f2:.9g} f3={f3:.9g}
+ vcenter={fit['center']:.6g} vlow={fit['low']:.6g} vhigh={fit['high']:.6g} ratio=1 divider={RATIO} phase0=0.75
+ start={ring_start:.9g}
+ rise={RING_RISE:g} ref_period={period:g} ref_start={REF_DELAY:g}

vsupply vdd 0 {{vdd}}
vground vss 0 0
* the reference source: a smooth edge of 20 ps (10 to 90 %) that crosses mid-rail where a 20 ps ramp from REF_DELAY
* would, with no breakpoints. With a PULSE source the time step collapsed at reference edges beside the fb bridge's
* events (ff wire 1 at 7.02 ns, tt wire 1 at 125 ns, by hand)
{common.BENCH_INVERTER}{common.smooth_clock("clock", "clock", REF_DELAY + REF_EDGE / 2, REF_HZ, REF_EDGE)}
rclock clock clock_gate 1k
xdriver clock_gate ref vdd vss bench_inverter

* the controller in its closed-loop test mode from preset codes: N = {RATIO}, the calibrated band and pump code, no
* spread. Its lock detector counts fb against the reference as in the product. Its pump code drives the pump's
* bits through the bridges' ramps rounded by 4 kOhm into 1 fF. The kit buffers of the transistor loop are left out:
* these bits hold still once the presets are in, about 0.3 ns into the run, and with the buffers the run took 359
* CPU seconds against 243 s without the controller (tt wire 1, by hand)
vrst_n rst_n 0 {{vdd}}
{controller} n={RATIO} band={fit['band']} icp={icp_code} mcode=0
{ICP_ROUNDING}
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl vzero iref icp5 icp4 icp3 icp2 icp1 icp0 vdd vss vss vss vref_lo vref_mid vref_hi vdd vss cp
xlf vctrl vzero vss lf
xbias vdd vss vdd vdd vctrl iref vbn vref_lo vref_mid vref_hi bias
nring vctrl ring vdd vss ring_model

* the divider: the ring's edges through a bridge, divided by N in XSPICE, and back to the detector through a
* bridge's ramp rounded by 4 kOhm into 1 fF, as the controller's outputs are
aring [%vd(ring vss)] [ring_digital] ring_bridge
.model ring_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
adivider ring_digital fb_digital divider
.model divider d_fdiv div_factor={RATIO} high_cycles={RATIO // 2} i_count=0 rise_delay=1p fall_delay=1p
afb [fb_digital] [fb_ramp] fb_bridge
.model fb_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p
rfb fb_ramp fb {{4k*rscale}}
cfb fb vss {{1f*cscale+0.15f*wire}}

* the ring's rails as load on vbn
xrails_load vbn load_p load_n vdd vss ring_rails

* the detector's flops and their set gate form a loop that the operating point left half-way when its outputs were
* forced and gmin stepping failed (with the controller in the deck), so its outputs are only guided to the reset state
.ic v(vctrl)={fit['vlock']:.6g}
.nodeset v(up)=0 v(dn)=0 v(upb)={where.vdd} v(dnb)={where.vdd}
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
    shutil.copy(common.ROOT / "build" / "rtl" / "ctrl_cosim.vvp", run_folder / "ctrl_cosim.vvp")
    # with the five-fold bias cell the time step collapsed 0.15 ns into the run under KLU at tt wire 2, and the
    # default solver ran through (by hand), so that solver is the second start
    deck = loop_deck(where, run_folder, fit, icp_code)
    characterise.converged(run_folder, "settle", [deck, deck.replace(common.OPTIONS, ".options method=trap")])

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
               "vctrl_drift_mv": drift * 1e3, "start_err_ps": errors[0] * 1e12, "vctrl_v": final, "band": fit["band"],
               "vlock_fit_v": fit["vlock"]}
    if settled is None:
        print("phase error never stayed within the limit", file=sys.stderr)
    else:
        figures["settle_us"] = settled * 1e6
    return figures


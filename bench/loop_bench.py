import re
import shutil
from pathlib import Path

import numpy as np

import characterise
import common
import measure

common.sys.path.insert(0, str(common.ROOT))
from loopmodel import calibration, params, timedomain  # noqa: E402

REF_HZ = 250e6
RATIO = 20
# the modulator held at the peak of N = 20 (62/32), so that the transistors make the 0 to +3 jumps it asks for.
# The jumps stay off: with them the time step collapsed at ff at a reference edge next to a pointer edge from the
# co-simulation's bridges.
MCODE = 62
SPREAD = False
START_ERROR = 20e-12
# the decoupled ring stages settle for about a nanosecond after the start, so the probes read their speed later,
# and the main run repeats the long probe's start so that the divider's first edges after reset fall the same way
RELEASE = 1e-9
PROBE_WINDOW = 1.5e-9
SETTLED = 2e-9
# after release the divider gives one fb edge as it enters state 1, about 0.65 ns later, and then its first whole
# period, which ends near 4.65 ns after release at 5.0 GHz (tt wire 2, 4 ns pieces of the loop deck by hand)
LONG_PROBE = 6e-9
STEADY_TOLERANCE = 15e-12
FAR = 1.0
# a reference edge this long after the divider's last early fb edge clears what the early edges left in the
# detector; vctrl is let go this long after the first whole period's fb edge, so that the pump's first switching
# after power-up, which shares the charge of its parked legs, goes into the hold
CLEAR_LAG = 0.1e-9
HOLD_DELAY = 0.3e-9
MAX_STEP = 3e-12
PULSE_WINDOW = (50e-12, 400e-12)
CYCLES = 10
# the speed probe's one reference edge, which gives the reference driver's delay
DELAY_EDGE = 0.5e-9
SPICE = ["ring.sp", "phases.sp", "ctrl.sp", "mux.sp", "pll.sp"]
TAPS = " ".join(f"ph{i}" for i in range(10))
POINTER = [f"xpll.ptr{bit}" for bit in range(4, -1, -1)]
WAVES = ["ref", "fb", "clk_div", "vctrl", "xpll.vzero", "i(vsupply)"] + POINTER
# the pointer is read this long after each fb rise, once the logic and its buffers have moved it
POINTER_DELAY = 2e-9
# the ring's design gain at lock, f per volt, for the first step toward 5.0 GHz
NOMINAL_GAIN = 0.65
BAND_TRIES = 2
# the probes hold vctrl throughout, so their pump code only fills the port
PROBE_CODE = 32


def count_errors(fb, clk_div, ratio):
    """|clk_div rises - ratio| in each fb period."""
    fb = np.asarray(fb, float)
    if fb.size < 2:
        raise measure.MeasureError("count errors need two fb edges or more")
    return np.array([abs(measure.count(clk_div, start, stop) - ratio) for start, stop in zip(fb[:-1], fb[1:])])


def steady_edge(fb, clk_div, ratio, release):
    """First fb rise after release that ends a whole divider period: ratio - 1 clk_div periods or more after the last."""
    fb, clk_div = np.asarray(fb, float), np.asarray(clk_div, float)
    clk_div = clk_div[clk_div > release]
    if clk_div.size < 3:
        raise measure.MeasureError("clk_div does not run after the divider's reset is released")
    period = np.median(np.diff(clk_div))
    fb = fb[fb > release]
    for before, after in zip(fb[:-1], fb[1:]):
        if after - before >= (ratio - 1) * period:
            return float(after)
    raise measure.MeasureError(f"no whole divider period among {fb.size} fb edges after release")


def ring_frequency(clk_div, start, stop):
    """Mean clk_div frequency over its rising edges between start and stop."""
    clk_div = np.asarray(clk_div, float)
    return measure.frequency_of_edges(clk_div[(clk_div > start) & (clk_div < stop)])


def probe(where, run_folder, name, band, vlock, icp):
    """vctrl held and one reference edge: the clk_div frequency over PROBE_WINDOW once the ring has settled, and
    the delay from the reference source's start to the ref rise at the detector."""
    ref_start = RELEASE + DELAY_EDGE
    stop = RELEASE + SETTLED + PROBE_WINDOW
    _, _, edges = simulate(where, run_folder, name, band, vlock, [ref_start], FAR, stop, icp)
    try:
        speed = ring_frequency(edges["clk_div"], RELEASE + SETTLED, stop)
    except measure.MeasureError as error:
        raise common.BenchError(f"{name}: {error}") from None
    ref = edges["ref"][edges["ref"] > ref_start]
    if ref.size == 0:
        raise common.BenchError(f"{name}: no ref rise after the reference source started")
    return speed, float(ref[0] - ref_start)


def long_probe(where, run_folder, name, band, vlock, icp):
    """vctrl held and no reference until the divider's first whole period has ended: the clk_div frequency once
    the ring has settled, the last fb rise before the whole period and the fb rise that ends it."""
    stop = RELEASE + LONG_PROBE
    _, _, edges = simulate(where, run_folder, name, band, vlock, [], FAR, stop, icp)
    try:
        speed = ring_frequency(edges["clk_div"], RELEASE + SETTLED, stop)
        steady = steady_edge(edges["fb"], edges["clk_div"], RATIO, RELEASE)
    except measure.MeasureError as error:
        raise common.BenchError(f"{name}: {error}") from None
    early = edges["fb"][edges["fb"] < steady]
    return speed, float(early[-1]), steady


def period_tuning(band, time, vctrl, start, stop, ratio, slope):
    """The model's ring: a line of the given slope through the mean frequency over one whole divider period, from
    the fb rise at start to the fb rise at stop (ratio ring periods), at the mean vctrl over that period."""
    time, vctrl = np.asarray(time, float), np.asarray(vctrl, float)
    if time.shape != vctrl.shape or time.ndim != 1 or not np.all(np.isfinite(vctrl)):
        raise measure.MeasureError("the anchor needs a finite vctrl on the time axis")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"the anchor period {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((np.interp([start], time, vctrl), vctrl[inside], np.interp([stop], time, vctrl)))
    mean = float(np.trapezoid(v, t) / (stop - start))
    return params.LineTuning(band, mean, ratio / (stop - start), slope)


def secant_slope(v0, f0, v1, f1, fallback):
    """Tuning slope through two probe points; fallback when they are too close or give no rising slope."""
    if abs(v1 - v0) < 1e-4:
        return fallback
    slope = (f1 - f0) / (v1 - v0)
    return slope if slope > 0 else fallback


def start_errors(ref, fb):
    """fb rise minus the ref rise before it, for each ref cycle; positive while fb lags."""
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    if ref.size == 0 or fb.size == 0:
        raise measure.MeasureError("phase errors need ref and fb edges")
    errors = []
    for start in ref:
        later = fb[fb >= start - 0.5 / REF_HZ]
        if later.size == 0:
            break
        errors.append(later[0] - start)
    return np.array(errors)


def corrects(first_error, charge):
    """The pump's net charge in the first cycle moves vctrl the way that removes the starting error: up when fb lags."""
    if first_error == 0 or charge == 0:
        return False
    return (first_error > 0) == (charge > 0)


def jump_sizes(pointers, phases=20):
    """Steps y of each move of the pointer, old minus new modulo the phase count, as -1 to +3."""
    pointers = np.asarray(pointers)
    if pointers.ndim != 1 or pointers.size < 2 or np.any((pointers < 0) | (pointers >= phases)):
        raise measure.MeasureError(f"pointers must be two codes or more within 0 to {phases - 1}")
    moves = np.mod(pointers[:-1] - pointers[1:], phases)
    steps = np.where(moves > phases // 2, moves - phases, moves)
    if np.any((steps < -1) | (steps > 3)):
        raise measure.MeasureError(f"pointer moved by {steps[(steps < -1) | (steps > 3)][0]} phases")
    return steps.astype(int)


def pointer_codes(time, bits, samples, vdd):
    """The pointer read from its bit waveforms (most significant first) at each sample time."""
    time = np.asarray(time, float)
    codes = np.zeros(len(samples), int)
    for wave in bits:
        wave = np.asarray(wave, float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise measure.MeasureError("pointer bits must be finite waveforms on the time axis")
        level = np.interp(samples, time, wave)
        if np.any(np.abs(level - vdd / 2) < vdd / 4):
            raise measure.MeasureError("a pointer bit is between levels when it is read")
        codes = 2 * codes + (level > vdd / 2)
    return codes


def agreement(transistor, model, open_loop):
    """Largest model error over the cycles as a share of the starting error, and the model's error in the loop's
    own correction by the last cycle as a share of the transistors' correction (both in %)."""
    transistor, model, open_loop = (np.asarray(x, float) for x in (transistor, model, open_loop))
    if transistor.ndim != 1 or transistor.size < 2 or model.shape != transistor.shape or open_loop.shape != transistor.shape:
        raise measure.MeasureError("agreement needs equal error sequences of two cycles or more")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model)) and np.all(np.isfinite(open_loop))):
        raise measure.MeasureError("agreement needs finite errors")
    if transistor[0] == 0:
        raise measure.MeasureError("the transistor run starts with no phase error")
    correction = transistor[-1] - open_loop[-1]
    if correction == 0:
        raise measure.MeasureError("the transistor loop made no correction")
    response = 100 * np.max(np.abs(model - transistor)) / abs(transistor[0])
    gain = 100 * abs((model[-1] - open_loop[-1]) - correction) / abs(correction)
    return float(response), float(gain)


def filter_charge(time, waves, c1, c2, start, stop):
    """Charge that entered the filter between start and stop, from its two capacitor voltages."""
    zero = np.interp([start, stop], time, waves["xpll.vzero"])
    vctrl = np.interp([start, stop], time, waves["vctrl"])
    return c1 * (zero[1] - zero[0]) + c2 * (vctrl[1] - vctrl[0])


def reference_source(rises, period, edge=20e-12):
    """The inverted reference as a PWL source: the driver's output rises at each time in rises (source falls) and
    falls half a period later, or earlier when the next rise is closer."""
    rises = sorted(float(t) for t in rises)
    if not rises:
        return "dc {vdd}"
    points = ["0 {vdd}"]
    for rise, following in zip(rises, rises[1:] + [rises[-1] + period]):
        fall = min(rise + period / 2, (rise + following) / 2)
        if not rise > float(points[-1].split()[0]) or fall - rise < 2 * edge:
            raise common.BenchError(f"reference edges at {rises} are too close together")
        points += [f"{rise:.6g} {{vdd}}", f"{rise + edge:.6g} 0", f"{fall:.6g} 0", f"{fall + edge:.6g} {{vdd}}"]
    return f"pwl({' '.join(points)})"


def deck(where, run_folder, name, band, vlock, ref_rises, hold_off, stop, icp, spread):
    header = common.header(where, run_folder)
    cells = common.netlist(run_folder, common.leaf_cells())
    kit = common.extra_kit_cells(cells, run_folder, ["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"])
    spice = "\n".join(f".include {common.ROOT / 'spice' / name}" for name in SPICE)
    legs = [f"xpll.xcp.{side}{k}" for side in ("sink", "source") for k in range(6)]
    pump_nodes = " ".join(f"v({node})={vlock:.6g}" for node in ["xpll.xcp.dummy"] + legs)
    period = 1 / REF_HZ
    return f"""* whole transistor loop started in lock
.include {header}
.include {cells}
{kit}{spice}

vsupply vdd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
vground vss 0 0

* reference through a source resistance and an inverter
{common.BENCH_INVERTER}vref ref_source 0 {reference_source(ref_rises, period)}
rref ref_source ref_gate 1k
xref_driver ref_gate ref vdd_bench vss bench_inverter

* sequencer stand-in: resets released once the ring runs
vreset reset_source 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 20e-12:.6g} {{vdd}})
rreset reset_source reset_gate 1k
xrst_driver reset_gate rst vdd_bench vss bench_inverter
xrst_n_driver rst rst_n vdd_bench vss bench_inverter

* vctrl held at the lock voltage through power-up and the divider's first edges, until a reference edge has
* cleared what those edges left in the detector; the zero node keeps its initial charge meanwhile
vhold hold_level 0 {vlock:.6g}
shold vctrl hold_level hold_gate 0 hold_switch
vhold_gate hold_gate 0 pwl(0 1 {hold_off:.6g} 1 {hold_off + 20e-12:.6g} 0)
.model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e13

xpll ref fb rst_n rst vdd_bench vss vdd_bench vss vss vss {"vdd_bench" if spread else "vss"} vctrl {TAPS} clk_div vdd vdd_logic vss pll
+ n={RATIO} band={band} icp={icp} mcode={MCODE}

* the pump's dummy and its parked legs start where the dummy buffer holds them, as after any earlier cycle; from
* 0 V the buffer took over 6 ns to slew the dummy up, and the first switching shared its charge with vctrl
.ic v(vctrl)={vlock:.6g} v(xpll.vzero)={vlock:.6g} v(ph0)=0 v(ph5)={{vdd}}
.ic {pump_nodes}
{characterise.filter_start(where, run_folder, "xpll.xbias")}
{common.OPTIONS}
.tran 1p {stop:.6g} 0 {MAX_STEP:g} uic

.control
run
wrdata {name}.txt {" ".join(w if w.startswith("i(") else f"v({w})" for w in WAVES)}
.endc
.end
"""


def simulate(where, run_folder, name, band, vlock, ref_rises, hold_off, stop, icp, spread=False):
    common.ngspice(deck(where, run_folder, name, band, vlock, ref_rises, hold_off, stop, icp, spread), run_folder, name)
    time, waves = measure.read_wrdata(run_folder / f"{name}.txt", WAVES)
    half = where.vdd / 2
    edges = {name: measure.crossings(time, waves[name], half) for name in ("ref", "fb", "clk_div")}
    return time, waves, edges


def calibrated_code(tuning, band, taps, gain):
    """The pump code that the controller's calibration gives on the band: 512-cycle counts at vref_lo and vref_hi
    and icp = cal_gain / (C_hi - C_lo), rounded half up."""
    low, high = (float(tuning.frequency(band, v)) for v in (taps[0], taps[2]))
    diff = (calibration.count(high, RATIO, calibration.CAL_CYCLES, REF_HZ)
            - calibration.count(low, RATIO, calibration.CAL_CYCLES, REF_HZ))
    if diff <= 0:
        raise common.BenchError(f"band {band}: count difference {diff} between the calibration taps")
    return calibration.icp_code(gain, diff)


def band_step(speed, middle, taps, target, gain=NOMINAL_GAIN):
    """Band code step toward target when target lies outside the band's span between the calibration taps, the
    span estimated from the speed at the middle tap and the design gain; band 0 is the fastest."""
    low, high = (speed * (1 + gain * (v - middle)) for v in (taps[0], taps[2]))
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise measure.MeasureError("the band's span between the taps is not a rising range")
    if target < low:
        return 1
    if target > high:
        return -1
    return 0


def model_errors(corner, band, icp, vctrl, phase_error, jumps, cycles, pump=True):
    """fb less ref at each reference edge in the model, from the same start and with the same jumps."""
    loop = timedomain.Loop(corner, RATIO, band, icp, vctrl, phase_error=phase_error)
    loop.set_controls(pump_en=pump)
    refs, fbs = [], []
    for _ in range(4 * cycles + 8):
        kind, time = loop.next_event()
        if kind == "fb":
            if len(fbs) < len(jumps):
                loop.set_controls(jump=int(jumps[len(fbs)]))
            fbs.append(time)
        else:
            refs.append(time)
        if len(refs) >= cycles and len(fbs) >= cycles:
            return np.array(fbs[:cycles]) - np.array(refs[:cycles])
    raise common.BenchError(f"the model gave no {cycles} paired ref and fb edges")


def run():
    where = common.point()
    run_folder = common.folder("loop", where)
    shutil.copy(common.ROOT / "build" / "rtl" / "ctrl_cosim.vvp", run_folder / "ctrl_cosim.vvp")

    # block figures for the model: pump current and mismatch, taps, detector reset pulse, filter
    pump = characterise.pump(where, run_folder)
    taps = (pump["vref_lo"], pump["vref_mid"], pump["vref_hi"])
    reset = characterise.reset_pulse(where, run_folder)
    low, high = characterise.window(where.vdd)
    target = RATIO * REF_HZ

    # the band from the ring alone, checked and stepped once by a probe of the whole loop at the middle tap
    try:
        band = characterise.predict_band(*characterise.band_ends(where, run_folder, taps[1]), target)
        for attempt in range(BAND_TRIES):
            speed, delay = probe(where, run_folder, f"speed_b{band}", band, taps[1], PROBE_CODE)
            step = band_step(speed, taps[1], taps, target)
            if step == 0 or attempt == BAND_TRIES - 1 or not 0 <= band + step < characterise.BANDS:
                break
            band += step
    except measure.MeasureError as error:
        raise common.BenchError(f"band choice: {error}") from None

    # a long probe at the voltage that the design gain predicts, then the last step along the slope between the
    # two probes; the ring runs from time zero, so its edges move in proportion to its period
    guess = NOMINAL_GAIN * speed
    probe_vlock = taps[1] + (target - speed) / guess
    if not low < probe_vlock < high:
        raise common.BenchError(f"band {band}: 5.0 GHz needs {probe_vlock:.3f} V, outside the window")
    probe_speed, probe_early, probe_steady = long_probe(where, run_folder, "probe", band, probe_vlock, PROBE_CODE)
    slope = secant_slope(taps[1], speed, probe_vlock, probe_speed, guess)
    vlock = probe_vlock + (target - probe_speed) / slope
    steady, early = (t * probe_speed / target for t in (probe_steady, probe_early))

    # the calibration's code on the line through the probes
    tuning = params.LineTuning(band, probe_vlock, probe_speed, slope)
    cal_gain = characterise.cal_gain()
    icp = calibrated_code(tuning, band, taps, cal_gain)

    # the same start: one reference edge clears the detector after the early fb edges, ref leads the whole period's
    # end by the starting error, vctrl is let go after that pair, and the measured cycles start one period later
    ref_start = steady - START_ERROR - delay
    rises = [early + CLEAR_LAG - delay] + [ref_start + k / REF_HZ for k in range(CYCLES + 2)]
    stop = ref_start + (CYCLES + 1.08) / REF_HZ
    time, waves, edges = simulate(where, run_folder, "loop", band, vlock, rises, steady + HOLD_DELAY, stop, icp,
                                  spread=SPREAD)
    try:
        seen = steady_edge(edges["fb"], edges["clk_div"], RATIO, RELEASE)
    except measure.MeasureError as error:
        raise common.BenchError(f"loop: {error}") from None
    if abs(seen - steady) > STEADY_TOLERANCE:
        raise common.BenchError(f"the divider's first whole period ended {(seen - steady) * 1e12:.0f} ps from the probes' "
                                f"prediction: the probes took the wrong fb edge")
    steady = seen
    ref = edges["ref"][edges["ref"] >= ref_start + 0.5 / REF_HZ]
    before = edges["fb"][edges["fb"] < steady + 0.5 / REF_HZ]
    fb = edges["fb"][edges["fb"] >= steady + 0.5 / REF_HZ]
    if ref.size < CYCLES or fb.size < CYCLES + 1 or before.size == 0:
        raise common.BenchError(f"{ref.size} ref and {fb.size} fb edges in a run of {CYCLES} reference cycles")
    # the transistors' own ring over the whole divider period that ends at the first measured fb edge: vctrl is let
    # go 0.3 ns into it and meets no pump until its end. A reading under the hold, from 3 ns to the first whole
    # period's end, left the model 150 to 350 ppm off: the ring was still settling then, most at ss
    period = float(fb[0]) - steady
    if abs(period * target / RATIO - 1) > 0.05:
        raise common.BenchError(f"the fb period before the cycles is {period * 1e9:.3f} ns: an fb edge is missing or extra")
    try:
        anchored = period_tuning(band, time, waves["vctrl"], steady, float(fb[0]), RATIO, slope)
    except (ValueError, measure.MeasureError) as error:
        raise common.BenchError(f"loop: ring over the period before the cycles: {error}") from None
    anchor_speed = RATIO / period

    try:
        errors = start_errors(ref[:CYCLES], fb)
        counts = count_errors(fb[:CYCLES + 1], edges["clk_div"], RATIO)
        reads = np.concatenate(([before[-1]], fb[:CYCLES - 1])) + POINTER_DELAY
        pointers = pointer_codes(time, [waves[bit] for bit in POINTER], reads, where.vdd)
        jumps = jump_sizes(pointers)
    except measure.MeasureError as error:
        raise common.BenchError(f"loop: {error}") from None

    # charge of the first correction on the filter's capacitors, less the leakage of an equal window before it
    r1, c1, c2 = characterise.filter_values(run_folder / "cells.spice", where.params.get("rscale", 1.0),
                                            where.params.get("cscale", 1.0))
    charge = filter_charge(time, waves, c1, c2, ref[0] - PULSE_WINDOW[0], ref[0] + PULSE_WINDOW[1])
    width = sum(PULSE_WINDOW)
    charge -= filter_charge(time, waves, c1, c2, ref[0] - PULSE_WINDOW[0] - width, ref[0] - PULSE_WINDOW[0])
    window = (ref[CYCLES - 5], ref[CYCLES - 1])
    current = -waves["i(vsupply)"]
    power = measure.mean_power(time, current, where.vdd, *window)

    # the model from the transistors' start with their jumps, its ring the line with the probes' slope through the
    # transistors' speed over the period before the cycles in this run; no level is forced in this run, so the forced
    # settling constant is never used, and R1 C1 stands in
    corner = params.Corner(where.vdd, anchored, pump["i_unit"], r1, c1, c2, reset, pump["mismatch"], *taps,
                           low, high, r1 * c1, cal_gain=cal_gain, f_ref=REF_HZ)
    start_vctrl = float(np.interp(ref[0], time, waves["vctrl"]))
    try:
        model = model_errors(corner, band, icp, start_vctrl, errors[0], jumps, CYCLES)
        drift = model_errors(corner, band, icp, start_vctrl, errors[0], jumps, CYCLES, pump=False)
        response_pct, gain_pct = agreement(errors, model, drift)
    except (ValueError, measure.MeasureError) as error:
        raise common.BenchError(f"model comparison: {error}") from None

    common.report("loop", {
        "count_err": int(np.max(counts)),
        "sign_ok": int(corrects(errors[0], charge)),
        "power_mw": power * 1e3,
        "model_err_pct": response_pct,
        "model_gain_err_pct": gain_pct,
        "start_err_ps": errors[0] * 1e12,
        "end_err_ps": errors[-1] * 1e12,
        "model_end_err_ps": model[-1] * 1e12,
        "open_end_err_ps": drift[-1] * 1e12,
        "first_charge_fc": charge * 1e15,
        "jumps": int(np.count_nonzero(jumps)),
        "first_jump_cycle": int(np.flatnonzero(jumps)[0]) if np.any(jumps) else -1,
        "largest_jump": int(np.max(jumps)),
        "icp": icp,
        "band": band,
        "vlock_v": vlock,
        "speed_freq_err_ppm": (speed / target - 1) * 1e6,
        "probe_freq_err_ppm": (probe_speed / target - 1) * 1e6,
        "anchor_freq_err_ppm": (anchor_speed / target - 1) * 1e6,
        "cycles": int(min(CYCLES, fb.size - 1)),
        "ref_delay_ps": delay * 1e12,
    })

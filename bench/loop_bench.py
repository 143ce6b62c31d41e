import shutil

import numpy as np

import characterise
import common
import measure

common.sys.path.insert(0, str(common.ROOT))
from loopmodel import calibration, params, timedomain  # noqa: E402

REF_HZ = 250e6
RATIO = 20
# the modulator held at the peak of N = 20 (62/32) through the test overrides, so that the transistors make the 0 to
# +3 jumps it asks for
MCODE = 62
START_ERROR = 20e-12
# the decoupled ring stages settle for about a nanosecond after the start, so the probes read their speed later
RELEASE = 1e-9
PROBE_WINDOW = 1.5e-9
SETTLED = 2e-9
# after release the divider gives one fb edge as it enters state 1, about 0.65 ns later, and then its first whole
# period, which ends near 4.65 ns after release at 5.0 GHz (tt wire 2, 4 ns pieces of the loop deck by hand)
LONG_PROBE = 6e-9
PROBE_MARGIN = 0.3e-9
# the runs from the saved state start this long before the end of the divider's first whole period, which leaves room
# for the leakage window before their first measured reference edge; the lock run saves its state at SAVES moments
# SAVE_STEP apart around that lead
SAVE_LEAD = 0.85e-9
SAVE_STEP = 0.1e-9
SAVES = 7
LEAST_LEAD = 0.75e-9
MOST_LEAD = SAVE_LEAD + (SAVES // 2 + 0.5) * SAVE_STEP
# a reference edge of the lock run meets the divider's first fb edges at least this close
CLEAR_TOLERANCE = 0.2e-9
# 4 ps collapsed the time step at ff wire 1 both from power-up and from the saved state (1.12 ns into a run)
MAX_STEP = 3e-12
RUN_MARGIN = 0.15e-9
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
# nodes that sources drive, which a saved state must not set
DRIVEN = {"vdd", "vdd_logic", "vdd_bench", "vss", "ref_source", "reset_source", "hold_level", "hold_gate", "connect"}
# a run from a saved state connects the controller's outputs once its presets are out
CONNECT = 0.2e-9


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
    """vctrl held and one reference edge: the clk_div frequency over PROBE_WINDOW once the ring has settled, the
    delay from the reference source's crossing to the ref rise at the detector, and the last fb rise after release,
    which starts the divider's first whole period."""
    ref_start = RELEASE + DELAY_EDGE
    stop = RELEASE + SETTLED + PROBE_WINDOW
    _, _, edges = simulate(where, run_folder, name, band, vlock, ref_start, stop, icp)
    try:
        speed = ring_frequency(edges["clk_div"], RELEASE + SETTLED, stop)
    except measure.MeasureError as error:
        raise common.BenchError(f"{name}: {error}") from None
    ref = edges["ref"][edges["ref"] > ref_start]
    fb = edges["fb"][edges["fb"] > RELEASE]
    if ref.size == 0:
        raise common.BenchError(f"{name}: no ref rise after the reference source's edge")
    if fb.size == 0:
        raise common.BenchError(f"{name}: no fb rise after release")
    return speed, float(ref[0] - ref_start), float(fb[-1])


def long_probe(where, run_folder, band, vlock, crossing, predicted):
    """vctrl held until the divider's first whole period has ended, predicted near predicted: the clk_div frequency
    once the ring has settled and the fb rise that ends that period."""
    stop = min(predicted + PROBE_MARGIN, RELEASE + LONG_PROBE)
    _, _, edges = simulate(where, run_folder, "probe", band, vlock, crossing, stop, PROBE_CODE)
    try:
        speed = ring_frequency(edges["clk_div"], RELEASE + SETTLED, stop)
        steady = steady_edge(edges["fb"], edges["clk_div"], RATIO, RELEASE)
    except measure.MeasureError as error:
        raise common.BenchError(f"probe: {error}") from None
    return speed, steady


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


def half_difference(plus, minus):
    """Half the difference of two runs' error sequences, started above and below one state, in which what the runs
    share (the ring's speed error, the model's anchor, the jumps) cancels."""
    plus, minus = np.asarray(plus, float), np.asarray(minus, float)
    if plus.ndim != 1 or plus.shape != minus.shape or plus.size == 0:
        raise measure.MeasureError("the two runs need error sequences of equal length")
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise measure.MeasureError("the two runs' errors must be finite")
    return (plus - minus) / 2


def filter_charge(time, waves, c1, c2, start, stop):
    """Charge that entered the filter between start and stop, from its two capacitor voltages."""
    zero = np.interp([start, stop], time, waves["xpll.vzero"])
    vctrl = np.interp([start, stop], time, waves["vctrl"])
    return c1 * (zero[1] - zero[0]) + c2 * (vctrl[1] - vctrl[0])


def state_lines(values):
    """.ic lines from a saved state, the driven nodes left out."""
    values = {name: value for name, value in values.items() if name not in DRIVEN}
    missing = [name for name in ("vctrl", "xpll.vzero") if name not in values]
    if missing:
        raise common.BenchError(f"the saved state has no {', '.join(missing)}")
    return [f".ic v({name})={value:.9g}" for name, value in values.items()]


def deck(where, run_folder, name, band, vlock, crossing, stop, icp, spread=False, state=None, saves=()):
    """The whole loop with a reference whose source crosses mid-rail at crossing and every reference period after.
    From power-up, vctrl is held at vlock throughout; from a saved state (its .ic lines), vctrl is free and the resets
    are released from the start. Each moment in saves writes the state there."""
    header = common.header(where, run_folder)
    cells = common.netlist(run_folder, common.leaf_cells())
    kit = common.kit_cells(["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"], run_folder, cells)
    spice = "\n".join(f".include {common.ROOT / 'spice' / name}" for name in SPICE)
    if state is None:
        pump_nodes = "\n".join(characterise.pump_start(where, run_folder, vlock, icp, "xpll.xcp"))
        reset = f"pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 20e-12:.6g} {{vdd}})"
        connect = "{vdd}"
        initial = " uic"
        # the pump starts at its operating point: from 0 V the dummy buffer took over 6 ns to slew the dummy up, and the
        # first switching shared its charge with vctrl
        start = f"""vhold hold_level 0 {vlock:.6g}
shold vctrl hold_level hold_gate 0 hold_switch
vhold_gate hold_gate 0 1
.model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e13
.ic v(vctrl)={vlock:.6g} v(xpll.vzero)={vlock:.6g} v(ph0)=0 v(ph5)={{vdd}}
{pump_nodes}
{characterise.filter_start(where, run_folder, "xpll.xbias")}"""
    else:
        reset = "{vdd}"
        connect = f"pwl(0 0 {CONNECT:.6g} 0 {CONNECT + 20e-12:.6g} {{vdd}})"
        start = "\n".join(state)
        # the state holds no device's internal nodes, so a run from it starts from an operating point with every saved
        # node held: from uic those nodes started at 0 V, vctrl rose 8 mV in the first 0.5 ns and the ring ran 1 %
        # slow in the first nanosecond (ss wire 1)
        initial = ""
    control = ["run"]
    for k, moment in enumerate(saves):
        control[-1:] = [f"stop when time gt {moment:.9g}", "run" if k == 0 else "resume", f"wrnodev {name}_state{k}.ic",
                        "delete all", "resume"]
    return f"""* whole transistor loop
.include {header}
.include {cells}
{kit}
{spice}

vsupply vdd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
vground vss 0 0

* reference through a source resistance and an inverter, from a source without breakpoints: a PWL source's corners
* among the co-simulation's pointer events collapsed the time step at ff
{common.BENCH_INVERTER}{common.smooth_clock("ref", "ref_source", crossing, REF_HZ)}
rref ref_source ref_gate 1k
xref_driver ref_gate ref vdd_bench vss bench_inverter

* sequencer stand-in: resets released once the ring runs
vreset reset_source 0 {reset}
rreset reset_source reset_gate 1k
xrst_driver reset_gate rst vdd_bench vss bench_inverter
xrst_n_driver rst rst_n vdd_bench vss bench_inverter

* the controller's outputs reach its buffers once connect rises
vconnect connect 0 {connect}

xpll ref fb rst_n rst vdd_bench vss vdd_bench vss vss vss {"vdd_bench" if spread else "vss"} connect vctrl {TAPS} clk_div vdd vdd_logic vss pll
+ n={RATIO} band={band} icp={icp} mcode={MCODE}

{start}
{common.OPTIONS}
.tran 1p {stop:.9g} 0 {MAX_STEP:g}{initial}

.control
{chr(10).join(control)}
wrdata {name}.txt {" ".join(w if w.startswith("i(") else f"v({w})" for w in WAVES)}
.endc
.end
"""


def simulate(where, run_folder, name, band, vlock, crossing, stop, icp, spread=False, state=None, saves=()):
    common.ngspice(deck(where, run_folder, name, band, vlock, crossing, stop, icp, spread, state, saves), run_folder,
                   name)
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


def choose_state(states, next_fb, lead=SAVE_LEAD, least=LEAST_LEAD, most=MOST_LEAD):
    """The saved state (moment, values) whose lead before next_fb is nearest lead, within least to most."""
    usable = [(moment, values) for moment, values in states if least <= next_fb - moment <= most]
    if not usable:
        raise measure.MeasureError(f"no saved state lies {least * 1e9:.2f} to {most * 1e9:.2f} ns before the fb edge "
                                   f"at {next_fb * 1e9:.3f} ns")
    return min(usable, key=lambda state: abs(next_fb - state[0] - lead))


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
    period = 1 / REF_HZ

    # the band from the ring alone, checked and stepped once by a probe of the whole loop at the middle tap
    try:
        band = characterise.predict_band(*characterise.band_ends(where, run_folder, taps[1]), target)
        for attempt in range(BAND_TRIES):
            speed, delay, last_fb = probe(where, run_folder, f"speed_b{band}", band, taps[1], PROBE_CODE)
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
    predicted = last_fb * speed / target + RATIO / target
    probe_speed, probe_steady = long_probe(where, run_folder, band, probe_vlock, predicted - delay, predicted)
    slope = secant_slope(taps[1], speed, probe_vlock, probe_speed, guess)
    vlock = probe_vlock + (target - probe_speed) / slope
    if not low < vlock < high:
        raise common.BenchError(f"band {band}: the lock voltage {vlock:.3f} V is outside the window")
    steady = probe_steady * probe_speed / target

    # the calibration's code on the line through the probes
    tuning = params.LineTuning(band, probe_vlock, probe_speed, slope)
    cal_gain = characterise.cal_gain()
    icp = calibrated_code(tuning, band, taps, cal_gain)

    # the lock run: vctrl held at vlock, a reference edge clearing the detector at the divider's first fb edges, and
    # the state saved around SAVE_LEAD before the end of the divider's first whole period
    saves = [steady - SAVE_LEAD + (k - SAVES // 2) * SAVE_STEP for k in range(SAVES)]
    time, waves, edges = simulate(where, run_folder, "lock", band, vlock, steady - delay, saves[-1] + 1e-12, icp,
                                  saves=saves)
    try:
        lock_speed = ring_frequency(edges["clk_div"], RELEASE + SETTLED, saves[-1])
        fb = edges["fb"][(edges["fb"] > RELEASE) & (edges["fb"] < saves[0])]
        if fb.size == 0:
            raise measure.MeasureError("no fb rise between release and the saved moments")
        early = float(fb[-1])
        states = [measure.saved_state((run_folder / f"lock_state{k}.ic").read_text(errors="replace"))
                  for k in range(SAVES)]
        moment, values = choose_state(states, early + RATIO / lock_speed)
    except (OSError, measure.MeasureError) as error:
        raise common.BenchError(f"lock run: {error}") from None
    if np.any(edges["fb"] > saves[0]):
        raise common.BenchError(f"lock run: an fb edge at {edges['fb'][-1] * 1e9:.3f} ns among the saved moments")
    if not np.any(np.abs(edges["ref"] - early) < CLEAR_TOLERANCE):
        raise common.BenchError(f"no reference edge within {CLEAR_TOLERANCE * 1e12:.0f} ps of the fb edge at "
                                f"{early * 1e9:.3f} ns: the detector would not start clear")
    prefix = {"time": time, "waves": waves, "edges": edges, "moment": moment}

    # two runs from the saved state with the controller brought up again in its test overrides, the reference
    # START_ERROR before and after the end of the whole period
    first = early + RATIO / lock_speed - moment
    stop = first + (CYCLES - 1) * period + RUN_MARGIN
    start = state_lines(values)
    runs = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        runs[name] = simulate(where, run_folder, name, band, vlock, first - delay - sign * START_ERROR, stop, icp,
                              spread=True, state=start)

    r1, c1, c2 = characterise.filter_values(run_folder / "cells.spice", where.params.get("rscale", 1.0),
                                            where.params.get("cscale", 1.0))
    figures = {}
    for name, (time, waves, edges) in runs.items():
        ref = edges["ref"][edges["ref"] > 0]
        fb = edges["fb"][edges["fb"] > 0]
        if ref.size < CYCLES or fb.size < CYCLES:
            raise common.BenchError(f"{name}: {ref.size} ref and {fb.size} fb edges in a run of {CYCLES} reference cycles")
        try:
            errors = start_errors(ref[:CYCLES], fb)
            # the divider period that holds the saved moment is counted across the two runs
            straddle = (measure.count(prefix["edges"]["clk_div"], early, moment)
                        + measure.count(edges["clk_div"], 0, fb[0]))
            counts = np.append(abs(straddle - RATIO), count_errors(fb[:CYCLES], edges["clk_div"], RATIO))
            reads = np.concatenate((fb[:1], fb[:CYCLES - 1] + POINTER_DELAY))
            jumps = jump_sizes(pointer_codes(time, [waves[bit] for bit in POINTER], reads, where.vdd))
        except measure.MeasureError as error:
            raise common.BenchError(f"{name}: {error}") from None

        # charge of the first correction on the filter's capacitors, less the leakage of an equal window before it
        charge = filter_charge(time, waves, c1, c2, ref[0] - PULSE_WINDOW[0], ref[0] + PULSE_WINDOW[1])
        width = sum(PULSE_WINDOW)
        charge -= filter_charge(time, waves, c1, c2, ref[0] - PULSE_WINDOW[0] - width, ref[0] - PULSE_WINDOW[0])
        figures[name] = {"errors": errors, "counts": counts, "jumps": jumps, "charge": charge, "fb": fb, "ref": ref,
                         "vctrl": float(np.interp(ref[0], time, waves["vctrl"])),
                         "power": measure.mean_power(time, -waves["i(vsupply)"], where.vdd, ref[CYCLES - 5],
                                                     ref[CYCLES - 1])}
    # the first correction's sign is that of the two runs' difference: both runs share what the pump's dummy leaves at
    # the first pulse after the lock run, about -3 fC at tt against the 0.4 fC of a 20 ps error (design notes)
    plus, minus = figures["plus"], figures["minus"]
    if not np.array_equal(plus["jumps"], minus["jumps"]):
        raise common.BenchError(f"the two runs made different jumps: {plus['jumps'].tolist()} and {minus['jumps'].tolist()}")
    if plus["fb"][0] != minus["fb"][0]:
        shift = (plus["fb"][0] - minus["fb"][0]) * 1e12
        if abs(shift) > 0.5:
            raise common.BenchError(f"the two runs' first fb edges differ by {shift:.2f} ps: they did not start alike")
    jumps = plus["jumps"]

    # the model's ring: the line with the probes' slope through the transistors' speed over the whole divider period
    # before the cycles, from the lock run's first whole period's end through the saved moment to the runs' first fb
    # edge, at the mean vctrl over it
    time, waves, _ = runs["plus"]
    before = prefix["time"] <= moment
    span_time = np.concatenate((prefix["time"][before], time[time > 0] + moment))
    span_vctrl = np.concatenate((prefix["waves"]["vctrl"][before], waves["vctrl"][time > 0]))
    fb_end = moment + float(plus["fb"][0])
    try:
        anchored = period_tuning(band, span_time, span_vctrl, early, fb_end, RATIO, slope)
    except (ValueError, measure.MeasureError) as error:
        raise common.BenchError(f"ring over the period before the cycles: {error}") from None
    anchor_speed = RATIO / (fb_end - early)

    # the model from each run's start with the same jumps; no level is forced in this run, so the forced settling
    # constant is never used, and R1 C1 stands in
    corner = params.Corner(where.vdd, anchored, pump["i_unit"], r1, c1, c2, reset, pump["mismatch"], *taps,
                           low, high, r1 * c1, cal_gain=cal_gain, f_ref=REF_HZ)
    try:
        model, drift = {}, {}
        for name, run_figures in figures.items():
            start_error, start_vctrl = run_figures["errors"][0], run_figures["vctrl"]
            model[name] = model_errors(corner, band, icp, start_vctrl, start_error, jumps, CYCLES)
            drift[name] = model_errors(corner, band, icp, start_vctrl, start_error, jumps, CYCLES, pump=False)
        transistor = half_difference(plus["errors"], minus["errors"])
        response = half_difference(model["plus"], model["minus"])
        open_loop = half_difference(drift["plus"], drift["minus"])
        response_pct, gain_pct = agreement(transistor, response, open_loop)
    except (ValueError, measure.MeasureError) as error:
        raise common.BenchError(f"model comparison: {error}") from None

    common.report("loop", {
        "count_err": int(max(np.max(plus["counts"]), np.max(minus["counts"]))),
        "sign_ok": int(corrects(transistor[0], (plus["charge"] - minus["charge"]) / 2)),
        "power_mw": plus["power"] * 1e3,
        "model_err_pct": response_pct,
        "model_gain_err_pct": gain_pct,
        "start_err_ps": plus["errors"][0] * 1e12,
        "start_err_minus_ps": minus["errors"][0] * 1e12,
        "lock_offset_ps": (plus["errors"][0] + minus["errors"][0]) / 2 * 1e12,
        "step_ps": transistor[0] * 1e12,
        "end_err_ps": transistor[-1] * 1e12,
        "model_end_err_ps": response[-1] * 1e12,
        "open_end_err_ps": open_loop[-1] * 1e12,
        "drift_end_ps": (plus["errors"][-1] + minus["errors"][-1]) / 2 * 1e12,
        "first_charge_fc": plus["charge"] * 1e15,
        "first_charge_minus_fc": minus["charge"] * 1e15,
        "first_charge_step_fc": (plus["charge"] - minus["charge"]) / 2 * 1e15,
        "jumps": int(np.count_nonzero(jumps)),
        "first_jump_cycle": int(np.flatnonzero(jumps)[0]) if np.any(jumps) else -1,
        "largest_jump": int(np.max(jumps)),
        "icp": icp,
        "band": band,
        "vlock_v": vlock,
        "speed_freq_err_ppm": (speed / target - 1) * 1e6,
        "probe_freq_err_ppm": (probe_speed / target - 1) * 1e6,
        "anchor_freq_err_ppm": (anchor_speed / target - 1) * 1e6,
        "save_lead_ps": float(plus["fb"][0]) * 1e12,
        "cycles": CYCLES,
        "ref_delay_ps": delay * 1e12,
    })

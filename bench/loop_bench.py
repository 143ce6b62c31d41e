import shutil

import numpy as np

import characterise
import common
import measure

common.sys.path.insert(0, str(common.ROOT))
from loopmodel import calibration, timedomain  # noqa: E402

REF_HZ = 250e6
RATIO = 20
# the modulator held at the peak of N = 20 (62/32) through the test overrides, so that the transistors make the 0 to
# +3 jumps it asks for
MCODE = 62
START_ERROR = 20e-12
# the decoupled ring stages settle for about a nanosecond after the start, so the probe reads their speed later
RELEASE = 1e-9
SETTLED = 2e-9
# after release the divider gives one fb edge as it enters state 1, about 0.65 ns later, and then its first whole
# period, which ends near 4.65 ns after release at 5.0 GHz (tt wire 2, 4 ns pieces of the loop deck by hand)
PROBE_STOP = 6.5e-9
# the lock run holds vctrl until this long after the reference edge that meets the end of the divider's first whole
# period, then runs free for FREE_PERIODS divider periods before its state is saved
HOLD_AFTER = 1e-9
FREE_PERIODS = 11
FREE_CYCLES = 10
# the static offset is the mean error over the last of the free cycles, once the placement error has decayed most
OFFSET_CYCLES = 5
# the runs from the saved state start this long before the end of a divider period, which leaves room for the
# leakage window before their first measured reference edge; the lock run saves its state at SAVES moments
# SAVE_STEP apart around that lead
SAVE_LEAD = 0.85e-9
SAVE_STEP = 0.1e-9
SAVES = 7
LEAST_LEAD = 0.75e-9
MOST_LEAD = SAVE_LEAD + (SAVES // 2 + 0.5) * SAVE_STEP
# a reference edge of the lock run meets the end of the divider's first whole period at least this close
CLEAR_TOLERANCE = 0.2e-9
# 4 ps collapsed the time step at ff wire 1 both from power-up and from the saved state (1.12 ns into a run)
MAX_STEP = 3e-12
RUN_MARGIN = 0.15e-9
PULSE_WINDOW = (50e-12, 400e-12)
CYCLES = 10
# the probe's first reference edge, which gives the reference driver's delay
DELAY_EDGE = 0.5e-9
SPICE = ["ring.sp", "phases.sp", "ctrl.sp", "mux.sp", "pll.sp"]
TAPS = " ".join(f"ph{i}" for i in range(10))
POINTER = [f"xpll.ptr{bit}" for bit in range(4, -1, -1)]
WAVES = ["ref", "fb", "clk_div", "vctrl", "xpll.vzero", "i(vsupply)"] + POINTER
# the pointer is read this long after each fb rise, once the logic and its buffers have moved it
POINTER_DELAY = 2e-9
# nodes that sources drive, which a saved state must not set
DRIVEN = {"vdd", "vdd_logic", "vdd_bench", "vss", "ref_source", "reset_source", "hold_level", "hold_gate", "connect"}
# a run from a saved state connects the controller's outputs once its presets are out
CONNECT = 0.2e-9
SWITCH_EDGE = 20e-12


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


def probe(where, run_folder, band, vlock, icp):
    """vctrl held at vlock and the reference's edges from RELEASE + DELAY_EDGE: the clk_div frequency once the ring
    has settled, the delay from the reference source's crossing to the ref rise at the detector, and the fb rise that
    ends the divider's first whole period."""
    crossing = RELEASE + DELAY_EDGE
    _, _, edges = simulate(where, run_folder, "probe", band, vlock, crossing, PROBE_STOP, icp)
    try:
        steady = steady_edge(edges["fb"], edges["clk_div"], RATIO, RELEASE)
        speed = ring_frequency(edges["clk_div"], RELEASE + SETTLED, steady)
    except measure.MeasureError as error:
        raise common.BenchError(f"probe: {error}") from None
    ref = edges["ref"][edges["ref"] > crossing]
    if ref.size == 0:
        raise common.BenchError("probe: no ref rise after the reference source's edge")
    return speed, float(ref[0] - crossing), steady


def lock_voltage(curve, target, low, high):
    """Control voltage in [low, high] where a band's tuning curve reaches target, by bisection."""
    if not (np.isfinite(curve.value(low)) and np.isfinite(curve.value(high))):
        raise measure.MeasureError("the tuning curve is not finite at the window's ends")
    if not curve.value(low) <= target <= curve.value(high):
        raise measure.MeasureError(f"{target / 1e9:.4g} GHz lies outside {curve.value(low) / 1e9:.4g} to "
                                   f"{curve.value(high) / 1e9:.4g} GHz across the window")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if curve.value(middle) < target else (low, middle)
    return 0.5 * (low + high)


def loop_gain(errors):
    """Per-cycle loop gain fitted to an error sequence: minus the least-squares slope of ln(e_k / e_0) against k,
    which for a loop that removes a share g of its error a cycle is -ln(1 - g)."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the loop gain needs a finite error sequence of three cycles or more")
    ratios = errors / errors[0] if errors[0] != 0 else np.zeros_like(errors)
    if np.any(ratios <= 0):
        raise measure.MeasureError("the error changes sign or starts at zero, so no decay can be fitted")
    slope = np.polyfit(np.arange(errors.size), np.log(ratios), 1)[0]
    return float(-slope)


def free_cycles(ref, fb, release, save):
    """fb less ref at each reference edge between release and save, and the static offset: the mean of the last
    OFFSET_CYCLES of them."""
    ref = np.asarray(ref, float)
    ref = ref[(ref > release) & (ref < save)]
    if ref.size < FREE_CYCLES:
        raise measure.MeasureError(f"{ref.size} reference cycles between release and the saved state, fewer than "
                                   f"{FREE_CYCLES}")
    errors = start_errors(ref, fb)
    if errors.size != ref.size:
        raise measure.MeasureError("a free reference edge has no fb edge after it")
    return errors, float(np.mean(errors[-OFFSET_CYCLES:]))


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


def signs_ok(plus_error, plus_charge, minus_error, minus_charge):
    """Each run alone: the run started late (fb lagging) corrects upward, the run started early corrects downward."""
    return plus_error > 0 > minus_error and corrects(plus_error, plus_charge) and corrects(minus_error, minus_charge)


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
    """The model against the transistors on one step response: the largest error over the cycles as a share of the
    step, the per-cycle loop gain's error as a share of the transistors' gain, and the error in the loop's own
    correction by the last cycle (from the response without the pump, open_loop) as a share of the transistors'
    correction (all in %)."""
    transistor, model, open_loop = (np.asarray(x, float) for x in (transistor, model, open_loop))
    if transistor.ndim != 1 or transistor.size < 3 or model.shape != transistor.shape or open_loop.shape != transistor.shape:
        raise measure.MeasureError("agreement needs equal error sequences of three cycles or more")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model)) and np.all(np.isfinite(open_loop))):
        raise measure.MeasureError("agreement needs finite errors")
    if transistor[0] == 0:
        raise measure.MeasureError("the transistor run starts with no phase error")
    correction = transistor[-1] - open_loop[-1]
    gain = loop_gain(transistor)
    if correction == 0 or gain <= 0:
        raise measure.MeasureError("the transistor loop made no correction")
    response = 100 * np.max(np.abs(model - transistor)) / abs(transistor[0])
    gain_error = 100 * abs(loop_gain(model) - gain) / gain
    correction_error = 100 * abs((model[-1] - open_loop[-1]) - correction) / abs(correction)
    return float(response), float(gain_error), float(correction_error)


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


def deck(where, run_folder, name, band, vlock, crossing, stop, icp, spread=False, state=None, saves=(), free=None):
    """The whole loop with a reference whose source crosses mid-rail at crossing and every reference period after.
    From power-up, vctrl is held at vlock until free (throughout when free is None); from a saved state (its .ic
    lines), vctrl is free and the resets are released from the start. Each moment in saves writes the state there."""
    header = common.header(where, run_folder)
    cells = common.netlist(run_folder, common.leaf_cells())
    kit = common.kit_cells(["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"], run_folder, cells)
    spice = "\n".join(f".include {common.ROOT / 'spice' / name}" for name in SPICE)
    if state is None:
        pump_nodes = "\n".join(characterise.pump_start(where, run_folder, vlock, icp, "xpll.xcp"))
        reset = f"pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 20e-12:.6g} {{vdd}})"
        connect = "{vdd}"
        initial = " uic"
        gate = "1" if free is None else f"pwl(0 1 {free:.9g} 1 {free + SWITCH_EDGE:.9g} 0)"
        # the pump starts at its operating point: from 0 V the dummy buffer took over 6 ns to slew the dummy up, and the
        # first switching shared its charge with vctrl
        start = f"""vhold hold_level 0 {vlock:.6g}
shold vctrl hold_level hold_gate 0 hold_switch
vhold_gate hold_gate 0 {gate}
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


def simulate(where, run_folder, name, band, vlock, crossing, stop, icp, spread=False, state=None, saves=(), free=None):
    common.ngspice(deck(where, run_folder, name, band, vlock, crossing, stop, icp, spread, state, saves, free),
                   run_folder, name)
    time, waves = measure.read_wrdata(run_folder / f"{name}.txt", WAVES)
    half = where.vdd / 2
    edges = {name: measure.crossings(time, waves[name], half) for name in ("ref", "fb", "clk_div")}
    return time, waves, edges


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

    # the model's corner from the block benches, as the model bench fits it for the bandwidth and peaking rows
    corner, pump, _ = characterise.block_fits(where, run_folder)
    low, high = characterise.window(where.vdd)
    target = RATIO * REF_HZ
    period = 1 / REF_HZ

    # band and pump code from the controller's search and calibration on that model, and the model's own lock voltage
    try:
        calibrated = calibration.calibrate(corner, RATIO, calibration.band_search(corner, RATIO))
        if calibrated.fail:
            raise measure.MeasureError(f"calibration fails at N = {RATIO}: {calibrated}")
        band, icp = calibrated.band, calibrated.icp
        curve = corner.tuning.curve(band)
        model_vlock = lock_voltage(curve, target, low, high)
    except (ValueError, measure.MeasureError) as error:
        raise common.BenchError(f"model lock point: {error}") from None

    # one probe of the whole loop at the model's lock voltage, and the last step along the fitted slope; the ring runs
    # from time zero, so its edges move in proportion to its period
    speed, delay, probe_steady = probe(where, run_folder, band, model_vlock, icp)
    vlock = model_vlock + (target - speed) / curve.slope(model_vlock)
    if not low < vlock < high:
        raise common.BenchError(f"band {band}: the lock voltage {vlock:.3f} V is outside the window")
    steady = probe_steady * speed / target

    # the lock run: vctrl held at vlock until after a reference edge meets the end of the divider's first whole
    # period, then the loop on its own for FREE_PERIODS divider periods, and the state saved around SAVE_LEAD before
    # the end of the last
    free = steady + HOLD_AFTER
    saves = [steady + FREE_PERIODS * RATIO / target - SAVE_LEAD + (k - SAVES // 2) * SAVE_STEP for k in range(SAVES)]
    time, waves, edges = simulate(where, run_folder, "lock", band, vlock, steady - delay, saves[-1] + 1e-12, icp,
                                  saves=saves, free=free)
    try:
        first_whole = edges["fb"][np.argmin(np.abs(edges["fb"] - steady))]
        if not np.any(np.abs(edges["ref"] - first_whole) < CLEAR_TOLERANCE):
            raise measure.MeasureError(f"no reference edge within {CLEAR_TOLERANCE * 1e12:.0f} ps of the fb edge at "
                                       f"{first_whole * 1e9:.3f} ns: the detector would not start clear")
        held_speed = ring_frequency(edges["clk_div"], RELEASE + SETTLED, free)
        lock_speed = ring_frequency(edges["clk_div"], free, saves[-1])
        fb = edges["fb"][(edges["fb"] > RELEASE) & (edges["fb"] < saves[0])]
        early = float(fb[-1])
        free_errors, static_offset = free_cycles(edges["ref"], edges["fb"], free, saves[0])
        free_counts = count_errors(fb[fb > free], edges["clk_div"], RATIO)
        states = [measure.saved_state((run_folder / f"lock_state{k}.ic").read_text(errors="replace"))
                  for k in range(SAVES)]
        moment, values = choose_state(states, early + RATIO / lock_speed)
    except (OSError, IndexError, measure.MeasureError) as error:
        raise common.BenchError(f"lock run: {error}") from None
    if np.any(edges["fb"] > saves[0]):
        raise common.BenchError(f"lock run: an fb edge at {edges['fb'][-1] * 1e9:.3f} ns among the saved moments")
    prefix = {"time": time, "waves": waves, "edges": edges, "moment": moment}

    # two runs from the saved state with the controller brought up again in its test overrides, the reference
    # START_ERROR before and after the end of the divider period
    first = early + RATIO / lock_speed - moment
    stop = first + (CYCLES - 1) * period + RUN_MARGIN
    start = state_lines(values)
    runs = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        runs[name] = simulate(where, run_folder, name, band, vlock, first - delay - sign * START_ERROR, stop, icp,
                              spread=True, state=start)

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
        charge = filter_charge(time, waves, corner.c1, corner.c2, ref[0] - PULSE_WINDOW[0], ref[0] + PULSE_WINDOW[1])
        width = sum(PULSE_WINDOW)
        charge -= filter_charge(time, waves, corner.c1, corner.c2, ref[0] - PULSE_WINDOW[0] - width,
                                ref[0] - PULSE_WINDOW[0])
        figures[name] = {"errors": errors, "counts": counts, "jumps": jumps, "charge": charge, "fb": fb, "ref": ref,
                         "power": measure.mean_power(time, -waves["i(vsupply)"], where.vdd, ref[CYCLES - 5],
                                                     ref[CYCLES - 1])}
    plus, minus = figures["plus"], figures["minus"]
    if not np.array_equal(plus["jumps"], minus["jumps"]):
        raise common.BenchError(f"the two runs made different jumps: {plus['jumps'].tolist()} and {minus['jumps'].tolist()}")
    if plus["fb"][0] != minus["fb"][0]:
        shift = (plus["fb"][0] - minus["fb"][0]) * 1e12
        if abs(shift) > 0.5:
            raise common.BenchError(f"the two runs' first fb edges differ by {shift:.2f} ps: they did not start alike")
    jumps = plus["jumps"]
    fb_end = moment + float(plus["fb"][0])
    anchor_speed = RATIO / (fb_end - early)

    # the model from its own lock voltage with each run's start error and the same jumps, and without its pump for
    # the open-loop drift; no level is forced in these runs
    try:
        model, drift = {}, {}
        for name, run_figures in figures.items():
            start_error = run_figures["errors"][0]
            model[name] = model_errors(corner, band, icp, model_vlock, start_error, jumps, CYCLES)
            drift[name] = model_errors(corner, band, icp, model_vlock, start_error, jumps, CYCLES, pump=False)
        transistor = half_difference(plus["errors"], minus["errors"])
        response = half_difference(model["plus"], model["minus"])
        open_loop = half_difference(drift["plus"], drift["minus"])
        response_pct, gain_pct, correction_pct = agreement(transistor, response, open_loop)
        gains = loop_gain(transistor), loop_gain(response)
    except (ValueError, measure.MeasureError) as error:
        raise common.BenchError(f"model comparison: {error}") from None

    common.report("loop", {
        "count_err": int(max(np.max(plus["counts"]), np.max(minus["counts"]))),
        "sign_ok": int(signs_ok(plus["errors"][0], plus["charge"], minus["errors"][0], minus["charge"])),
        "power_mw": plus["power"] * 1e3,
        "model_err_pct": response_pct,
        "model_gain_err_pct": gain_pct,
        "model_correction_err_pct": correction_pct,
        "loop_gain": gains[0],
        "model_loop_gain": gains[1],
        "static_offset_ps": static_offset * 1e12,
        "free_cycles": int(free_errors.size),
        "free_err_first_ps": free_errors[0] * 1e12,
        "free_err_last_ps": free_errors[-1] * 1e12,
        "free_count_err": int(np.max(free_counts)),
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
        "model_vlock_v": model_vlock,
        "speed_freq_err_ppm": (speed / target - 1) * 1e6,
        "probe_freq_err_ppm": (held_speed / target - 1) * 1e6,
        "anchor_freq_err_ppm": (anchor_speed / target - 1) * 1e6,
        "save_lead_ps": float(plus["fb"][0]) * 1e12,
        "cycles": CYCLES,
        "ref_delay_ps": delay * 1e12,
    })

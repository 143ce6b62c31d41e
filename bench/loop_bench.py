import re
import shutil
from pathlib import Path

import numpy as np

import characterise
import common
import measure
import settle_bench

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
# the decoupled ring stages settle for a few ns after the start (the ring bench warms up for 3.5 ns). Released at
# 1 ns, the probes' prediction of the divider's first whole period missed by 137 ps at ss.
RELEASE = 3e-9
PROBE_WINDOW = 1.5e-9
STEADY_TOLERANCE = 100e-12
FAR = 1.0
PUMP_DELAY = 0.3e-9
MAX_STEP = 3e-12
PULSE_WINDOW = (50e-12, 400e-12)
CYCLES = 10
DRIVER_DELAY = 4e-12
SPICE = ["ring.sp", "phases.sp", "ctrl.sp", "pll.sp"]
TAPS = " ".join(f"ph{i}" for i in range(10))
POINTER = [f"xpll.ptr{bit}" for bit in range(4, -1, -1)]
WAVES = ["ref", "fb", "clk_div", "vctrl", "xpll.vzero", "i(vsupply)"] + POINTER
# the pointer is read this long after each fb rise, once the logic and its buffers have moved it
POINTER_DELAY = 2e-9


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
    """Pump off and no reference for PROBE_WINDOW after release: the clk_div frequency there, the last fb rise
    (the divider's short periods after reset end with it) and the first clk_div rise after release."""
    stop = RELEASE + PROBE_WINDOW
    _, _, edges = simulate(where, run_folder, name, band, vlock, FAR, FAR, stop, icp)
    try:
        speed = ring_frequency(edges["clk_div"], RELEASE, stop)
    except measure.MeasureError as error:
        raise common.BenchError(f"{name}: {error}") from None
    fb = edges["fb"][edges["fb"] > RELEASE]
    if fb.size == 0:
        raise common.BenchError(f"{name}: no fb edge after release")
    first_clock = edges["clk_div"][edges["clk_div"] > RELEASE][0]
    return speed, float(fb[-1]), float(first_clock)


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


def filter_capacitors(netlist_path, cscale):
    """C1 (series with R1) and C2 (shunt on vctrl) of the lf subcircuit, in farads at this corner."""
    text = Path(netlist_path).read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt\s+lf\s+vctrl\s+vzero\s+vss\s*$(.*?)^\.ends", text)
    if not body:
        raise common.BenchError(f"no .subckt lf vctrl vzero vss in {netlist_path}")
    values = {}
    for name, plus, minus, value in re.findall(r"(?im)^(C\w+)\s+(\S+)\s+(\S+)\s+\{([0-9.]+[pf])\*cscale\}", body.group(1)):
        nodes = {plus.lower(), minus.lower()}
        if nodes == {"vctrl", "vss"}:
            values["c2"] = value
        elif nodes == {"vzero", "vss"}:
            values.setdefault("c1", value)
    if set(values) != {"c1", "c2"}:
        raise common.BenchError(f"lf in {netlist_path} has no recognisable C1 and C2")
    scale = {"p": 1e-12, "f": 1e-15}
    return tuple(float(values[key][:-1]) * scale[values[key][-1]] * cscale for key in ("c1", "c2"))


def filter_charge(time, waves, c1, c2, start, stop):
    """Charge that entered the filter between start and stop, from its two capacitor voltages."""
    zero = np.interp([start, stop], time, waves["xpll.vzero"])
    vctrl = np.interp([start, stop], time, waves["vctrl"])
    return c1 * (zero[1] - zero[0]) + c2 * (vctrl[1] - vctrl[0])


def deck(where, run_folder, band, vlock, ref_start, pump_on, stop, icp, spread):
    header = common.header(where, run_folder)
    cells = common.netlist(run_folder, common.leaf_cells())
    kit = common.extra_kit_cells(cells, run_folder, ["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"])
    spice = "\n".join(f".include {common.ROOT / 'spice' / name}" for name in SPICE)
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
{common.BENCH_INVERTER}vref ref_source 0 pulse({{vdd}} 0 {ref_start:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})
rref ref_source ref_gate 1k
xref_driver ref_gate ref vdd_bench vss bench_inverter

* sequencer stand-in: resets released once the ring runs
vreset reset_source 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 20e-12:.6g} {{vdd}})
rreset reset_source reset_gate 1k
xrst_driver reset_gate rst vdd_bench vss bench_inverter
xrst_n_driver rst rst_n vdd_bench vss bench_inverter

* pump held off until the first reference edge has cleared what the divider's first edges left in the detector
vpump pump_source 0 pwl(0 {{vdd}} {pump_on:.6g} {{vdd}} {pump_on + 20e-12:.6g} 0)
rpump pump_source pump_gate 1k
xpump_driver pump_gate pump_en vdd_bench vss bench_inverter

xpll ref fb rst_n rst vdd_bench pump_en vss vss vss {"vdd_bench" if spread else "vss"} vctrl {TAPS} clk_div vdd vdd_logic vss pll
+ n={RATIO} band={band} icp={icp} mcode={MCODE}

.ic v(vctrl)={vlock:.6g} v(xpll.vzero)={vlock:.6g} v(ph0)=0 v(ph5)={{vdd}}
{common.OPTIONS}
.tran 1p {stop:.6g} 0 {MAX_STEP:g} uic

.control
run
wrdata waves.txt {" ".join(w if w.startswith("i(") else f"v({w})" for w in WAVES)}
.endc
.end
"""


def simulate(where, run_folder, name, band, vlock, ref_start, pump_on, stop, icp, spread=False):
    common.ngspice(deck(where, run_folder, band, vlock, ref_start, pump_on, stop, icp, spread), run_folder, name)
    time, waves = measure.read_wrdata(run_folder / "waves.txt", WAVES)
    half = where.vdd / 2
    edges = {name: measure.crossings(time, waves[name], half) for name in ("ref", "fb", "clk_div")}
    return time, waves, edges


def calibrated_code(fit, taps, gain):
    """The pump code that the controller's calibration gives on the fitted band: 512-cycle counts at vref_lo and
    vref_hi and icp = cal_gain / (C_hi - C_lo), rounded half up."""
    low, high = (np.polynomial.polynomial.polyval(v - fit["center"], fit["coefficients"]) for v in (taps[0], taps[2]))
    diff = (calibration.count(high, RATIO, calibration.CAL_CYCLES, REF_HZ)
            - calibration.count(low, RATIO, calibration.CAL_CYCLES, REF_HZ))
    if diff <= 0:
        raise common.BenchError(f"band {fit['band']}: count difference {diff} between the calibration taps")
    return calibration.icp_code(gain, diff)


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
    fit = settle_bench.fit_oscillator(where, run_folder)

    # block figures for the model: pump current and mismatch, taps, detector reset pulse, filter
    pump = characterise.pump(where, run_folder)
    taps = (pump["vref_lo"], pump["vref_mid"], pump["vref_hi"])
    reset = characterise.reset_pulse(where, run_folder)
    icp = calibrated_code(fit, taps, characterise.cal_gain())

    # two short open-loop probes: the first reads the ring at the fit's lock voltage, the second at the corrected
    # voltage, and also gives the fb edge that starts the divider's first whole period
    target = RATIO * REF_HZ
    fit_slope = np.polynomial.polynomial.polyval(fit["vlock"] - fit["center"], np.polynomial.polynomial.polyder(fit["coefficients"]))
    if not fit_slope > 0:
        raise common.BenchError("fitted tuning curve does not rise at the lock voltage")
    speed, _, _ = probe(where, run_folder, "speed", fit["band"], fit["vlock"], icp)
    probe_vlock = fit["vlock"] + (target - speed) / fit_slope
    probe_speed, start, first_clock = probe(where, run_folder, "probe", fit["band"], probe_vlock, icp)

    # the last step along the slope between the two probes; the whole period's start moves with the period
    # counted since the divider's first clock, and the period is RATIO clocks
    slope = secant_slope(fit["vlock"], speed, probe_vlock, probe_speed, fit_slope)
    vlock = probe_vlock + (target - probe_speed) / slope
    steady = first_clock + (start - first_clock) * probe_speed / target + RATIO / target

    # the same start with ref leading that edge by the starting error; the measured cycles follow it
    ref_start = steady - START_ERROR - DRIVER_DELAY
    stop = ref_start + (CYCLES + 1.08) / REF_HZ
    time, waves, edges = simulate(where, run_folder, "loop", fit["band"], vlock, ref_start, steady + PUMP_DELAY, stop,
                                  icp, spread=SPREAD)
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

    try:
        errors = start_errors(ref[:CYCLES], fb)
        counts = count_errors(fb[:CYCLES + 1], edges["clk_div"], RATIO)
        reads = np.concatenate(([before[-1]], fb[:CYCLES - 1])) + POINTER_DELAY
        pointers = pointer_codes(time, [waves[bit] for bit in POINTER], reads, where.vdd)
        jumps = jump_sizes(pointers)
    except measure.MeasureError as error:
        raise common.BenchError(f"loop: {error}") from None

    # charge of the first correction on the filter's capacitors, less the leakage of an equal window before it
    c1, c2 = filter_capacitors(run_folder / "cells.spice", where.params.get("cscale", 1.0))
    charge = filter_charge(time, waves, c1, c2, ref[0] - PULSE_WINDOW[0], ref[0] + PULSE_WINDOW[1])
    width = sum(PULSE_WINDOW)
    charge -= filter_charge(time, waves, c1, c2, ref[0] - PULSE_WINDOW[0] - width, ref[0] - PULSE_WINDOW[0])
    window = (ref[CYCLES - 5], ref[CYCLES - 1])
    current = -waves["i(vsupply)"]
    power = measure.mean_power(time, current, where.vdd, *window)

    # the model from the transistors' start with their jumps, its ring the line through the two probes
    r1, c1_model, c2_model = characterise.filter_values(run_folder / "cells.spice", where.params.get("rscale", 1.0),
                                                        where.params.get("cscale", 1.0))
    tuning = params.LineTuning(fit["band"], probe_vlock, probe_speed, slope)
    low, high = characterise.window(where.vdd)
    # no level is forced in this run, so the forced settling constant is never used; R1 C1 stands in
    corner = params.Corner(where.vdd, tuning, pump["i_unit"], r1, c1_model, c2_model, reset, pump["mismatch"], *taps,
                           low, high, r1 * c1_model, cal_gain=characterise.cal_gain(), f_ref=REF_HZ)
    start_vctrl = float(np.interp(ref[0], time, waves["vctrl"]))
    try:
        model = model_errors(corner, fit["band"], icp, start_vctrl, errors[0], jumps, CYCLES)
        drift = model_errors(corner, fit["band"], icp, start_vctrl, errors[0], jumps, CYCLES, pump=False)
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
        "band": fit["band"],
        "vlock_v": vlock,
        "speed_freq_err_ppm": (speed / target - 1) * 1e6,
        "probe_freq_err_ppm": (probe_speed / target - 1) * 1e6,
        "cycles": int(min(CYCLES, fb.size - 1)),
    })

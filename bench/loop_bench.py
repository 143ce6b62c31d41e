import re
import shutil
from pathlib import Path

import numpy as np

import common
import measure
import settle_bench

REF_HZ = 250e6
RATIO = 20
# gain calibration is not built yet. With the ring gain measured at tt (about 13 GHz/V) code 32 gave a
# per-cycle loop gain near 2, and code 2 left a static phase offset of 14 ps at wire = 2 from the pump's
# mismatch at two units; code 4 puts the crossover near 8 MHz
ICP_CODE = 4
START_ERROR = 20e-12
RELEASE = 1e-9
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
WAVES = ["ref", "fb", "clk_div", "vctrl", "xpll.xlf.zero", "i(vsupply)"]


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


def probe(where, run_folder, name, band, vlock):
    """Pump off and no reference for PROBE_WINDOW after release: the clk_div frequency there, the last fb rise
    (the divider's short periods after reset end with it) and the first clk_div rise after release."""
    stop = RELEASE + PROBE_WINDOW
    _, _, edges = simulate(where, run_folder, name, band, vlock, FAR, FAR, stop)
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
    body = re.search(r"(?ims)^\.subckt\s+lf\s+vctrl\s+vss\s*$(.*?)^\.ends", text)
    if not body:
        raise common.BenchError(f"no .subckt lf vctrl vss in {netlist_path}")
    values = {}
    for name, plus, minus, value in re.findall(r"(?im)^(C\w+)\s+(\S+)\s+(\S+)\s+\{([0-9.]+[pf])\*cscale\}", body.group(1)):
        nodes = {plus.lower(), minus.lower()}
        if nodes == {"vctrl", "vss"}:
            values["c2"] = value
        elif "vss" in nodes and "vctrl" not in nodes:
            values.setdefault("c1", value)
    if set(values) != {"c1", "c2"}:
        raise common.BenchError(f"lf in {netlist_path} has no recognisable C1 and C2")
    scale = {"p": 1e-12, "f": 1e-15}
    return tuple(float(values[key][:-1]) * scale[values[key][-1]] * cscale for key in ("c1", "c2"))


def filter_charge(time, waves, c1, c2, start, stop):
    """Charge that entered the filter between start and stop, from its two capacitor voltages."""
    zero = np.interp([start, stop], time, waves["xpll.xlf.zero"])
    vctrl = np.interp([start, stop], time, waves["vctrl"])
    return c1 * (zero[1] - zero[0]) + c2 * (vctrl[1] - vctrl[0])


def deck(where, run_folder, band, vlock, ref_start, pump_on, stop):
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

xpll ref fb rst_n rst vdd_bench pump_en vss vss vss vss vctrl {TAPS} clk_div vdd vdd_logic vss pll
+ n={RATIO} band={band} icp={ICP_CODE} mcode=0

.ic v(vctrl)={vlock:.6g} v(xpll.xlf.zero)={vlock:.6g} v(ph0)=0 v(ph5)={{vdd}}
{common.OPTIONS}
.tran 1p {stop:.6g} 0 {MAX_STEP:g} uic

.control
run
wrdata waves.txt {" ".join(w if w.startswith("i(") else f"v({w})" for w in WAVES)}
.endc
.end
"""


def simulate(where, run_folder, name, band, vlock, ref_start, pump_on, stop):
    common.ngspice(deck(where, run_folder, band, vlock, ref_start, pump_on, stop), run_folder, name)
    time, waves = measure.read_wrdata(run_folder / "waves.txt", WAVES)
    half = where.vdd / 2
    edges = {name: measure.crossings(time, waves[name], half) for name in ("ref", "fb", "clk_div")}
    return time, waves, edges


def run():
    where = common.point()
    run_folder = common.folder("loop", where)
    shutil.copy(common.ROOT / "build" / "rtl" / "ctrl_cosim.vvp", run_folder / "ctrl_cosim.vvp")
    fit = settle_bench.fit_oscillator(where, run_folder)

    # two short open-loop probes: the first reads the ring at the fit's lock voltage, the second at the corrected
    # voltage, and also gives the fb edge that starts the divider's first whole period
    target = RATIO * REF_HZ
    fit_slope = np.polynomial.polynomial.polyval(fit["vlock"] - fit["center"], np.polynomial.polynomial.polyder(fit["coefficients"]))
    if not fit_slope > 0:
        raise common.BenchError("fitted tuning curve does not rise at the lock voltage")
    speed, _, _ = probe(where, run_folder, "speed", fit["band"], fit["vlock"])
    probe_vlock = fit["vlock"] + (target - speed) / fit_slope
    probe_speed, start, first_clock = probe(where, run_folder, "probe", fit["band"], probe_vlock)

    # the last step along the slope between the two probes; the whole period's start moves with the period
    # counted since the divider's first clock, and the period is RATIO clocks
    slope = secant_slope(fit["vlock"], speed, probe_vlock, probe_speed, fit_slope)
    vlock = probe_vlock + (target - probe_speed) / slope
    steady = first_clock + (start - first_clock) * probe_speed / target + RATIO / target

    # the same start with ref leading that edge by the starting error; the measured cycles follow it
    ref_start = steady - START_ERROR - DRIVER_DELAY
    stop = ref_start + (CYCLES + 1.08) / REF_HZ
    time, waves, edges = simulate(where, run_folder, "loop", fit["band"], vlock, ref_start, steady + PUMP_DELAY, stop)
    try:
        seen = steady_edge(edges["fb"], edges["clk_div"], RATIO, RELEASE)
    except measure.MeasureError as error:
        raise common.BenchError(f"loop: {error}") from None
    if abs(seen - steady) > STEADY_TOLERANCE:
        raise common.BenchError(f"the divider's first whole period ended {(seen - steady) * 1e12:.0f} ps from the probes' "
                                f"prediction: the probes took the wrong fb edge")
    steady = seen
    ref = edges["ref"][edges["ref"] >= ref_start + 0.5 / REF_HZ]
    fb = edges["fb"][edges["fb"] >= steady + 0.5 / REF_HZ]
    if ref.size < CYCLES or fb.size < CYCLES + 1:
        raise common.BenchError(f"{ref.size} ref and {fb.size} fb edges in a run of {CYCLES} reference cycles")

    errors = start_errors(ref[:CYCLES], fb)
    counts = count_errors(fb[:CYCLES + 1], edges["clk_div"], RATIO)
    # charge of the first correction on the filter's capacitors, less the leakage of an equal window before it
    c1, c2 = filter_capacitors(run_folder / "cells.spice", where.params.get("cscale", 1.0))
    charge = filter_charge(time, waves, c1, c2, ref[0] - PULSE_WINDOW[0], ref[0] + PULSE_WINDOW[1])
    width = sum(PULSE_WINDOW)
    charge -= filter_charge(time, waves, c1, c2, ref[0] - PULSE_WINDOW[0] - width, ref[0] - PULSE_WINDOW[0])
    window = (ref[CYCLES - 5], ref[CYCLES - 1])
    current = -waves["i(vsupply)"]
    power = measure.mean_power(time, current, where.vdd, *window)

    common.report("loop", {
        "count_err": int(np.max(counts)),
        "sign_ok": int(corrects(errors[0], charge)),
        "power_mw": power * 1e3,
        "start_err_ps": errors[0] * 1e12,
        "end_err_ps": errors[-1] * 1e12,
        "first_charge_fc": charge * 1e15,
        "band": fit["band"],
        "vlock_v": vlock,
        "speed_freq_err_ppm": (speed / target - 1) * 1e6,
        "probe_freq_err_ppm": (probe_speed / target - 1) * 1e6,
        "cycles": int(min(CYCLES, fb.size - 1)),
    })

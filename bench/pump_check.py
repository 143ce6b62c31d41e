#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import measure  # noqa: E402

REF_PERIOD = 4e-9
EDGE = 20e-12
ICP_CODES = (14, 32, 56)
UNIT_CODE = 32
SWEEP_CODE = 32
ALIGNED_CODE = 56
IDLE_CODE = 14
WINDOW_LOW = 0.18
WINDOW_HEADROOM = 0.19
WINDOW_POINTS = 5
HOLD_TIME = 6e-9
IDLE_HOLD_TIME = 20e-9
SETTLE_TIME = 20e-9
ALIGNED_CYCLES = 2
ALIGNED_POINTS = 3
SWEEP_STEP = 5e-12
SWEEP_LIMIT = 20e-12
SIGN_ERROR = 100e-12
SIGN_CYCLES = 4
FORCE_DELAY = 2e-9
FORCE_RUN = 200e-9
FORCE_TOLERANCE = 2e-3
FORCE_LIMIT = 100e-9
TAPS = ("lo", "mid", "hi")
DRIVER = "INVx2_ASAP7_75t_L"
PACE_STEP = 2e-12
PACE_BEFORE = 20e-12
PACE_AFTER = 300e-12

MISMATCH_LIMIT_PCT = 3.0
DUMMY_LIMIT = 10e-3
RESET_MIN = 60e-12
RESET_MAX = 100e-12
SKEW_LIMIT = 2e-12


class CheckError(measure.MeasureError):
    pass


def window(vdd, points=WINDOW_POINTS):
    return np.linspace(WINDOW_LOW, vdd - WINDOW_HEADROOM, points)


def step_currents(time, current, starts, hold):
    """Mean current over the second half of each held step."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise CheckError("time and current must be equal arrays of two or more samples")
    if not np.all(np.isfinite(current)):
        raise CheckError("current holds a value that is not finite")
    means = []
    for start in starts:
        low, high = start + hold / 2, start + hold
        if low < time[0] or high > time[-1]:
            raise CheckError(f"step {low:g} to {high:g} s lies outside the run")
        inside = (time >= low) & (time <= high)
        grid = np.concatenate(([low], time[inside], [high]))
        means.append(np.trapezoid(np.interp(grid, time, current), grid) / (high - low))
    return np.array(means)


def mismatch_pct(up, down):
    """Worst |Iup - Idn| over their mean, in percent, over points where both currents flow."""
    up, down = np.abs(np.asarray(up, float)), np.abs(np.asarray(down, float))
    if up.shape != down.shape or up.size == 0:
        raise CheckError("mismatch needs one up and one down current at each point")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))) or np.any(up <= 0) or np.any(down <= 0):
        raise CheckError("mismatch got a current that is missing, zero or not finite")
    return float(np.max(200 * np.abs(up - down) / (up + down)))


def unit_current(up, down, code):
    """Pump unit from the mean of the up and down currents at the window's middle level."""
    up, down = np.abs(np.asarray(up, float)), np.abs(np.asarray(down, float))
    if up.shape != down.shape or up.size % 2 == 0:
        raise CheckError("unit current needs an odd number of levels, one up and one down current at each")
    if code <= 0:
        raise CheckError(f"unit current needs a code above 0, not {code}")
    middle = up.size // 2
    total = (up[middle] + down[middle]) / 2
    if not np.isfinite(total) or total <= 0:
        raise CheckError("unit current got a current that is missing, zero or not finite")
    return float(total / code)


def far_end(tap, vdd):
    """The end of the control window farther from a tap."""
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    if not low <= tap <= high:
        raise CheckError(f"tap {tap:.4f} V lies outside the window {low:.3f} to {high:.3f} V")
    return low if tap - low >= high - tap else high


def settle_time(time, waves, target, tolerance, start):
    """Time from start until every wave stays within tolerance of target to the end of the run; None if it never does."""
    time = np.asarray(time, float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise CheckError("settling needs a rising time axis of two samples or more")
    if not time[0] <= start < time[-1]:
        raise CheckError(f"settling starts at {start:g} s, outside the run")
    outside = np.zeros(time.size, bool)
    for wave in waves:
        wave = np.asarray(wave, float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise CheckError("settling needs finite waves as long as the time axis")
        outside |= np.abs(wave - target) > tolerance
    outside &= time >= start
    if outside[-1]:
        return None
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1] - start)


def switch_on_time(time, current, edge, target, fraction=0.1, span=2e-9):
    """Time from a switch edge until the current stays within fraction of its held value, over span after the edge."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape:
        raise CheckError("switch turn-on needs equal time and current arrays")
    if not np.isfinite(target) or target == 0:
        raise CheckError("switch turn-on needs a held current that is finite and not zero")
    if edge + span > time[-1]:
        raise CheckError(f"switch turn-on span {edge:g} to {edge + span:g} s runs past the end of the run")
    inside = time <= edge + span
    settled = settle_time(time[inside], [current[inside]], target, abs(target) * fraction, edge)
    if settled is None:
        raise CheckError(f"the current is not within {fraction:.0%} of {target:g} A {span:g} s after the switch edge")
    return settled


def cycle_charges(time, current, edges, period):
    """Charge in each window of one period that starts a quarter period before an edge of the reference."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise CheckError("charge needs equal, finite time and current arrays")
    charges = []
    for edge in np.asarray(edges, float):
        low, high = edge - period / 4, edge + 3 * period / 4
        if low < time[0] or high > time[-1]:
            raise CheckError(f"window {low:g} to {high:g} s lies outside the run")
        inside = (time >= low) & (time <= high)
        grid = np.concatenate(([low], time[inside], [high]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def reset_widths(time, up, down, level, edges, period):
    """Width of the shorter of the up and down pulses in each window of one period around an edge of the reference."""
    pulses = []
    for value in (up, down):
        rises = measure.crossings(time, value, level, "rise")
        falls = measure.crossings(time, value, level, "fall")
        pulses.append([(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)])
    widths = []
    for edge in np.asarray(edges, float):
        low, high = edge - period / 4, edge + 3 * period / 4
        inside = [[fall - rise for rise, fall in side if low <= rise < high] for side in pulses]
        if any(len(side) != 1 for side in inside):
            raise CheckError(f"window at {edge:g} s holds {len(inside[0])} up and {len(inside[1])} down pulses, not one each")
        widths.append(min(inside[0][0], inside[1][0]))
    return np.array(widths)


def paired_skew(first, second, limit):
    """Worst gap between each edge of first and the nearest edge of second, which must lie within limit."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.size == 0 or second.size == 0:
        raise CheckError("skew needs edges on both signals")
    gaps = [np.min(np.abs(second - edge)) for edge in first]
    if max(gaps) > limit:
        raise CheckError(f"an edge has no partner within {limit:g} s")
    return float(max(gaps))


def dead_zone(errors, charges, limit):
    """Smallest charge step between neighbouring phase errors within +-limit; positive when strictly rising."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.shape != charges.shape or errors.size < 3:
        raise CheckError("dead zone needs three points or more, one charge for each phase error")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    inside = np.abs(errors) <= limit * (1 + 1e-3)
    if np.count_nonzero(inside) < 3 or errors[inside][0] > -0.9 * limit or errors[inside][-1] < 0.9 * limit:
        raise CheckError(f"phase errors do not span -{limit:g} to +{limit:g} s")
    return float(np.min(np.diff(charges[inside])))


def sign_ok(late_change, early_change):
    """fb late must raise vctrl and fb early must lower it."""
    if not (np.isfinite(late_change) and np.isfinite(early_change)):
        raise CheckError("sign needs two finite changes")
    return int(late_change > 0 and early_change < 0)


def code_bits(code):
    if not 0 <= code < 64:
        raise CheckError(f"pump code {code} is outside 0 to 63")
    return [(code >> k) & 1 for k in range(5, -1, -1)]


def clock(name, node, delay, period=REF_PERIOD, sweep=0.0):
    """A PULSE source through a kit inverter, so the PFD sees a real edge and source impedance."""
    high = period / 2 - EDGE
    return (f"V{name} {name}_source 0 PULSE({{vdd}} 0 {delay:.6g} {EDGE:g} {EDGE:g} {high:.6g} {period + sweep:.6g})\n"
            f"X{name} vss vdd {name}_source {node} {DRIVER}\n")


def clock_edges(delay, stop, period=REF_PERIOD):
    return delay + period / 2 * np.arange(max(int((stop - delay) / (period / 2)) + 1, 1))


def quiet(name, node, level):
    return f"V{name} {name}_source 0 {level}\nX{name} vss vdd {name}_source {node} {DRIVER}\n"


def pacing(edges):
    """A dummy PWL source whose breakpoints force short steps from just before each clock edge to after the reset."""
    times = np.unique(np.concatenate([np.arange(edge - PACE_BEFORE, edge + PACE_AFTER, PACE_STEP) for edge in edges]))
    points = " ".join(f"{t:.7g} {k % 2}m" for k, t in enumerate(times[times > 0]))
    return f"Vpace pace 0 PWL(0 0 {points})\nRpace pace 0 1k"


def deck(where, run_folder, stimulus, holds, stop, code, step, saves, edges=(), initial="", filter_load=True,
         enable=True):
    bits = " ".join(f"icp{k}" for k in range(5, -1, -1))
    cells = common.netlist(run_folder, ["pfd", "cp", "lf", "bias"])
    lines = [
        "pump check",
        f".include {common.header(where, run_folder)}",
        f".include {cells}",
        common.kit_cells([DRIVER], run_folder, cells),
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        stimulus,
        "Xpfd ref fb up upb dn dnb vdd vss pfd",
        f"Xcp up upb dn dnb vctrl vzero iref {bits} en force_lo force_mid force_hi vref_lo vref_mid vref_hi vdd vss cp",
        "Xlf vctrl vzero vss lf" if filter_load else "",
        "Xbias vdd vss vdd vdd vctrl iref vbn vbp vref_lo vref_mid vref_hi bias",
    ]
    lines += [f"V{name} {name} 0 {{{bit}*vdd}}" for name, bit in zip(bits.split(), code_bits(code))]
    lines.append("Ven en 0 {vdd}" if enable else "Ven en 0 0")
    lines += [f"Vforce_{name} force_{name} 0 0" for name in TAPS if f"Vforce_{name} " not in stimulus]
    lines += holds

    # kit cells stall Newton when a step of more than a few ps crosses a clock edge
    if len(edges):
        lines.append(pacing(edges))
    # the large force and switch devices stall Newton at a tolerance of 1 pA, without gmin or within the default
    # iteration limits, mostly at ff and -40 C
    # the detector's flops and their reset gate form a loop that the operating point can't always resolve
    lines.append(".nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}")
    lines += [initial, ".options method=trap klu abstol=1e-10 gmin=1e-10 itl1=1000 itl6=1000", f".tran {step:g} {stop:.6g}",
              ".control", "run", f"wrdata waves.txt {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def held_sources(levels, starts, length):
    """vctrl and the zero node held together, so that no current flows in R1 and the bench reads the pump alone."""
    points = " ".join(f"{start:.6g} {v:.4f} {start + length - EDGE:.6g} {v:.4f}" for start, v in zip(starts, levels))
    return [f"V{name} {node} 0 PWL(0 {levels[0]:.4f} {points})" for name, node in (("hold", "vctrl"), ("zero", "vzero"))]


def held_starts(vdd, hold=HOLD_TIME):
    levels = window(vdd)
    starts = 2e-9 + SETTLE_TIME + hold * np.arange(levels.size)
    return levels, starts, starts[-1] + hold + EDGE


def run_held(where, run_folder, code):
    """Up held, then down held, with vctrl stepped across the window by a bench source after a long first step."""
    levels, starts, stop = held_starts(where.vdd)
    holds = held_sources(levels, starts, HOLD_TIME)
    currents, turn_on = {}, []
    for side, active, idle, switch in (("up", "ref", "fb", "up"), ("down", "fb", "ref", "dn")):
        stimulus = (f"V{active}_source {active}_source 0 PWL(0 {{vdd}} 1n {{vdd}} {1e-9 + EDGE:g} 0)\n"
                    f"X{active} vss vdd {active}_source {active} {DRIVER}\n" + quiet(idle, idle, "{vdd}"))
        deck_text = deck(where, run_folder, stimulus, holds, stop, code, 20e-12, ["i(vhold)", f"v({switch})"], [1e-9],
                         filter_load=False)
        common.ngspice_klu_first(deck_text, run_folder, f"held_{side}_{code}")
        time, columns = measure.read_wrdata(run_folder / "waves.txt", ["i", "switch"])
        currents[side] = step_currents(time, columns["i"], starts, HOLD_TIME - EDGE)
        edges = measure.crossings(time, columns["switch"], where.vdd / 2, "rise")
        if edges.size != 1:
            raise common.BenchError(f"{switch} rose {edges.size} times in the held run at code {code}, not once")
        turn_on.append(switch_on_time(time, columns["i"], edges[0], currents[side][0]))
    if np.any(currents["up"] <= 0) or np.any(currents["down"] >= 0):
        raise common.BenchError(f"held currents have the wrong sign at code {code}: up {currents['up']}, down {currents['down']}")
    return levels, currents["up"], -currents["down"], max(turn_on)


def run_idle(where, run_folder, code):
    """No edges with the pump on: the current into vctrl and the zero node, and the dummy against vctrl, per level."""
    levels, starts, stop = held_starts(where.vdd, IDLE_HOLD_TIME)
    holds = held_sources(levels, starts, IDLE_HOLD_TIME)
    stimulus = quiet("ref", "ref", "{vdd}") + quiet("fb", "fb", "{vdd}")
    deck_text = deck(where, run_folder, stimulus, holds, stop, code, 20e-12, ["i(vhold)", "i(vzero)", "v(vctrl)", "v(xcp.dummy)"],
                     filter_load=False)
    common.ngspice_klu_first(deck_text, run_folder, f"idle_{code}")
    time, columns = measure.read_wrdata(run_folder / "waves.txt", ["i", "izero", "vctrl", "dummy"])
    leakage = step_currents(time, columns["i"] + columns["izero"], starts, IDLE_HOLD_TIME - EDGE)
    offset = step_currents(time, columns["dummy"] - columns["vctrl"], starts, IDLE_HOLD_TIME - EDGE)
    return levels, leakage, offset


def run_aligned(where, run_folder, code):
    """ref and fb together, vctrl held at each level for a few cycles; net charge of the last cycle at each level."""
    levels = window(where.vdd, ALIGNED_POINTS)
    first = 3e-9
    length = ALIGNED_CYCLES * REF_PERIOD
    starts = first - REF_PERIOD / 4 + length * np.arange(levels.size)
    stop = starts[-1] + length + EDGE
    stimulus = clock("ref", "ref", first) + clock("fb", "fb", first)
    deck_text = deck(where, run_folder, stimulus, held_sources(levels, starts, length), stop, code, 20e-12,
                     ["v(ref)", "i(vhold)"], clock_edges(first, stop), filter_load=False)
    common.ngspice_klu_first(deck_text, run_folder, f"aligned_{code}")
    time, columns = measure.read_wrdata(run_folder / "waves.txt", ["ref", "i"])
    ref = measure.crossings(time, columns["ref"], where.vdd / 2, "rise")
    last = np.array([ref[(ref > start) & (ref < start + length - REF_PERIOD / 2)][-1] for start in starts])
    return levels, cycle_charges(time, columns["i"], last, REF_PERIOD)


def run_sweep(where, run_folder, code, vctrl):
    """fb walks from SWEEP_LIMIT early to SWEEP_LIMIT late in steps of SWEEP_STEP, vctrl held."""
    cycles = int(round(2 * SWEEP_LIMIT / SWEEP_STEP)) + 1
    first = 2e-9
    stimulus = clock("ref", "ref", first) + clock("fb", "fb", first - SWEEP_LIMIT, sweep=SWEEP_STEP)
    stop = first + REF_PERIOD * (cycles - 0.2)
    edges = np.concatenate([clock_edges(first, stop), clock_edges(first - SWEEP_LIMIT, stop, REF_PERIOD + SWEEP_STEP)])
    holds = [f"Vhold vctrl 0 {vctrl:.4f}", f"Vzero vzero 0 {vctrl:.4f}"]
    deck_text = deck(where, run_folder, stimulus, holds, stop, code, 20e-12,
                     ["v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vhold)"], edges, filter_load=False)
    common.ngspice_klu_first(deck_text, run_folder, f"sweep_{code}")
    names = ["ref", "fb", "up", "upb", "dn", "dnb", "i"]
    return measure.read_wrdata(run_folder / "waves.txt", names)


def run_sign(where, run_folder, code, late, start):
    """vctrl free on the filter from start, fb late or early by SIGN_ERROR every cycle."""
    error = SIGN_ERROR if late else -SIGN_ERROR
    first = 1e-9
    stimulus = clock("ref", "ref", first) + clock("fb", "fb", first + error)
    stop = first + REF_PERIOD * SIGN_CYCLES
    initial = f".ic v(vctrl)={start:.4f} v(vzero)={start:.4f}"
    edges = np.concatenate([clock_edges(first, stop), clock_edges(first + error, stop)])
    deck_text = deck(where, run_folder, stimulus, [], stop, code, 20e-12, ["v(vctrl)"], edges, initial)
    common.ngspice_klu_first(deck_text, run_folder, f"sign_{'late' if late else 'early'}")
    time, columns = measure.read_wrdata(run_folder / "waves.txt", ["vctrl"])
    return float(columns["vctrl"][-1] - start)


def run_taps(where, run_folder):
    """The bias cell's taps with the pump idle and nothing forced."""
    stimulus = quiet("ref", "ref", "{vdd}") + quiet("fb", "fb", "{vdd}")
    level = 0.5 * where.vdd
    holds = [f"Vhold vctrl 0 {level:.4f}", f"Vzero vzero 0 {level:.4f}"]
    saves = [f"v(vref_{name})" for name in TAPS]
    deck_text = deck(where, run_folder, stimulus, holds, 1e-9, 0, 20e-12, saves, filter_load=False, enable=False)
    common.ngspice_klu_first(deck_text, run_folder, "taps")
    time, columns = measure.read_wrdata(run_folder / "waves.txt", list(TAPS))
    return {name: float(columns[name][-1]) for name in TAPS}


def run_force(where, run_folder, name, start):
    """One force gate from the far end of the window, the filter free and the pump idle."""
    stimulus = quiet("ref", "ref", "{vdd}") + quiet("fb", "fb", "{vdd}")
    stimulus += f"Vforce_{name} force_{name} 0 PWL(0 0 {FORCE_DELAY:.6g} 0 {FORCE_DELAY + EDGE:.6g} {{vdd}})\n"
    initial = f".ic v(vctrl)={start:.4f} v(vzero)={start:.4f}"
    stop = FORCE_DELAY + FORCE_RUN
    # with the pump disabled the operating point failed at ff and -40 C
    deck_text = deck(where, run_folder, stimulus, [], stop, 0, 50e-12, ["v(vctrl)", "v(vzero)", f"v(vref_{name})"],
                     initial=initial)
    common.ngspice_klu_first(deck_text, run_folder, f"force_{name}")
    return measure.read_wrdata(run_folder / "waves.txt", ["vctrl", "vzero", "tap"])


def edges_of(time, columns, name, vdd, edge):
    return measure.crossings(time, columns[name], vdd / 2, edge)


def run():
    where = common.point(sys.argv[1:])
    run_folder = common.folder("pump_check", where)
    figures = {}
    middle = 0.5 * where.vdd

    # held currents
    worst, turn_on = [], []
    for code in ICP_CODES:
        levels, up, down, switch_on = run_held(where, run_folder, code)
        worst.append(mismatch_pct(up, down))
        turn_on.append(switch_on)
        figures[f"icp{code}_ua"] = unit_current(up, down, code) * code * 1e6
        figures[f"icp{code}_ua_min"] = float(min(np.min(up), np.min(down)) * 1e6)
        figures[f"icp{code}_ua_max"] = float(max(np.max(up), np.max(down)) * 1e6)
        figures[f"icp{code}_mismatch_pct"] = worst[-1]
        if code == UNIT_CODE:
            figures["unit_ua"] = unit_current(up, down, code) * 1e6
    figures["mismatch_pct"] = max(worst)
    figures["switch_on_ps"] = max(turn_on) * 1e12

    # idle pump
    levels, leakage, offset = run_idle(where, run_folder, IDLE_CODE)
    figures["leakage_na"] = float(leakage[np.argmax(np.abs(leakage))] * 1e9)
    figures["dummy_err_mv"] = float(offset[np.argmax(np.abs(offset))] * 1e3)

    # aligned edges across the window
    levels, charges = run_aligned(where, run_folder, ALIGNED_CODE)
    figures["aligned_charge_fc_max"] = float(charges[np.argmax(np.abs(charges))] * 1e15)

    # phase sweep
    time, columns = run_sweep(where, run_folder, SWEEP_CODE, middle)
    ref = edges_of(time, columns, "ref", where.vdd, "rise")
    fb = edges_of(time, columns, "fb", where.vdd, "rise")
    errors = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])
    charges = cycle_charges(time, columns["i"], ref, REF_PERIOD)
    aligned = int(np.argmin(np.abs(errors)))
    figures["dead_zone_step_fc"] = dead_zone(errors, charges, SWEEP_LIMIT) * 1e15
    figures["sweep_charge_fc_min"] = float(charges[0] * 1e15)
    figures["sweep_charge_fc_max"] = float(charges[-1] * 1e15)

    # reset pulse and skew
    near = (ref[aligned] - REF_PERIOD / 4, ref[aligned] + 3 * REF_PERIOD / 4)
    edges = {(name, edge): [e for e in edges_of(time, columns, name, where.vdd, edge) if near[0] < e < near[1]]
             for name in ("up", "upb", "dn", "dnb") for edge in ("rise", "fall")}
    widths = reset_widths(time, columns["up"], columns["dn"], where.vdd / 2, ref, REF_PERIOD)
    figures["reset_ps"] = float(np.min(widths) * 1e12)
    figures["reset_ps_max"] = float(np.max(widths) * 1e12)
    figures["updn_skew_ps"] = max(paired_skew(edges["up", edge], edges["dn", edge], 50e-12) for edge in ("rise", "fall")) * 1e12
    figures["complement_skew_ps"] = max(paired_skew(edges[true, edge], edges[bar, other], 50e-12)
                                        for true, bar in (("up", "upb"), ("dn", "dnb"))
                                        for edge, other in (("rise", "fall"), ("fall", "rise"))) * 1e12

    # sign on the filter
    late = run_sign(where, run_folder, SWEEP_CODE, True, middle)
    early = run_sign(where, run_folder, SWEEP_CODE, False, middle)
    figures["late_dvctrl_mv"] = late * 1e3
    figures["early_dvctrl_mv"] = early * 1e3
    figures["sign_ok"] = sign_ok(late, early)

    # forced levels from the far end of the window
    failures = []
    taps = run_taps(where, run_folder)
    settled, offsets = [], []
    try:
        for name in TAPS:
            time, columns = run_force(where, run_folder, name, far_end(taps[name], where.vdd))
            settled.append(settle_time(time, [columns["vctrl"], columns["vzero"]], taps[name], FORCE_TOLERANCE, FORCE_DELAY))
            offsets.append(max(abs(columns["vctrl"][-1] - taps[name]), abs(columns["vzero"][-1] - taps[name])))
            figures[f"force_{name}_settle_ns"] = -1.0 if settled[-1] is None else settled[-1] * 1e9
    except (common.BenchError, measure.MeasureError) as error:
        # the other figures still print, and the run fails
        print(f"force run failed: {error}", file=sys.stderr)
        failures.append("force run")
    if offsets:
        figures["force_offset_mv"] = max(offsets) * 1e3
    figures["force_settled"] = int(len(settled) == len(TAPS) and all(value is not None for value in settled))
    if figures["force_settled"]:
        figures["force_settle_ns"] = max(settled) * 1e9

    if figures["mismatch_pct"] > MISMATCH_LIMIT_PCT:
        failures.append("mismatch")
    if abs(figures["dummy_err_mv"]) > DUMMY_LIMIT * 1e3:
        failures.append("dummy tracking")
    if not (RESET_MIN <= figures["reset_ps"] * 1e-12 and figures["switch_on_ps"] <= figures["reset_ps"]
            and figures["reset_ps_max"] * 1e-12 <= RESET_MAX):
        failures.append("reset width")
    if max(figures["updn_skew_ps"], figures["complement_skew_ps"]) > SKEW_LIMIT * 1e12:
        failures.append("skew")
    if figures["dead_zone_step_fc"] <= 0:
        failures.append("dead zone")
    if not figures["sign_ok"]:
        failures.append("sign")
    if "force run" not in failures and (not figures["force_settled"] or figures["force_settle_ns"] > FORCE_LIMIT * 1e9):
        failures.append("force settling")
    figures["pass"] = int(not failures)
    common.report("pump_check", figures)
    if failures:
        raise common.BenchError("pump check missed: " + ", ".join(failures))


if __name__ == "__main__":
    try:
        run()
    except (common.BenchError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)

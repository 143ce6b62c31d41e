import numpy as np

import common
import measure

REF_PERIOD = 4e-9
EDGE = 20e-12
ICP_CODES = (14, 56)
SWEEP_CODE = 32
WINDOW_LOW = 0.18
WINDOW_HEADROOM = 0.19
WINDOW_POINTS = 5
HOLD_TIME = 6e-9
END_HOLD_TIME = 16e-9
RESET_DELAY = 0.5e-9
HELD_STEP = 100e-12
SWEEP_STEP = 10e-12
SWEEP_LIMIT = 20e-12
FORCE_DELAY = 2e-9
FORCE_RUN = 60e-9
FORCE_STEP = 100e-12
FORCE_PACE = 1e-9
FORCE_TOLERANCE = 2e-3
TAPS = ("lo", "mid", "hi")
PACE_STEP = 2e-12
PACE_BEFORE = 20e-12
PACE_AFTER = 300e-12
PACE_FALL = 100e-12


class CheckError(measure.MeasureError):
    pass


def window(vdd, points=WINDOW_POINTS):
    return np.linspace(WINDOW_LOW, vdd - WINDOW_HEADROOM, points)


def step_currents(time, current, starts, hold):
    """Mean current over the second half of each held step; hold is one length or one for each step."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise CheckError("time and current must be equal arrays of two or more samples")
    if not np.all(np.isfinite(current)):
        raise CheckError("current holds a value that is not finite")
    starts = np.atleast_1d(np.asarray(starts, float))
    holds = np.atleast_1d(np.asarray(hold, float))
    if holds.size not in (1, starts.size):
        raise CheckError(f"{holds.size} hold lengths for {starts.size} steps")
    means = []
    for start, hold in zip(starts, np.broadcast_to(holds, starts.shape)):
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


def sweep_ends(errors, charges):
    """The charge at the latest and at the earliest fb of a sweep."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.shape != charges.shape or errors.size < 2 or not np.all(np.isfinite(charges)):
        raise CheckError("the sweep's ends need two or more finite charges, one for each phase error")
    if not (errors.max() > 0 > errors.min()):
        raise CheckError("the sweep must hold fb both late and early")
    return float(charges[np.argmax(errors)]), float(charges[np.argmin(errors)])


def sign_ok(late_change, early_change):
    """fb late must put charge into vctrl and fb early must take it out."""
    if not (np.isfinite(late_change) and np.isfinite(early_change)):
        raise CheckError("sign needs two finite changes")
    return int(late_change > 0 and early_change < 0)


def code_bits(code):
    if not 0 <= code < 64:
        raise CheckError(f"pump code {code} is outside 0 to 63")
    return [(code >> k) & 1 for k in range(5, -1, -1)]


def worst_offset(offsets):
    """The offset of largest size, with its sign."""
    offsets = np.asarray(offsets, float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise CheckError("dummy tracking needs one or more finite offsets")
    return float(offsets[np.argmax(np.abs(offsets))])


def clock(name, node, delay, period=REF_PERIOD, sweep=0.0):
    """A PULSE source through a plain-device inverter, so the PFD sees a real edge and source impedance."""
    high = period / 2 - EDGE
    return (f"V{name} {name}_source 0 PULSE({{vdd}} 0 {delay:.6g} {EDGE:g} {EDGE:g} {high:.6g} {period + sweep:.6g})\n"
            f"X{name} {name}_source {node} vdd vss bench_inverter\n")


def clock_edges(delay, stop, period=REF_PERIOD):
    return delay + period / 2 * np.arange(max(int((stop - delay) / (period / 2)) + 1, 1))


def quiet(name, node, level):
    return f"V{name} {name}_source 0 {level}\nX{name} {name}_source {node} vdd vss bench_inverter\n"


def single_edge(name, node, when):
    """An inverter whose input falls once at when, so node rises there and stays high."""
    return (f"V{name} {name}_source 0 PWL(0 {{vdd}} {when:g} {{vdd}} {when + EDGE:g} 0)\n"
            f"X{name} {name}_source {node} vdd vss bench_inverter\n")


def pacing(rises, falls=(), after=PACE_AFTER):
    """A dummy PWL source whose breakpoints force short steps from just before each rising edge until after it (by
    default past the detector's reset), and around each falling edge."""
    if len(rises) + len(falls) == 0 or after <= 0:
        raise CheckError("pacing needs one edge or more and a positive time after each rising edge")
    windows = [(edge - PACE_BEFORE, edge + after) for edge in rises]
    windows += [(edge - PACE_BEFORE, edge + PACE_FALL) for edge in falls]
    times = np.unique(np.concatenate([np.arange(low, high, PACE_STEP) for low, high in windows]))
    points = " ".join(f"{t:.7g} {k % 2}m" for k, t in enumerate(times[times > 0]))
    return f"Vpace pace 0 PWL(0 0 {points})\nRpace pace 0 1k"


def edge_clock(name, node, rises, period=REF_PERIOD):
    """A plain-device inverter driven by a PWL source that falls at each of rises (so node rises there) and comes
    back half a period later."""
    points = ["0 {vdd}"]
    for rise in rises:
        fall = rise + period / 2
        points += [f"{rise:.9g} {{vdd}}", f"{rise + EDGE:.9g} 0", f"{fall:.9g} 0", f"{fall + EDGE:.9g} {{vdd}}"]
    return (f"V{name} {name}_source 0 PWL({' '.join(points)})\n"
            f"X{name} {name}_source {node} vdd vss bench_inverter\n")


def deck(where, run_folder, stimulus, holds, stop, code, step, saves, edges=((), ()), initial="", filter_load=True,
         enable=True):
    bits = " ".join(f"icp{k}" for k in range(5, -1, -1))
    cells = common.netlist(run_folder, ["pfd", "cp", "lf", "bias"])
    lines = [
        "pump bench",
        f".include {common.header(where, run_folder)}",
        f".include {cells}",
        common.BENCH_INVERTER,
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        stimulus,
        "Xpfd ref fb up upb dn dnb vdd vss pfd",
        f"Xcp up upb dn dnb vctrl vzero iref {bits} en force_lo force_mid force_hi vref_lo vref_mid vref_hi vdd vss cp",
        "Xlf vctrl vzero vss lf" if filter_load else "",
        "Xbias vdd vss vdd vdd vctrl iref vbn vref_lo vref_mid vref_hi bias",
    ]
    if isinstance(code, int):
        lines += [f"V{name} {name} 0 {{{bit}*vdd}}" for name, bit in zip(bits.split(), code_bits(code))]
    else:
        lines += code
    lines.append("Ven en 0 {vdd}" if enable else "Ven en 0 0")
    lines += [f"Vforce_{name} force_{name} 0 0" for name in TAPS if f"Vforce_{name} " not in stimulus]
    lines += holds

    # kit cells stall Newton when a step of more than a few ps crosses a clock edge
    if len(edges[0]) or len(edges[1]):
        lines.append(pacing(*edges))
    # the large force and switch devices stall Newton at a tolerance of 1 pA, without gmin or within the default
    # iteration limits, mostly at ff and -40 C
    # the detector's flops and their reset gate form a loop that the operating point can't always resolve
    lines.append(".nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}")
    lines += [initial, ".options method=trap klu abstol=1e-10 gmin=1e-10 itl1=1000 itl6=1000", f".tran {step:g} {stop:.6g}",
              ".control", "run", f"wrdata waves.txt {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def held_sources(levels, starts, lengths):
    """vctrl and the zero node held together, so that no current flows in R1 and the bench reads the pump alone."""
    points = " ".join(f"{start:.6g} {v:.4f} {start + length - EDGE:.6g} {v:.4f}"
                      for start, v, length in zip(starts, levels, lengths))
    return [f"V{name} {node} 0 PWL(0 {levels[0]:.4f} {points})" for name, node in (("hold", "vctrl"), ("zero", "vzero"))]


def held_schedule(vdd, code):
    """The held run's segments as (side, code, level) over the window's bottom, middle and top, one code a run. UP
    reaches the bottom only from the operating point, because after a step down to it, or a code step there, the up
    current at ff and -40 C was still 3 to 11 uA short 16 ns later (pump bench, ff wire 1 and 2). Every step is at
    most half the window."""
    low, middle, high = window(vdd, 3)
    return [("up", code, level) for level in (low, middle, high)] + [("down", code, level) for level in (high, middle, low)]


def held_timing(segments):
    """Start and length of each segment, and the times of the edges that hold UP and then DN: ref rises once
    as the first segment starts, fb rises once to reset the detector and once more to hold DN."""
    # the dummy is read at the window's ends, where it settles from a level step of half the window
    levels = [segment[2] for segment in segments]
    ends = np.isclose(levels, min(levels)) | np.isclose(levels, max(levels))
    lengths = np.where(ends, END_HOLD_TIME, HOLD_TIME)
    down = [k for k, segment in enumerate(segments) if segment[0] == "down"][0]
    lengths[down] = END_HOLD_TIME + REF_PERIOD
    starts = 1e-9 + np.concatenate(([0.0], np.cumsum(lengths[:-1])))
    ref_rise = 1e-9
    fb_rises = [starts[down] + RESET_DELAY, starts[down] + RESET_DELAY + REF_PERIOD]
    return starts, lengths, ref_rise, fb_rises, starts[-1] + lengths[-1] + EDGE


def run_held(where, run_folder, code):
    """UP alone, then DN alone, held through the detector at one code, with vctrl stepped across the window by a
    bench source: the held currents and the dummy against vctrl in every segment, the switch turn-on of each side and
    the bias cell's taps."""
    segments = held_schedule(where.vdd, code)
    starts, lengths, ref_rise, fb_rises, stop = held_timing(segments)
    holds = held_sources([segment[2] for segment in segments], starts, lengths)
    stimulus = single_edge("ref", "ref", ref_rise - EDGE) + edge_clock("fb", "fb", fb_rises)
    rises = [ref_rise] + fb_rises
    falls = [rise + REF_PERIOD / 2 for rise in fb_rises]
    saves = ["i(vhold)", "v(vctrl)", "v(xcp.dummy)", "v(up)", "v(dn)"] + [f"v(vref_{name})" for name in TAPS]
    deck_text = deck(where, run_folder, stimulus, holds, stop, code, HELD_STEP, saves, (rises, falls),
                     filter_load=False)
    common.ngspice_klu_first(deck_text, run_folder, f"held_{code}")
    time, columns = measure.read_wrdata(run_folder / "waves.txt", ["i", "vctrl", "dummy", "up", "dn", *TAPS])
    currents = step_currents(time, columns["i"], starts, lengths - EDGE)
    offsets = step_currents(time, columns["dummy"] - columns["vctrl"], starts, lengths - EDGE)

    # each side switches on at its last rise: dn also rises briefly in the reset before DN is held
    turn_on = []
    for name, side in (("up", "up"), ("dn", "down")):
        first = [k for k, segment in enumerate(segments) if segment[0] == side][0]
        edges = measure.crossings(time, columns[name], where.vdd / 2, "rise")
        edges = edges[edges < starts[first] + lengths[first]]
        if edges.size == 0:
            raise common.BenchError(f"{name} never rose in the held run at code {code}")
        turn_on.append(switch_on_time(time, columns["i"], edges[-1], currents[first]))
    taps = {name: float(columns[name][-1]) for name in TAPS}
    return segments, currents, offsets, max(turn_on), taps


def held_figures(segments, currents, offsets, window_ends):
    """Up and down current at each code and level, their worst mismatch a code, and the dummy's worst offset at the
    window's ends a code. Up must flow into vctrl and down out of it."""
    if len(segments) != len(currents) or len(segments) != len(offsets):
        raise CheckError("the held run needs one current and one dummy offset for each segment")
    figures = {}
    for code in sorted({segment[1] for segment in segments}):
        up, down, ends = [], [], []
        for side, wanted, level in segments:
            if wanted != code:
                continue
            if np.any(np.isclose(level, window_ends, rtol=0, atol=1e-6)):
                ends.append(offsets[segments.index((side, wanted, level))])
        for level in sorted({segment[2] for segment in segments if segment[1] == code}):
            if ("up", code, level) not in segments or ("down", code, level) not in segments:
                raise CheckError(f"code {code} at {level:.3f} V lacks an up or a down segment")
            up.append(currents[segments.index(("up", code, level))])
            down.append(currents[segments.index(("down", code, level))])
        up, down = np.array(up), np.array(down)
        if np.any(up <= 0) or np.any(down >= 0):
            raise CheckError(f"held currents have the wrong sign at code {code}: up {up}, down {down}")
        if not ends:
            raise CheckError(f"code {code} has no segment at the window's ends")
        figures[code] = {"up": up, "down": -down, "mismatch": mismatch_pct(up, down), "dummy": worst_offset(ends)}
    return figures


def run_sweep(where, run_folder, code, vctrl):
    """fb walks from SWEEP_LIMIT early to SWEEP_LIMIT late in steps of SWEEP_STEP, vctrl held."""
    cycles = int(round(2 * SWEEP_LIMIT / SWEEP_STEP)) + 1
    first = 2e-9
    stimulus = clock("ref", "ref", first) + clock("fb", "fb", first - SWEEP_LIMIT, sweep=SWEEP_STEP)
    stop = first + REF_PERIOD * (cycles - 0.2)
    ref_edges, fb_edges = clock_edges(first, stop), clock_edges(first - SWEEP_LIMIT, stop, REF_PERIOD + SWEEP_STEP)
    edges = (np.concatenate([ref_edges[::2], fb_edges[::2]]), np.concatenate([ref_edges[1::2], fb_edges[1::2]]))
    holds = [f"Vhold vctrl 0 {vctrl:.4f}", f"Vzero vzero 0 {vctrl:.4f}"]
    deck_text = deck(where, run_folder, stimulus, holds, stop, code, HELD_STEP,
                     ["v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vhold)"], edges, filter_load=False)
    common.ngspice_klu_first(deck_text, run_folder, f"sweep_{code}")
    names = ["ref", "fb", "up", "upb", "dn", "dnb", "i"]
    return measure.read_wrdata(run_folder / "waves.txt", names)


def run_force(where, run_folder, name, start):
    """One force gate from the far end of the window, the filter free and the pump idle."""
    stimulus = quiet("ref", "ref", "{vdd}") + quiet("fb", "fb", "{vdd}")
    stimulus += f"Vforce_{name} force_{name} 0 PWL(0 0 {FORCE_DELAY:.6g} 0 {FORCE_DELAY + EDGE:.6g} {{vdd}})\n"
    # a 20 to 50 ps step while the force bias starts sent Newton through fbias_en and iref to NaN, and ngspice retries
    # every shorter step from that iterate, so the run collapsed. The first nanosecond is stepped at 2 ps instead.
    stimulus += pacing([FORCE_DELAY], after=FORCE_PACE) + "\n"
    initial = f".ic v(vctrl)={start:.4f} v(vzero)={start:.4f}"
    stop = FORCE_DELAY + FORCE_RUN
    # with the pump disabled the operating point failed at ff and -40 C
    deck_text = deck(where, run_folder, stimulus, [], stop, 0, FORCE_STEP, ["v(vctrl)", "v(vzero)", f"v(vref_{name})"],
                     initial=initial)
    common.ngspice_klu_first(deck_text, run_folder, f"force_{name}")
    return measure.read_wrdata(run_folder / "waves.txt", ["vctrl", "vzero", "tap"])


def edges_of(time, columns, name, vdd, edge):
    return measure.crossings(time, columns[name], vdd / 2, edge)


def run():
    where = common.point()
    run_folder = common.folder("pump", where)
    figures = {}
    middle = 0.5 * where.vdd

    # held currents and dummy tracking
    segments, currents, offsets, turn_on = [], [], [], []
    for code in ICP_CODES:
        code_segments, code_currents, code_offsets, switch_on, _ = run_held(where, run_folder, code)
        segments += code_segments
        currents += list(code_currents)
        offsets += list(code_offsets)
        turn_on.append(switch_on)
    held = held_figures(segments, np.array(currents), np.array(offsets), (WINDOW_LOW, where.vdd - WINDOW_HEADROOM))
    for code, values in held.items():
        figures[f"icp{code}_ua"] = unit_current(values["up"], values["down"], code) * code * 1e6
        figures[f"icp{code}_mismatch_pct"] = values["mismatch"]
        figures[f"icp{code}_dummy_mv"] = values["dummy"] * 1e3
    figures["unit_ua"] = figures[f"icp{ICP_CODES[-1]}_ua"] / ICP_CODES[-1]
    figures["mismatch_pct"] = max(values["mismatch"] for values in held.values())
    figures["dummy_track_mv"] = abs(worst_offset([values["dummy"] for values in held.values()])) * 1e3
    figures["switch_on_ps"] = max(turn_on) * 1e12

    # phase sweep
    time, columns = run_sweep(where, run_folder, SWEEP_CODE, middle)
    ref = edges_of(time, columns, "ref", where.vdd, "rise")
    fb = edges_of(time, columns, "fb", where.vdd, "rise")
    errors = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])
    charges = cycle_charges(time, columns["i"], ref, REF_PERIOD)
    aligned = int(np.argmin(np.abs(errors)))
    figures["dead_zone_step_fc"] = dead_zone(errors, charges, SWEEP_LIMIT) * 1e15
    figures["dead_zone_ok"] = int(figures["dead_zone_step_fc"] > 0)
    late, early = sweep_ends(errors, charges)
    figures["late_charge_fc"] = late * 1e15
    figures["early_charge_fc"] = early * 1e15
    figures["sign_ok"] = sign_ok(late, early)

    # reset pulse and skew
    near = (ref[aligned] - REF_PERIOD / 4, ref[aligned] + 3 * REF_PERIOD / 4)
    edges = {(name, edge): [e for e in edges_of(time, columns, name, where.vdd, edge) if near[0] < e < near[1]]
             for name in ("up", "upb", "dn", "dnb") for edge in ("rise", "fall")}
    widths = reset_widths(time, columns["up"], columns["dn"], where.vdd / 2, ref, REF_PERIOD)
    figures["reset_ps"] = float(np.min(widths) * 1e12)
    figures["reset_ps_max"] = float(np.max(widths) * 1e12)
    figures["reset_cover_ps"] = figures["reset_ps"] - figures["switch_on_ps"]
    figures["updn_skew_ps"] = max(paired_skew(edges["up", edge], edges["dn", edge], 50e-12) for edge in ("rise", "fall")) * 1e12
    figures["complement_skew_ps"] = max(paired_skew(edges[true, edge], edges[bar, other], 50e-12)
                                        for true, bar in (("up", "upb"), ("dn", "dnb"))
                                        for edge, other in (("rise", "fall"), ("fall", "rise"))) * 1e12

    common.report("pump", figures)


def run_taps(where, run_folder):
    """The bias cell's taps with the pump idle at code 0 and nothing forced."""
    stimulus = quiet("ref", "ref", "{vdd}") + quiet("fb", "fb", "{vdd}")
    level = 0.5 * where.vdd
    holds = [f"Vhold vctrl 0 {level:.4f}", f"Vzero vzero 0 {level:.4f}"]
    saves = [f"v(vref_{name})" for name in TAPS]
    deck_text = deck(where, run_folder, stimulus, holds, 1e-9, 0, 20e-12, saves, filter_load=False)
    common.ngspice_klu_first(deck_text, run_folder, "taps")
    _, columns = measure.read_wrdata(run_folder / "waves.txt", list(TAPS))
    return {name: float(columns[name][-1]) for name in TAPS}


def run_forced():
    """Each forced level from the window's far end: a bench of its own, so that a forced-level run that fails does not
    take the pump's other rows with it."""
    where = common.point()
    run_folder = common.folder("pump_force", where)
    figures = {}
    taps = run_taps(where, run_folder)
    failure = None
    settled, offsets = [], []
    try:
        for name in TAPS:
            time, columns = run_force(where, run_folder, name, far_end(taps[name], where.vdd))
            settled.append(settle_time(time, [columns["vctrl"], columns["vzero"]], taps[name], FORCE_TOLERANCE, FORCE_DELAY))
            offsets.append(max(abs(columns["vctrl"][-1] - taps[name]), abs(columns["vzero"][-1] - taps[name])))
            if settled[-1] is not None:
                figures[f"force_{name}_settle_ns"] = settled[-1] * 1e9
    except (common.BenchError, measure.MeasureError) as error:
        # the other figures still print, and the run fails
        failure = error
    if offsets:
        figures["force_offset_mv"] = max(offsets) * 1e3
    figures["force_settled"] = int(len(settled) == len(TAPS) and all(value is not None for value in settled))
    if figures["force_settled"]:
        figures["force_settle_ns"] = max(settled) * 1e9
    common.report("pump_force", figures)
    if failure:
        raise common.BenchError(f"force run: {failure}")
